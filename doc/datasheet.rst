=======================================
dock-coil uplink coil driver datasheet
=======================================

1. Description
==============

dock-coil is a hard macro on SKY130 that drives the uplink coil of a 20 MHz
inductive link with BPSK or QPSK at 2.5 Msymbol/s, from one 1.62 to 1.98 V
supply across -20 to 85 C. CLK40 is divided by 2 for the carrier, and DATA
selects its phase, or DATA and DATA_Q together in QPSK (section 9). A
tapered pre-driver and a CMOS inverter output stage put a square wave on
DRV. On the board, four parallel LC traps tuned to 60, 100, 140 and 180 MHz
sit in series between DRV and a small drive capacitor C_D, so only the
fundamental draws current (class-F style) and the drive acts as a current
source into the coil tank. The tank is AC-coupled and swings about VMID, a
mid-supply reference with an off-chip bypass.

A 5-bit MIM bank on TANK tunes the tank to resonance, and the macro trims
itself in production. A zero-crossing comparator and a quadrature sampler
tell a successive-approximation FSM once per carrier period whether the tank
leads or lags, and the code found is read out and applied through TRIM_SET.
The block diagram shows the signal path and the board parts.

::

 CLK40 ──────┬─> phase_select ──PH──> predriver ──> output_stage ──DRV──> L3||C3 ─> L5||C5 ─> L7||C7 ─> L9||C9 ─> C_D ──TANK──┬── L1 + r_s ── VMID
 DATA, DATA_Q┤                                                     pad    60 MHz    100 MHz   140 MHz   180 MHz   5.7 pF      ├── 39 pF
 QPSK_EN ────┘                                                                                                                 │
 CLK40, PH ─> quad_sampler <── zc_comparator <── TANK, VMID                                                               ├── cap_bank <── trim_fsm
              │ PD               ^ IBIAS                                                                                   └── pad, ESD
              v                  │
           trim_fsm ──BIAS_EN──> bias_ref          mid_ref ──> VMID pad (10 nF off chip)
              ^ TX_EN, TRIM_EN, RST_N, TRIM_SET[4:0]
              v TRIM_CODE[4:0], TRIM_DONE, TRIM_RANGE

At the typical corner the coil carries 14.91 mA pp at the fundamental for
725.2 uW of average power with random BPSK, about 21 uA pp per uW, and
0.290 nJ a bit (link bench at tt and 1.8 V, extracted leaves, `.ci/run`).
The steady carrier alone draws 869.3 uW. QPSK carries two bits a symbol
for about the same power, 725.5 uW and 0.145 nJ a bit on the qpsk bench at
tt and 1.8 V (extracted leaves, `.ci/run`, section 9).

Every analog leaf is drawn in Magic and simulated from its extraction,
capacitance only, with estimated wire loads on the routing between the
leaves, and the FSM runs as RTL in co-simulation.

2. Pins
=======

The table lists every macro pin with the port of the analog top
coil_driver that carries it. SET0 and CODE0 are the least significant bits.
VDD and VSS each take two pads and two bond wires, which halve the chip's
supply bounce at the DRV edge (design notes, section 10.6).

==============  ==============  =========  ==============================================================
Pin             Port            Direction  Function
==============  ==============  =========  ==============================================================
VDD             VDD             supply     1.62 to 1.98 V, on two pads
VSS             VSS             supply     ground, on two pads
CLK40           CLK40           input      40 MHz clock, divided by 2 for the 20 MHz carrier
DATA            DATA            input      BPSK data, or the first bit of a QPSK symbol, in transmit mode
DATA_Q          DATA_Q          input      second bit of a QPSK symbol, ignored while QPSK_EN is low
QPSK_EN         QPSK_EN         input      QPSK transmit mode, ignored in trim mode
TX_EN           TX_EN           input      carrier enable, high in transmit and trim modes
TRIM_EN         TRIM_EN         input      trim mode, starts a search as section 3 describes
RST_N           RST_N           input      reset of the phase selector and the FSM, active low
TRIM_SET[4:0]   SET4 to SET0    input      stored code, sets the bank with HALF on while TRIM_EN is low
TRIM_CODE[4:0]  CODE4 to CODE0  output     result of the last search, held until RST_N or the next search
TRIM_DONE       DONE            output     high once a search has ended
TRIM_RANGE      RANGE           output     high when the search ended at code 0 or 31
DRV             DRV             output     square-wave drive to the board traps
TANK            TANK            analog     coil tank node, bank and comparator input
VMID            VMID            analog     mid-supply reference and coil return, bypassed off chip
==============  ==============  =========  ==============================================================

3. Operating modes and tester procedure
=======================================

TX_EN, TRIM_EN and QPSK_EN set the mode as the table shows.

=============  =====  =======  =======  ==================================  ========================  ==================  ==========
Mode           TX_EN  TRIM_EN  QPSK_EN  Drive                               Bank                      Comparator, bias    FSM clock
=============  =====  =======  =======  ==================================  ========================  ==================  ==========
Off            0      0        any      stopped, DRV low                    TRIM_SET, HALF on         off                 stopped
Transmit BPSK  1      0        0        carrier, phase from DATA            TRIM_SET, HALF on         off                 gated off
Transmit QPSK  1      0        1        carrier, phase from DATA, DATA_Q    TRIM_SET, HALF on         off                 gated off
Trim           1      1        any      carrier only, data pins ignored     search, then its result   on while searching  running
=============  =====  =======  =======  ==================================  ========================  ==================  ==========

The carrier phase is a delay of the DRV square wave. The table gives the
phase that the data pins select.

=======  ==========  ==========================  ==========================
Mode     DATA        DATA_Q                      Carrier phase
=======  ==========  ==========================  ==========================
BPSK     0, 1        ignored                     0, 180 deg
QPSK     0           0                           0 deg
QPSK     0           1                           90 deg
QPSK     1           1                           180 deg
QPSK     1           0                           270 deg
=======  ==========  ==========================  ==========================

Every change of phase delays the next DRV edge and never advances it: a
step of 90, 180 or 270 deg stretches one half period to 37.5, 50 or 62.5 ns.
The phase selector works on both CLK40 edges, so a pin may change at any
time and its change takes effect on the next CLK40 edge. QPSK_EN, TRIM_EN
and TX_EN act through the same delay-only steps, so each of them may change
in any mode. TX_EN falling first brings the carrier to 0 deg and then holds
DRV low.

With TX_EN low the phase selector holds PH high, so DRV stays low and PH,
which also clocks the FSM, stops. The mid_ref divider draws about 4.5 uA in
every mode. While TRIM_EN is low and no search runs, the kit's clock-gating
cell (sky130_fd_sc_hd__dlclkp_1) stops the clock of the FSM's sequencer, PD
synchroniser and result registers.

The production tester runs the steps below. The link bench's tester runs
steps 2 to 8 on transistors, from an operating point with VMID settled.

1. Apply VDD with RST_N, TX_EN and TRIM_EN low and CLK40 running. Wait
   5 ms, five time constants of the mid_ref divider into the 10 nF bypass,
   so that VMID has settled. The wait applies in every mode, and TX_EN
   must stay low until it has passed.
2. Release RST_N.
3. Raise TX_EN with DATA held, so the tank carries the carrier only.
4. Raise TRIM_EN. The search starts on this edge.
5. Wait for TRIM_DONE, which rises 84 carrier cycles (4.2 us) after the
   TRIM_EN edge in the RTL.
6. Read TRIM_CODE and TRIM_RANGE. A high TRIM_RANGE fails the part.
7. Write the code to TRIM_SET, then lower TRIM_EN. The bank keeps the
   setting that ended the search, now taken from TRIM_SET with HALF on.
8. Store the code, or transmit with DATA, and with DATA_Q and QPSK_EN
   high for QPSK.

In use, the stored code is applied after reset on TRIM_SET. With TRIM_EN
low the bank follows TRIM_SET whatever the FSM holds, RST_N clears
TRIM_CODE, TRIM_DONE and TRIM_RANGE but not the bank, and no search runs. The trim bench
applies its code on transistors in this way, releasing RST_N with TX_EN
high, TRIM_EN low and the code on TRIM_SET.

A search starts when the FSM first sees TRIM_EN high while TX_EN is high.
That is the rising edge of TRIM_EN with TX_EN high, or the release of RST_N
with TX_EN and TRIM_EN both high, because RST_N clears the TRIM_EN
synchroniser and a TRIM_EN already high then reads as a fresh request. Note
that PH stops while TX_EN is low, so a TRIM_EN edge in that state is seen
only once TX_EN rises, and it starts a search then. TRIM_EN must therefore
be low whenever TX_EN rises unless a search is wanted.

TRIM_EN dropped mid-search returns the FSM to idle with TRIM_DONE low and
the bank on TRIM_SET, and TX_EN falling mid-search also ends it with
TRIM_DONE low. TRIM_CODE then holds a partial result. TRIM_RANGE flags the
end codes 0 and 31, which no coil in range gives (the recorded in-circuit
trims land at codes 7 to 27), so a stuck detector or an unsettled VMID
shows as a failed trim.

4. Operating conditions
=======================

The macro is specified for the conditions below.

============  =========================================================================
Condition     Value
============  =========================================================================
Supply        1.62 to 1.98 V, 1.8 V typical
Temperature   -20 to 85 C
CLK40         40 MHz, duty 50 +/- 1 %, 0.3 ns edges from a 50 Ohm source
DATA, DATA_Q  one symbol per 16 CLK40 periods, changing 5 ns after a CLK40 rising edge
============  =========================================================================

The benches run at the four corners below. Rows of section 5 that name both
supply ends are run at 1.62 and 1.98 V at each corner.

=======  =======  ======  =====  =====================
Corner   Process  VDD     Temp   Resistors, capacitors
=======  =======  ======  =====  =====================
tt       tt       1.80 V  27 C   typical
ss_hot   ss       1.62 V  85 C   high
ss_cold  ss       1.62 V  -20 C  low
ff_cold  ff       1.98 V  -20 C  low
=======  =======  ======  =====  =====================

Every bench loads the macro with the board parts below.

===================  ==============================  ============================================
Part                 Value                           Note
===================  ==============================  ============================================
Coil L1              1.0 uH, range ends 0.9, 1.1 uH  Q 8 at 20 MHz at every L1, returns to VMID
Tank capacitor       39 pF                           C0G
Trap L3, C3          470 nH, 15.0 pF                 60 MHz, Q 30 as inductor series resistance
Trap L5, C5          470 nH, 5.39 pF                 100 MHz, Q 30 as inductor series resistance
Trap L7, C7          470 nH, 2.75 pF                 140 MHz, Q 30 as inductor series resistance
Trap L9, C9          470 nH, 1.66 pF                 180 MHz, Q 30, C9 includes the inductor's own
Trap capacitors      C0G, +/- 2 %                    each trap's Q is taken at its own resonance
Drive capacitor C_D  5.7 pF                          C0G, tolerance code A (+/- 0.05 pF)
VMID bypass          10 nF                           to ground
Pads DRV and TANK    1 pF pad, 1 pF board            ESD clamps as MOS drain junctions
Package              1 nH, 50 mOhm                   each bond wire: two on VDD, two on VSS, one on DRV and TANK
Supply               50 mOhm source                  1 uF board decoupling
===================  ==============================  ============================================

C_D was set from the full complex path impedance, then lowered so that
the tank stays within 0.2 V of the rails at 1.1 uH and 1.98 V while the
coil current at ss_hot stays above 13 mA with C_D at either end of its
tolerance (design notes, section 10.6). It is a 5.7 pF C0G part of
tolerance code A, because the 5.75 pF of that work lies between the 0.1 pF
steps of the usual C0G series (design notes, section 11.5). The tank
capacitor is 39 pF rather than the architecture's 43 pF because the
extracted bank moved every code down (section 3.4).

The two-trap board of the previous release (L3, C3, L5, C5, C_D of 6.2 pF
+/- 2 %) stays supported on the same macro. The table compares the two
from one batch of runs with only the output core (output_stage,
zc_comparator and cap_bank) drawn and extracted (design notes, section
10.7), made with C_D of 5.75 pF on the four-trap board and the links at a
0.4 ns step, before the steps of design notes section 11. That batch was
not re-run.

=============================================  ===============  ===============
Figure                                         Two traps        Four traps
=============================================  ===============  ===============
Average power, random BPSK, tt (link)          700.7 uW         642.5 uW
Energy per bit, tt (link)                      0.280 nJ         0.257 nJ
Coil current per uW, tt (link)                 21.6 uA pp       23.3 uA pp
H7 and H9 of the coil current, tt (link)       -63.1, -66.3 dB  -84.5, -97.2 dB
Tank beyond the rail, 1.1 uH, 1.98 V (link)    0.209 V, missed  0.178 V
Coil current, ss_hot, parts low (link)         13.05 mA         13.24 mA
Worst residual phase, 12 cases (trim)          5.36 deg         7.14 deg
=============================================  ===============  ===============

With two traps the tank goes 0.209 V beyond the rail at 1.1 uH, 1.98 V and
ff_cold, so that board misses the 0.2 V limit at the top of the coil range
and is not recommended for coils above 1.0 uH.

5. Electrical characteristics
=============================

The table holds every row of the specification, then the project's own
rows. Figures come from the recorded whole `.ci/run` on a clean clone, with
the bench in parentheses, and the coil is 1.0 uH unless a row says
otherwise.

=============================  =======================  ===============  =============  =============================  ==============  ================  =========================
Parameter                      Row                      Limit            Worst          Where                          Margin          Source            Run
=============================  =======================  ===============  =============  =============================  ==============  ================  =========================
Coil current, fundamental      coil_current             >= 13 mA pp      13.11 mA pp    ss_hot, 1.62 V                 0.114 mA        extracted leaves  `.ci/run` (link)
Tank beyond either rail        tank_overswing           <= 0.2 V         0.0631 V       ff_cold, 1.98 V                0.137 V         extracted leaves  `.ci/run` (link)
Third harmonic                 third_harmonic           <= -30 dBc       -56.93 dBc     ss_hot, 1.98 V                 26.93 dB        extracted leaves  `.ci/run` (link)
Envelope back to 80 %          envelope_recovery        <= 350 ns        306.9 ns       ss_hot, 1.98 V                 43.12 ns        extracted leaves  `.ci/run` (link)
Symbol errors, typical         function_typical         0                0 of 12        tt, 1.8 V                      met             extracted leaves  `.ci/run` (link)
Symbol errors, corners         function_corners         0                0 of 12        every corner, 1.62 and 1.98 V  met             extracted leaves  `.ci/run` (link)
Average power, random BPSK     average_power            <= 1600 uW       725.2 uW       tt, 1.8 V                      874.8 uW        extracted leaves  `.ci/run` (link)
Energy per bit (stretch)       energy_per_bit           <= 0.36 nJ       0.290 nJ       tt, 1.8 V                      0.070 nJ        extracted leaves  `.ci/run` (link)
DRV duty cycle, untrimmed      duty_cycle               50 +/- 1.5 %     50.43 %        ss_cold                        1.066 points    extracted leaves  `.ci/run` (driver)
DRV duty over mismatch         duty_cycle_mismatch      50 +/- 1.5 %     50.38 %        tt, sample 2                   1.116 points    extracted leaves  `.ci/run` (driver)
DRV duty, 3 sigma of 30        duty_cycle_spread        50 +/- 1.5 %     50.38 %        tt, 3 sigma of 30              1.124 points    extracted leaves  `.ci/run` (duty)
Bias start-up to 5 %           bias_startup             <= 1000 ns       319.3 ns       ss_cold                        680.7 ns        extracted leaves  `.ci/run` (bias)
Residual tank phase            residual_phase           <= 12 deg        5.470 deg      ss_hot, 1.1 uH                 6.530 deg       model, extracted  `.ci/run` (trim)
Model against transistors      model_power              <= 10 %          4.162 %        ff_cold                        5.838 points    model, extracted  `.ci/run` (model)
FSM bench failures             fsm_bench                0                0 of 59        tt block values                met             RTL on the model  `.ci/run` (fsm)
Unknown outputs after reset    fsm_reset                0                0 in 54        RTL in Icarus                  met             RTL               `.ci/run` (fsm_reset)
Route and DRC violations       fsm_route                0                0              routed FSM                     met             routed layout     `.ci/run` (fsm_flow)
Setup slack                    fsm_setup                >= 0 ns          3.244 ns       slow, 5 % derate               3.244 ns        routed layout     `.ci/run` (fsm_flow)
Hold slack                     fsm_hold                 >= 0 ns          0.156 ns       fast, 5 % derate               0.156 ns        routed layout     `.ci/run` (fsm_flow)
Shortest DRV pulse             min_pulse                >= 24 ns         24.68 ns       ss_cold                        0.679 ns        extracted leaves  `.ci/run` (driver)
Tank clamp conduction          tank_clamps_off          <= 1 uA          1.3 nA         ss_cold, 1.62 V                0.999 uA        extracted leaves  `.ci/run` (link)
In-circuit residual phase      trim_in_circuit          <= 12 deg        9.312 deg      ss_hot, 1.62 V                 2.688 deg       extracted leaves  `.ci/run` (link)
Tank settled where it is read  trim_in_circuit_settled  <= 1 %           0.0546 %       tt, 1.62 V                     0.945 points    extracted leaves  `.ci/run` (link)
Search votes misread           pd_votes_read            0                0 of 59 to 78  every corner, both supplies    met             extracted leaves  `.ci/run` (link)
Odd DRV half periods, search   search_half_periods      0                0              every corner, both supplies    met             extracted leaves  `.ci/run` (link)
Odd DRV half periods, trim     trim_half_periods        0                0              every corner, three coils      met             extracted leaves  `.ci/run` (trim)
Odd DRV half periods, model    model_half_periods       0                0              every corner                   met             extracted leaves  `.ci/run` (model)
Odd DRV half periods, driver   driver_half_periods      0                0              every corner                   met             extracted leaves  `.ci/run` (driver)
QPSK symbol errors             qpsk_symbol_errors       0                0 of 17        every corner, both supplies    met             extracted leaves  `.ci/run` (qpsk)
QPSK phase error               qpsk_phase_error         <= 10 deg        3.585 deg      tt, 1.98 V                     6.415 deg       extracted leaves  `.ci/run` (qpsk)
QPSK envelope back to 80 %     qpsk_envelope_recovery   <= 350 ns        304.9 ns       ss_hot, 1.62 V                 45.15 ns        extracted leaves  `.ci/run` (qpsk)
QPSK energy per bit            qpsk_energy_per_bit      <= 0.36 nJ       0.145 nJ       tt, 1.8 V                      0.215 nJ        extracted leaves  `.ci/run` (qpsk)
Shortest pulse, QPSK steps     qpsk_min_pulse           >= 24 ns         24.65 ns       ss_cold                        0.65 ns         extracted leaves  `.ci/run` (driver_qpsk)
Shortest pulse, mode pins      qpsk_mode_pulse          >= 24 ns         24.68 ns       ss_cold                        0.683 ns        extracted leaves  `.ci/run` (driver_modes)
DRV duty at 90 deg             qpsk_duty_cycle          50 +/- 1.5 %     50.40 %        ss_cold                        1.104 points    extracted leaves  `.ci/run` (driver_qpsk)
PD decision window             sampler_window           <= 0.1 ns        none           every corner, 0.02 ns steps    0.1 ns          extracted         `.ci/run` (quad_sampler)
CLK40 fall to PD decision, tt  sampler_delay_tt         4.17 +/- 0.3 ns  4.168 ns       tt                             0.298 ns        extracted         `.ci/run` (quad_sampler)
The same, ss_hot               sampler_delay_ss_hot     5.68 +/- 0.3 ns  5.678 ns       ss_hot                         0.298 ns        extracted         `.ci/run` (quad_sampler)
The same, ss_cold              sampler_delay_ss_cold    4.67 +/- 0.3 ns  4.668 ns       ss_cold                        0.298 ns        extracted         `.ci/run` (quad_sampler)
The same, ff_cold              sampler_delay_ff_cold    3.06 +/- 0.3 ns  3.057 ns       ff_cold                        0.297 ns        extracted         `.ci/run` (quad_sampler)
Output stage on-resistance     output_ron               <= 50 Ohm        44.93 Ohm      ss_cold                        5.071 Ohm       extracted block   `.ci/run` (output_stage)
Comparator offset              comparator_offset        +/- 10 mV        9.249 mV       tt, 3 sigma of 30              0.751 mV        extracted block   `.ci/run` (zc_comparator)
Smallest bank step             bank_step                >= 0.4 pF        0.638 pF       tt, 3 sigma of 30              0.238 pF        extracted block   `.ci/run` (cap_bank)
=============================  =======================  ===============  =============  =============================  ==============  ================  =========================

Average power and energy per bit are taken on 12 PRBS7 symbols that reverse
at 6 of their 12 starts, as random data does. The last three rows are
judged on each block alone from its layout. The residual tank phase is the
angle of TANK's fundamental against the Norton current of the drive path
(DRV's fundamental divided by the impedance of its bond wire, traps and C_D
at 20 MHz), so it is zero where the coil current peaks. For the
residual_phase row the FSM chooses the code on the model, and the phase is
measured on the extracted leaves at that code. The in-circuit residual
phase is that of the link's own search, the production trim, read over the
last 10 periods of the carrier that follows it, where the tank must have
settled within 1 % between the last two fives of periods. A search vote
counts as misread when PD, half a period after SCLK, differs from ZC at
SCLK while ZC's edge lies more than 0.3 ns before or 0.15 ns after SCLK,
and a DRV half period counts as odd when it is more than 2.5 ns from 25 ns
where no reversal is sent. The sampler rows come from its own bench at a
20 ps step cap (section 8). The QPSK rows come from the qpsk, driver_qpsk and
driver_modes benches of section 9. The specification asks for the third
harmonic and the envelope on the schematic, but they come from the same
link runs as the other rows, and no schematic run of them is recorded. The
average power leaves out the FSM's logic, which runs as RTL. OpenSTA puts
it at about 26 uW in transmit mode with the clock gated (design notes,
section 8.5), an estimate and not a simulated figure.

6. Corner crossings and the coil range
======================================

These runs were made on the BPSK phase selector that preceded the QPSK
mode, with the link at a 0.1 ns step cap throughout, and were not re-run
on today's selector or today's link step (design notes, section 12.6). Today's selector brings PH to DRV
within 0.02 ns of that one at tt, ss_hot and ff_cold, so the trim's
decision and the tank figures should move little, and it draws about
7 uW more at tt (design notes, section 12).

`make link-l1-sweep` runs the link bench across the coil range at every
corner and both supply ends with the output core extracted, beside the
trim bench's choice on the model at each case. Its recorded run gave the
table below. Each cell gives the in-circuit code and the model's code, the
residual phase after the in-circuit search, the coil current and the tank
beyond the chip's rail.

===============  ===================================  ===================================  ==================================  ==================================  ================================
Corner, supply   0.90 uH                              0.95 uH                              1.00 uH                             1.05 uH                             1.10 uH
===============  ===================================  ===================================  ==================================  ==================================  ================================
tt, 1.62 V       24/24, -0.9 deg, 13.41 mA, -0.044 V  19/19, +2.1 deg, 13.39 mA, -0.002 V  15/15, +2.1 deg, 13.37 mA, 0.040 V  12/11, -2.5 deg, 13.34 mA, 0.080 V  8/8, +1.5 deg, 13.33 mA, 0.123 V
tt, 1.98 V       24/24, -0.9 deg, 16.47 mA, -0.049 V  19/19, +2.1 deg, 16.45 mA, 0.002 V   15/15, +2.1 deg, 16.42 mA, 0.054 V  12/12, -2.4 deg, 16.38 mA, 0.105 V  8/8, +1.6 deg, 16.37 mA, 0.157 V
ss_hot, 1.62 V   22/22, -5.2 deg, 13.25 mA, -0.054 V  18/18, -5.6 deg, 13.23 mA, -0.013 V  15/14, -9.1 deg, 13.12 mA, 0.031 V  11/11, -5.1 deg, 13.22 mA, 0.071 V  8/8, -5.5 deg, 13.19 mA, 0.107 V
ss_hot, 1.98 V   22/22, -5.2 deg, 16.30 mA, -0.061 V  18/18, -5.6 deg, 16.27 mA, -0.011 V  14/14, -3.3 deg, 16.31 mA, 0.044 V  11/11, -5.0 deg, 16.26 mA, 0.096 V  8/8, -5.4 deg, 16.21 mA, 0.140 V
ss_cold, 1.62 V  27/26, +0.8 deg, 13.43 mA, -0.040 V  22/21, -0.3 deg, 13.40 mA, 0.001 V   17/17, +2.0 deg, 13.37 mA, 0.042 V  13/12, +1.1 deg, 13.34 mA, 0.083 V  9/9, +2.3 deg, 13.31 mA, 0.124 V
ss_cold, 1.98 V  27/26, +0.8 deg, 16.51 mA, -0.046 V  21/21, +4.5 deg, 16.42 mA, 0.001 V   17/17, +2.0 deg, 16.43 mA, 0.054 V  13/12, +1.2 deg, 16.41 mA, 0.108 V  9/9, +2.4 deg, 16.37 mA, 0.157 V
ff_cold, 1.62 V  26/26, +5.0 deg, 13.48 mA, -0.037 V  21/21, +4.8 deg, 13.46 mA, 0.003 V   17/16, +2.4 deg, 13.47 mA, 0.046 V  13/12, +1.6 deg, 13.44 mA, 0.089 V  9/9, +2.8 deg, 13.41 mA, 0.130 V
ff_cold, 1.98 V  26/26, +5.0 deg, 16.53 mA, -0.041 V  21/21, +4.8 deg, 16.50 mA, 0.009 V   17/17, +2.4 deg, 16.52 mA, 0.061 V  13/12, +1.6 deg, 16.49 mA, 0.115 V  9/9, +2.9 deg, 16.45 mA, 0.166 V
===============  ===================================  ===================================  ==================================  ==================================  ================================

Every link row was met in all 40 runs, with no misread vote and no odd DRV
half period. The least coil current is 13.12 mA at 1.0 uH, ss_hot and
1.62 V, where the in-circuit search ended one code later than the model's
choice, and the largest overswing 0.166 V at 1.1 uH, ff_cold and 1.98 V.
The two searches ended on different codes in 10 of the 40 cases.

C_D at the ends of its tolerance, with the tank and trap capacitors at the
crossings' ends (`make link-cd-ends`), gave 0.167 V beyond the rail at
1.1 uH, 1.98 V and ff_cold with C_D at 5.75 pF and the others at +2 %, and
13.12 mA at 1.0 uH, 1.62 V and ss_hot with C_D at 5.65 pF and the others
at -2 % (design notes, section 11.6).

`make crossings` runs the driver, bias and trim benches once at the process
crossings, with the board's passives against the transistors and with CLK40
at its duty ends, and the link bench where the board's parts set its
amplitude. The output core is extracted, and the trim bench's FSM chooses
its code on the model. Every case met its limit in the target's recorded
run on the BPSK phase selector, given below with the signed residual
phase and the code.

==============================================  ========  ==============  ========  ================================
Case                                            DRV duty  Shortest pulse  Start-up  Phase / code at 0.9, 1.0, 1.1 uH
==============================================  ========  ==============  ========  ================================
sf, 85 C, 1.62 V                                50.32 %   24.79 ns        211 ns    -0.7/24, -3.8/16, -4.2/9 deg
sf, -20 C, 1.98 V                               50.28 %   24.83 ns        29 ns     -0.6/24, +2.4/15, +2.1/8 deg
fs, 85 C, 1.62 V                                50.15 %   24.89 ns        169 ns    +4.3/23, +1.8/15, +1.3/8 deg
fs, -20 C, 1.98 V                               50.17 %   24.90 ns        34 ns     +4.5/23, +7.1/14, +8.4/7 deg
ff, 85 C, 1.62 V                                50.31 %   24.82 ns        32 ns     -0.7/24, +2.2/15, +1.9/8 deg
ss, 85 C, 1.62 V, resistors and capacitors low  50.21 %   24.87 ns        352 ns    +4.7/26, +1.9/17, +2.2/9 deg
ss_hot, board parts low                         50.25 %   24.86 ns        108 ns    -5.3/23, -3.3/15, -5.7/9 deg
ff_cold, board parts high                       50.16 %   24.89 ns        22 ns     +4.4/25, +6.8/15, +8.0/7 deg
tt, CLK40 at 49 % duty                          50.23 %   24.87 ns        31 ns     +4.5/23, +2.1/15, +1.7/8 deg
tt, CLK40 at 51 % duty                          50.20 %   24.87 ns        31 ns     -0.8/24, -4.0/16, +1.7/8 deg
==============================================  ========  ==============  ========  ================================

The board's parts low are C_D at 5.65 pF and the tank and trap capacitors
at -2 %, and high are C_D at 5.75 pF and the others at +2 %. With them low
at ss_hot and 1.62 V the link bench gave 13.12 mA pp, and with them high at
ff_cold and 1.98 V the tank went 0.074 V beyond the rail, both within their
limits.

7. The model and its agreement
==============================

coil_model is a real-number SystemVerilog model of the driver and tank,
discrete in time with one step per carrier period. The drive path and the
tank with the bank at its present code are complex networks evaluated at the
carrier and its harmonics. The envelope moves toward the steady state of the
present drive through the loaded tank's own natural frequency, and PD is
taken from it at the sampling instant. Power is the fundamental drive power
plus the harmonics, the switching energy of drivers and logic, and static
power. R_on, delays, energies and the TANK and bank admittances come from
block simulations that each bench runs at the same corner.

The model bench runs the model and the macro with its extracted leaves on
the link's 12-symbol PRBS pattern at the code that the FSM chose on the
model, and compares their average power. The table gives the result at
the four corners (extracted leaves, `.ci/run`).

=======  ===========  ================  ======  =======  =================
Corner   Model power  Transistor power  Error   Limit    Run
=======  ===========  ================  ======  =======  =================
tt       738.6 uW     725.3 uW          1.84 %  <= 10 %  `.ci/run` (model)
ss_hot   594.2 uW     586.7 uW          1.28 %  <= 10 %  `.ci/run` (model)
ss_cold  597.2 uW     590.8 uW          1.08 %  <= 10 %  `.ci/run` (model)
ff_cold  918.2 uW     881.5 uW          4.16 %  <= 10 %  `.ci/run` (model)
=======  ===========  ================  ======  =======  =================

The codes were 15, 14, 17 and 17. The coil current agreed within 1.6 %
(14.82 against 14.65 mA pp at tt). The model reads high on power at every
corner, by 6 to 37 uW, and the difference was not traced further. The
FSM's search on the model and the in-circuit search can end one code apart
(section 11). The model takes none to four traps, each with its own L, C
and Q on its command line, so both boards run on it (design notes, section
10.5).

The records too long for the transistors run on the model alone, each as a
make target. The table gives their results with the block values of tt
from an earlier model bench run with only the output core drawn (666.7 uW
on the model against 650.8 uW on the transistors), and they were not
re-run with every leaf drawn. The search over 41 coils alone was re-run
with the drawn leaves' block values at tt, when the sampler was centred
again (design notes, section 13.10).

===============================================  ==============================================  ==============  ==========================================
Record                                           Figures                                         Make target     Result
===============================================  ==============================================  ==============  ==========================================
L1 from 0.9 to 1.1 uH in 11 steps, trimmed       code, residual phase, coil current, tank swing  model-records   codes 24 to 8, phase -2.6 to +2.9 deg, 14.73 to 14.89 mA pp, no TRIM_RANGE
All 32 codes, HALF off and on                    phase, coil current, tank swing, power          model-records   57 deg at code 0 to -58 deg at code 31 (HALF on), 1.7 to 5.9 deg a code
1000 PRBS symbols at the trimmed code (15)       average power, energy per bit, coil current     model-records   668 uW, 0.267 nJ a bit, 14.83 mA pp
1000 random QPSK symbols at the same code        average power, energy per bit, received phase   model-records   673 uW, 0.135 nJ a bit, sigma 1.86 deg, worst 2.67 deg
Supply from 1.62 to 1.98 V, 100 PRBS symbols     average power, coil current, tank swing         model-records   554 to 785 uW, 13.34 to 16.31 mA pp
L1 from 0.9 to 1.1 uH in 41 steps, trimmed       residual phase, its mean                        model-records   mean -0.05 deg, -3.68 to +2.95 deg
===============================================  ==============================================  ==============  ==========================================

No record shows a miss. They were run on the four-trap board. The QPSK
record costs what the PRBS record costs a symbol within 1 %, for twice the
bits, as random QPSK steps by 0, 90, 180 and 270 deg equally often. Its
received phase is read at each symbol's last carrier period after the
common rotation is removed. The model's tank swing does not include the DRV
edge step or the rail bounce, so its overswing (at most 0.127 V at 1.1 uH
and 1.8 V) is below the transistors' and is not used for the tank_overswing
row. The supply sweep keeps the block values of tt and changes only the
supply, so it shows the drive's slope and not a corner.

The plots below were made by `make plots` with only the output core drawn,
and were not re-made with every leaf drawn.

.. image:: plot_envelope.png

Coil current envelope at tt, model bench, transistors (output core extracted) and model.

.. image:: plot_waveforms.png

DRV and TANK at tt, L1 1.0 uH, trimmed code, trim bench, transistors (output core extracted).

.. image:: plot_trim.png

Bank code and tank phase in a search at tt, L1 1.0 uH, FSM RTL on the model.

.. image:: plot_supply.png

Average power and coil current against supply, the model at the tt block values.

.. image:: plot_coil.png

Residual phase after trim against L1, FSM RTL on the model at the tt block values.

8. Trim detector timing
=======================

The quadrature sampler decides each vote of the search with one flop
clocked by SCLK, once a carrier period, and the PD decision instant is what
the trim centres. Its own bench loads it as in the macro, with PH from a
copy of the phase selector's output inverter, and sweeps the
comparator's falling edge from 5 ns before to 5 ns after SCLK, in 0.02 ns
steps near the decision, at a 20 ps step cap. The table gives the figures
of the drawn sampler, extracted, in the run of its own configuration in
the recorded CI run (`.ci/run`, quad_sampler).

=======  ======================  =============================  ================================  ==========
Corner   Decision, from SCLK     Offsets read both ways         CLK40 falling edge to decision    SCLK to PD
=======  ======================  =============================  ================================  ==========
tt       -0.009 ns               none                           4.168 ns                          0.56 ns
ss_hot   -0.172 ns               none                           5.678 ns                          0.79 ns
ss_cold  -0.155 ns               none                           4.668 ns                          0.85 ns
ff_cold  -0.007 ns               none                           3.057 ns                          0.39 ns
=======  ======================  =============================  ================================  ==========

With XRCMP at 59 um the drawn sampler decided 0.53 to 1.00 ns later than
its schematic, most of it from the wiring of the RC node and of the
minimum-size gates after it, so XRCMP was shortened from 59 to 52 um to centre the PD decision
again on the model's search over 41 coils at tt (design notes, sections
13.8 and 13.10). Each corner's centred value is the drawn sampler's own.

The decision instant follows the replica of the drive path from corner to
corner, so each corner's row holds it within 0.3 ns of that corner's
centred value. Run at the macro benches' own settings (reltol 1e-3, trtol
7) instead, the same sweep at a 0.4 ns cap read ZC edges up to 3.1 ns after
SCLK as low at tt, and moved SCLK by up to 0.39 ns from one period to the
next. At 0.2 ns no offset was read both ways but SCLK still moved by 0.09
to 0.21 ns (`make sampler-steps`, design notes, section 11.2, run while
the bench took PH from phase_select). The link
bench therefore steps at most about 0.11 ns apart from 2.0 to 6.6 ns after
every CLK40 falling edge of its search, 0.4 ns elsewhere (design notes,
section 12.6), and counts every misread vote of its search.

9. QPSK mode
============

With QPSK_EN high in transmit mode the pair (DATA, DATA_Q) selects one of
four carrier phases (section 3), so each symbol carries two bits at the
same 2.5 Msymbol/s. The phase selector holds the phase twice, once for each
CLK40 edge, and steps it one quarter period at a time toward the wanted
phase, so every step and every change of QPSK_EN, TRIM_EN or TX_EN only
delays the next DRV edge. Trim mode forces the carrier to 0 deg, because a
carrier on CLK40's falling edge would meet the quadrature sampler's flop on
its own edge. Random QPSK steps by 0, 90, 180 and 270 deg equally often and
so costs what random BPSK costs a symbol, for twice the bits.

The qpsk bench runs the whole macro from its operating point with the code
of the model's trim on TRIM_SET and QPSK_EN high: 1.5 us of carrier, whose
last 10 periods are the envelope reference, then 17 symbols that hold every
pair of consecutive symbols once. A point is the coil current's phase over
its symbol's last 4 carrier periods, and the phase error is read over the
last period alone, both after the constellation's common rotation is
removed. The table gives its figures at every corner and both supply ends
(extracted leaves, `.ci/run`, qpsk).

===============  =============  ===========  ========  ============  ========  ============  ====  ===========  ========
Corner, supply   Symbol errors  Phase error  Envelope  Coil current  Power     Energy a bit  Code  Model power  Rotation
===============  =============  ===========  ========  ============  ========  ============  ====  ===========  ========
tt, 1.80 V       0 of 17        3.55 deg     303 ns    14.92 mA      725.5 uW  0.145 nJ      15    3.3 %        -1.3 deg
tt, 1.62 V       0 of 17        3.49 deg     302 ns    13.38 mA      588.1 uW  0.118 nJ      15    2.4 %        -1.4 deg
tt, 1.98 V       0 of 17        3.59 deg     303 ns    16.44 mA      882.5 uW  0.176 nJ      15    4.5 %        -1.4 deg
ss_hot, 1.62 V   0 of 17        3.28 deg     305 ns    13.27 mA      588.3 uW  0.118 nJ      14    2.5 %        -0.0 deg
ss_hot, 1.98 V   0 of 17        3.33 deg     305 ns    16.33 mA      883.4 uW  0.177 nJ      14    4.6 %        -0.1 deg
ss_cold, 1.62 V  0 of 17        3.52 deg     302 ns    13.38 mA      591.3 uW  0.118 nJ      17    2.4 %        -1.3 deg
ss_cold, 1.98 V  0 of 17        3.56 deg     303 ns    16.45 mA      875.1 uW  0.175 nJ      17    2.9 %        -1.4 deg
ff_cold, 1.62 V  0 of 17        3.53 deg     303 ns    13.48 mA      584.1 uW  0.117 nJ      17    2.9 %        -1.5 deg
ff_cold, 1.98 V  0 of 17        3.53 deg     303 ns    16.54 mA      881.0 uW  0.176 nJ      17    5.7 %        -1.6 deg
===============  =============  ===========  ========  ============  ========  ============  ====  ===========  ========

Every run gave 0 symbol errors. The worst phase error, 3.59 deg at tt and
1.98 V, falls on the 15th symbol, a 90 deg step that follows two symbols
at 180 deg, where the tank still carries the previous point. The worst of
every other run falls on the same symbol, except at ss_hot and 1.98 V,
where it falls on the 3rd (3.33 deg). Angles are taken against the carrier
before the first symbol, which already holds the trim's residual phase, so
the common rotation left is small (0.0 to 1.6 deg). The model's power on the
same pattern reads 2.4 to 5.7 % above the transistors (design notes,
section 12.5), and the model's record of 1000 random QPSK symbols is in
section 7.

The driver_qpsk bench runs the drive path with the board load through every
step from every phase, each with its change 5 ns after a CLK40 rising edge
and again 5 ns after a falling edge, then holds the carrier at 90 deg for
its duty cycle. The driver_modes bench changes each of QPSK_EN (falling),
TRIM_EN (rising) and TX_EN (falling) with the carrier at 90 and at 270 deg,
in both halves of CLK40, and back. The table gives their figures
(extracted leaves, `.ci/run`, driver_qpsk and driver_modes). A stretch is
the longest half period after a step of that size, and TX_EN's figure is
the half period that ends as DRV is held low.

=======  ===============  ===========================  ==============  ===============  ================  ====================
Corner   Shortest, steps  Stretch at 90, 180, 270 deg  Duty at 90 deg  Shortest, modes  QPSK_EN, TRIM_EN  TX_EN at 90, 270 deg
=======  ===============  ===========================  ==============  ===============  ================  ====================
tt       24.84 ns         37.67, 50.09, 62.58 ns       50.15 %         24.85 ns         24.86 ns          62.54, 37.61 ns
ss_hot   24.76 ns         37.74, 50.13, 62.58 ns       50.17 %         24.79 ns         24.84 ns          62.54, 37.65 ns
ss_cold  24.65 ns         37.81, 50.26, 62.65 ns       50.40 %         24.68 ns         24.69 ns          62.61, 37.71 ns
ff_cold  24.86 ns         37.59, 50.07, 62.58 ns       50.06 %         24.91 ns         24.92 ns          62.50, 37.55 ns
=======  ===============  ===========================  ==============  ===============  ================  ====================

The plot shows the coil current's phase over each carrier period through
the qpsk bench's pattern at tt and 1.8 V, with the sent points, after the
common rotation is removed. Its angle falls by 90 deg for each quarter
period of delay. The plot was made by `make plots` with only the output
core drawn, and was not re-made with every leaf drawn.

.. image:: plot_qpsk.png

Coil current angle through 17 QPSK symbols at tt, qpsk bench, transistors (output core extracted).

10. Layout
==========

Every analog leaf is drawn in Magic from the kit's device generators by a
script of its own. Each leaf has its own sign-off configuration with DRC,
LVS, extraction and its own rows on a short bench, and all nine had zero
DRC errors in KLayout and Magic and an LVS match in the recorded CI run.
The macro's benches simulate every leaf from its extraction, with each
group of parallel fingers merged into one device, and the routing between
the leaves keeps its estimated wire loads until the macro top is drawn.
The table gives each leaf's area, wiring capacitance and matching.

=============  =========  ========  ====================================================================
Leaf           Area       Wiring    Matching
=============  =========  ========  ====================================================================
phase_select   10437 um2  1352 fF   gate cells in four rows, multiplexer legs alike, local output clocks
predriver      87 um2     15 fF     four stages in a line, the last two at the output stage's edge
output_stage   204 um2    60 fF     fingers side by side in tap rings, DRV on a metal 2 sheet
decap          55119 um2  5303 fF   forty rows of thirty 5 x 6 um gates, VDD and VSS strap on each row
cap_bank       62578 um2  2674 fF   8 x 8 array, units of each bit about the centre, dummy ring
zc_comparator  1246 um2   117 fF    pair and mirror interdigitated with end dummies, guard ring
quad_sampler   1357 um2   105 fF    flops in shared rows drawn alike, RC resistor between dummies
bias_ref       663 um2    70 fF     K = 4 pair in common centroid, PMOS mirror interdigitated
mid_ref        691 um2    10 fF     legs in common centroid, a dummy segment at each end
=============  =========  ========  ====================================================================

The leaves add up to 132,400 um2 before the routing between them. The
rows where matching matters are judged as 3 sigma about the mean of 30
fixed-seed mismatch samples at tt, each with its sigma printed, as the
next table shows.

=========================  ===================  =================  ================  =============
Row                        Limit                Mean +/- 3 sigma   Sigma             Run
=========================  ===================  =================  ================  =============
Comparator offset          +/- 10 mV            -8.26 to 9.25      2.92 mV           zc_comparator
Smallest bank step         at least 0.4 pF      0.638 to 0.647     0.0014 pF         cap_bank
Bias current               7 to 17 uA           7.86 to 14.65      1.13 uA           bias_ref
VMID against VDD/2         +/- 1 %              -0.570 to 0.530    0.183 %           mid_ref
DRV duty cycle             48.5 to 51.5 %       see section 5      see section 5     duty
=========================  ===================  =================  ================  =============

The comparator's input pair was doubled in area (42 x 0.5 um a side) to
meet its offset at 3 sigma, which slowed it by 63 to 277 ps and doubled
its gate area on TANK to 21 um2 (design notes, section 7.5). The
pictures show the leaves in the order of the table.

.. image:: layout_phase_select.png
.. image:: layout_predriver.png
.. image:: layout_output_stage.png
.. image:: layout_decap.png
.. image:: layout_cap_bank.png
.. image:: layout_zc_comparator.png
.. image:: layout_quad_sampler.png
.. image:: layout_bias_ref.png
.. image:: layout_mid_ref.png

11. Known limits
================

The points below are unmet, estimated or not simulated.

* The coil current's margin at ss_hot and 1.62 V is small. It was 13.11 mA
  at 1.0 uH in the CI run and 13.01 mA with C_D at the bottom of its
  tolerance (5.65 pF, other parts nominal), both where the in-circuit
  search ended about 9 deg off resonance (design notes, section 11.6). A
  C_D of the common 2 % grade would reach about 0.11 pF lower and so take
  the coil current under 13 mA there, by the slope of design notes section
  10.6, an estimate that was not simulated. At the top of the coil range
  the tank goes 0.167 V beyond the rail with C_D at the top of its
  tolerance and the other parts high. The two-trap board misses the 0.2 V
  limit (0.209 V) even with C_D nominal.
* The in-circuit search and the model's search can end one code apart at
  a coil where the decision falls between codes. At ss_hot, 1.62 V and
  1.0 uH the link's search ended at code 15 with -9.1 deg, where the model
  chose 14 (-3.2 deg on the transistors), which leaves the coil current
  0.12 mA over its limit. At 1.05 uH, ss_cold and 1.98 V the link ended at
  13 (+1.2 deg), where the model chose 12 (+6.3 deg) (design notes,
  section 11.6). In the CI run the link at ss_hot and 1.98 V ended at 15
  (9.1 deg), where the earlier run at the 0.1 ns cap had ended at 14
  (3.3 deg), with no misread vote in either (design notes, section 12.6).
* QPSK is run at 1.0 uH only, at every corner and both supply ends, and
  not across the coil range or at the process crossings. The coil range
  sweep, the C_D ends and the crossings of section 6 were run on the BPSK
  phase selector and not re-run on today's.
* The model reads 2.4 to 5.7 % high on QPSK power against the transistors
  (section 9), more than on BPSK, because it leaves out the stretched half
  period of each step (design notes, section 12.5).
* The recorded `.ci/run` took 42.1 minutes on 8 cores, 2.1 minutes over the
  40 minutes that the project allows it, and a second whole run of the
  same design took 55.2 minutes (README, section 5).
* The bias reference's current spreads from 7.86 to 14.65 uA at 3 sigma
  over 30 mismatch samples at tt (its row allows 7 to 17 uA). The
  comparator's offset and delay were characterised at 10 uA only and were
  not run at the ends of that spread.
* The kit's MOS model has no distributed channel resistance, so the decap
  simulates at about 5 mOhm where its 6 um gates were chosen for about
  1.7 Ohm, and no bench takes damping of the supply's resonance from it.
* Antenna rules are checked by Magic on each drawn leaf alone (section
  10). TANK and CLK40 are judged whole only when the macro top is drawn.
* The coil-range sweep, the C_D end runs and the crossings of section 6
  were run on schematic leaves and were not re-run with every leaf drawn.
* ngspice has no periodic noise analysis and its devices are silent in
  transient. No figure here is a noise figure, and no noise estimate has
  been made.
* Transmitting within 5 ms of power-up, before VMID settles, is not
  simulated. Every bench starts from an operating point with VMID settled.
* A TRIM_EN edge while TX_EN is low, followed by TX_EN rising (section 3),
  is simulated in the FSM bench on RTL with PH held high as phase_select
  holds it, and not on the transistors.
* The FSM is routed and timed through the OpenROAD flow, and the router
  counts its DRC violations. The flow's LVS is not run, because as
  installed it stops on a pin count mismatch in the platform's cell CDL.
  The sign-off's Magic and netgen LVS does not run on the FSM either,
  because the FSM is judged by command benches.
