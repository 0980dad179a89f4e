=======================================
dock-coil uplink coil driver datasheet
=======================================

1. Description
==============

dock-coil is a hard macro on SKY130 that drives the uplink coil of a 20 MHz
inductive link with BPSK at 2.5 Msymbol/s, from one 1.62 to 1.98 V supply
across -20 to 85 C. CLK40 is divided by 2 for the carrier and DATA selects
its phase. A tapered pre-driver and a CMOS inverter output stage put a
square wave on DRV. On the board, two parallel LC traps
tuned to 60 and 100 MHz sit in series between DRV and a small drive
capacitor C_D, so only the fundamental draws current (class-F style) and the
drive acts as a current source into the coil tank. The tank is AC-coupled
and swings about VMID, a mid-supply reference with an off-chip bypass.

A 5-bit MIM bank on TANK tunes the tank to resonance, and the macro trims
itself in production. A zero-crossing comparator and a quadrature sampler
tell a successive-approximation FSM once per carrier period whether the tank
leads or lags, and the code found is read out and applied through TRIM_SET.
The block diagram shows the signal path and the board parts.

::

 CLK40 ──┬─> phase_select ──PH──> predriver ──> output_stage ──DRV──> L3||C3 ──> L5||C5 ──> C_D ──TANK──┬── L1 + r_s ── VMID
 DATA ───┘                                                     pad    60 MHz     100 MHz     6.2 pF     ├── 39 pF
 CLK40, PH ─> quad_sampler <── zc_comparator <── TANK, VMID                                             ├── cap_bank <── trim_fsm
              │ PD               ^ IBIAS                                                                 └── pad, ESD
              v                  │
           trim_fsm ──BIAS_EN──> bias_ref          mid_ref ──> VMID pad (10 nF off chip)
              ^ TX_EN, TRIM_EN, RST_N, TRIM_SET[4:0]
              v TRIM_CODE[4:0], TRIM_DONE, TRIM_RANGE

At the typical corner the coil carries 15.19 mA pp at the fundamental for
637 uW of average power with random BPSK, about 24 uA pp per uW (link bench
at tt and 1.8 V, extracted core, design notes section 8.2).

The output core (output_stage, zc_comparator and cap_bank) is drawn in
Magic and simulated from its extracted layout, capacitance only. The other
blocks are simulated from their schematics with estimated wire loads, and
the FSM runs as RTL in co-simulation. "Extracted core" below means this mix.

2. Pins
=======

The table lists every macro pin with the port of the analog top
coil_driver that carries it. SET0 and CODE0 are the least significant bits.

==============  ==============  =========  ==============================================================
Pin             Port            Direction  Function
==============  ==============  =========  ==============================================================
VDD             VDD             supply     1.62 to 1.98 V
VSS             VSS             supply     ground
CLK40           CLK40           input      40 MHz clock, divided by 2 for the 20 MHz carrier
DATA            DATA            input      BPSK data, selects the carrier phase in transmit mode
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

TX_EN and TRIM_EN set the mode as the table shows.

========  =====  =======  ==========================  ========================  ==================  ==========
Mode      TX_EN  TRIM_EN  Drive                       Bank                      Comparator, bias    FSM clock
========  =====  =======  ==========================  ========================  ==================  ==========
Off       0      0        stopped, DRV low            TRIM_SET, HALF on         off                 stopped
Transmit  1      0        carrier, phase from DATA    TRIM_SET, HALF on         off                 gated off
Trim      1      1        carrier only, DATA ignored  search, then its result   on while searching  running
========  =====  =======  ==========================  ========================  ==================  ==========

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
8. Store the code, or transmit with DATA.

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

===========  =========================================================================
Condition    Value
===========  =========================================================================
Supply       1.62 to 1.98 V, 1.8 V typical
Temperature  -20 to 85 C
CLK40        40 MHz, duty 50 +/- 1 %, 0.3 ns edges from a 50 Ohm source
DATA         one symbol per 16 CLK40 periods, changing 5 ns after a CLK40 rising edge
===========  =========================================================================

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
Drive capacitor C_D  6.2 pF                          C0G, +/- 2 %
VMID bypass          10 nF                           to ground
Pads DRV and TANK    1 pF pad, 1 pF board            ESD clamps as MOS drain junctions
Package              1 nH, 50 mOhm                   each of VDD, VSS, DRV and TANK
Supply               50 mOhm source                  1 uF board decoupling
===================  ==============================  ============================================

The architecture's 6.7 pF C_D was lowered because each DRV edge steps the
tank through the traps (design notes, section 3.2), and its 43 pF tank
capacitor because the extracted bank moved every code down (section 3.4).

5. Electrical characteristics
=============================

The table holds every row of the specification, then the project's own
rows. Figures come from the recorded whole `.ci/run` on a clean clone, with
the bench in parentheses, and the coil is 1.0 uH unless a row says
otherwise.

============================  ===================  ============  ===========  =============================  ===========  ================  =========================
Parameter                     Row                  Limit         Worst        Where                          Margin       Source            Run
============================  ===================  ============  ===========  =============================  ===========  ================  =========================
Coil current, fundamental     coil_current         >= 13 mA pp   13.51 mA pp  ss_hot, 1.62 V                 0.51 mA      extracted core    `.ci/run` (link)
Tank beyond either rail       tank_overswing       <= 0.2 V      0.107 V      ff_cold, 1.98 V                0.093 V      extracted core    `.ci/run` (link)
Third harmonic                third_harmonic       <= -30 dBc    -57.2 dBc    ss_cold, 1.98 V                27.2 dB      extracted core    `.ci/run` (link)
Envelope back to 80 %         envelope_recovery    <= 350 ns     308 ns       ss_hot, 1.98 V                 42 ns        extracted core    `.ci/run` (link)
Symbol errors, typical        function_typical     0             0 of 12      tt, 1.8 V                      met          extracted core    `.ci/run` (link)
Symbol errors, corners        function_corners     0             0 of 12      every corner, 1.62 and 1.98 V  met          extracted core    `.ci/run` (link)
Average power, random BPSK    average_power        <= 1600 uW    637 uW       tt, 1.8 V                      963 uW       extracted core    `.ci/run` (link)
Energy per bit (stretch)      energy_per_bit       <= 0.36 nJ    0.255 nJ     tt, 1.8 V                      0.105 nJ     extracted core    `.ci/run` (link)
DRV duty cycle, untrimmed     duty_cycle           50 +/- 1.5 %  50.36 %      ss_cold                        1.14 points  extracted core    `.ci/run` (driver)
DRV duty over mismatch        duty_cycle_mismatch  50 +/- 1.5 %  50.26 %      tt, 10 samples                 1.24 points  extracted core    `.ci/run` (driver)
Bias start-up to 5 %          bias_startup         <= 1000 ns    342 ns       ss_cold                        658 ns       extracted core    `.ci/run` (bias)
Residual tank phase           residual_phase       <= 12 deg     10.05 deg    ff_cold, 0.9 uH                1.95 deg     model, extracted  `.ci/run` (trim)
Model against transistors     model_power          <= 10 %       4.96 %       ff_cold                        5.04 points  model, extracted  `.ci/run` (model)
FSM bench failures            fsm_bench            0             0 of 59      tt block values                met          RTL on the model  `.ci/run` (fsm)
Unknown outputs after reset   fsm_reset            0             0 in 54      RTL in Icarus                  met          RTL               `.ci/run` (fsm_reset)
Route and DRC violations      fsm_route            0             0            routed FSM                     met          routed layout     `.ci/run` (fsm_flow)
Setup slack                   fsm_setup            >= 0 ns       3.244 ns     slow, 5 % derate               3.244 ns     routed layout     `.ci/run` (fsm_flow)
Hold slack                    fsm_hold             >= 0 ns       0.156 ns     fast, 5 % derate               0.156 ns     routed layout     `.ci/run` (fsm_flow)
Shortest DRV pulse            min_pulse            >= 24 ns      24.76 ns     ss_cold                        0.76 ns      extracted core    `.ci/run` (driver)
Tank clamp conduction         tank_clamps_off      <= 1 uA       2.7 nA       ff_cold, 1.98 V                0.997 uA     extracted core    `.ci/run` (link)
Output stage on-resistance    output_ron           <= 50 Ohm     44.9 Ohm     ss_cold                        5.1 Ohm      extracted block   `.ci/run` (output_stage)
Comparator offset             comparator_offset    <= 10 mV      4.65 mV      tt, 10 samples                 5.35 mV      extracted block   `.ci/run` (zc_comparator)
Smallest bank step            bank_step            >= 0.4 pF     0.639 pF     tt, 10 samples                 0.239 pF     extracted block   `.ci/run` (cap_bank)
============================  ===================  ============  ===========  =============================  ===========  ================  =========================

The last three rows are judged on each block alone from its layout. For
residual phase the FSM chooses the code on the model, and the phase is
measured on the extracted core at that code. The specification asks for the
third harmonic and the envelope on the schematic, but they come from the
same link runs as the other rows, and no schematic run of them is recorded.
The average power leaves out the FSM's logic, which runs as RTL. OpenSTA
puts it at about 26 uW in transmit mode with the clock gated (design notes,
section 8.5), an estimate and not a simulated figure.

6. Corner crossings and the coil range
======================================

`make link-l1-low` and `make link-l1-high` run the link bench at the ends
of the coil range and the supply end hardest for each, at every corner with
the output core extracted. Their recorded run gave the figures below.

==========================================  ========  ========  ===============  ===============  ========
Case                                        tt        ss_hot    ss_cold          ff_cold          Limit
==========================================  ========  ========  ===============  ===============  ========
Coil current, 0.9 uH, 1.62 V                13.60 mA  13.53 mA  13.66 mA         13.70 mA         >= 13 mA
Trim code, 0.9 uH                           23        21        27               26               3 to 28
Tank beyond rail, 1.1 uH, 1.98 V            0.185 V   0.194 V   0.208 V, missed  0.223 V, missed  <= 0.2 V
Trim code, 1.1 uH                           7         7         8                8                3 to 28
Tank clamp conduction, worst cycle, 1.1 uH  1.6 nA    1.6 nA    4.0 nA           5.2 nA           <= 1 uA
==========================================  ========  ========  ===============  ===============  ========

Every other link row is met at both ends. At 1.1 uH and 1.98 V the tank
misses the 0.2 V limit at the cold corners (section 9). The TANK pad clamps
stay off there, because their junctions see at most 0.22 V of forward bias.

`make crossings` runs the driver, bias and trim benches once at the process
crossings, with the board's passives against the transistors and with CLK40
at its duty ends, and the link bench where the board's parts set its
amplitude. The output core is extracted. Every case met its limit in the
recorded run below.

===============================================  ========  ==============  ========  ================================
Case                                             DRV duty  Shortest pulse  Start-up  Phase / code at 0.9, 1.0, 1.1 uH
===============================================  ========  ==============  ========  ================================
sf, 85 C, 1.62 V                                 50.29 %   24.83 ns        211 ns    0.9/24, 2.5/15, 1.8/8 deg
sf, -20 C, 1.98 V                                50.24 %   24.85 ns        29 ns     5.0/23, 2.6/15, 9.4/7 deg
fs, 85 C, 1.62 V                                 50.14 %   24.89 ns        169 ns    4.6/23, 1.9/15, 8.5/7 deg
fs, -20 C, 1.98 V                                50.13 %   24.91 ns        34 ns     4.7/23, 2.1/15, 8.7/7 deg
ff, 85 C, 1.62 V                                 50.31 %   24.82 ns        32 ns     0.9/24, 2.4/15, 9.1/7 deg
ss, 85 C, 1.62 V, resistors and capacitors low   50.18 %   24.86 ns        352 ns    4.8/26, 6.8/16, 2.4/9 deg
ss_hot, board parts low (C_D, tank, traps -2 %)  50.14 %   24.85 ns        108 ns    0.4/22, 2.7/15, 1.5/8 deg
ff_cold, board parts high (+2 %)                 50.15 %   24.90 ns        22 ns     4.1/25, 0.7/16, 7.8/7 deg
tt, CLK40 at 49 % duty                           50.17 %   24.89 ns        31 ns     4.8/23, 2.3/15, 8.9/7 deg
tt, CLK40 at 51 % duty                           50.22 %   24.87 ns        31 ns     1.0/24, 4.2/16, 1.5/8 deg
===============================================  ========  ==============  ========  ================================

The phase column was recorded while the trim bench still searched in
circuit on the transistors, before the FSM chose its code on the model.
With the board's parts low at ss_hot and 1.62 V the link bench gave
13.23 mA pp, and with them high at ff_cold and 1.98 V the tank went 0.133 V
beyond the rail, both within their limits.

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

The model bench runs the model and the extracted core with one PRBS pattern
at the code that the FSM chose on the model, and compares their average
power. The table gives the result at the four corners.

=======  ===========  ================  ======  =======  =================
Corner   Model power  Transistor power  Error   Limit    Run
=======  ===========  ================  ======  =======  =================
tt       826.2 uW     799.5 uW          3.33 %  <= 10 %  `.ci/run` (model)
ss_hot   661.4 uW     643.7 uW          2.76 %  <= 10 %  `.ci/run` (model)
ss_cold  655.9 uW     642.5 uW          2.09 %  <= 10 %  `.ci/run` (model)
ff_cold  1026.1 uW    977.7 uW          4.96 %  <= 10 %  `.ci/run` (model)
=======  ===========  ================  ======  =======  =================

The codes were 14, 13, 16 and 16. The coil current agreed within 1.5 %
(15.04 against 14.84 mA pp at tt). The model reads high on power at every
corner, by 13 to 48 uW, and the difference was not traced further. Its
tank phase at one code was within 1.4 deg of the transistors' at every
corner, so the FSM's search on the model lands on the code that the
in-circuit search finds (14 at tt and 1.0 uH in both).

The records too long for the transistors run on the model alone, each as a
make target. The table gives their recorded results.

===============================================  ==============================================  ==============  ==========================================
Record                                           Figures                                         Make target     Result
===============================================  ==============================================  ==============  ==========================================
L1 from 0.9 to 1.1 uH in 11 steps, trimmed       code, residual phase, coil current, tank swing  model-records   codes 23 to 7, phase 1.2 to 7.8 deg, 14.86 to 15.16 mA pp, no TRIM_RANGE
All 32 codes, HALF off and on                    phase, coil current, tank swing, power          model-records   58 deg at code 0 to -58 deg at code 31 (HALF on), 1.7 to 6.3 deg a code
1000 PRBS symbols at the trimmed code (14)       average power, energy per bit, coil current     model-records   745 uW, 0.298 nJ a bit, 15.04 mA pp
Supply from 1.62 to 1.98 V, 100 PRBS symbols     average power, coil current, tank swing         model-records   616 to 880 uW, 13.54 to 16.54 mA pp
===============================================  ==============================================  ==============  ==========================================

No record shows a miss. They were run by `make plots` with the block
values of tt from its own model bench run, with the output core extracted.
The model's tank swing does not include the DRV edge step or the rail
bounce, so its overswing (at most 0.129 V at 1.1 uH and 1.8 V) is below the
transistors' and is not used for the tank_overswing row. The supply sweep
keeps the block values of tt and changes only the supply, so it shows the
drive's slope and not a corner.

The plots below are made by `make plots`.

.. image:: plot_envelope.png

Coil current envelope at tt, model bench, transistors (extracted core) and model.

.. image:: plot_waveforms.png

DRV and TANK at tt, L1 1.0 uH, trimmed code, trim bench, transistors (extracted core).

.. image:: plot_trim.png

Bank code and tank phase in a search at tt, L1 1.0 uH, FSM RTL on the model.

.. image:: plot_supply.png

Average power and coil current against supply, the model at the tt block values.

.. image:: plot_coil.png

Residual phase after trim against L1, FSM RTL on the model at the tt block values.

8. Layout
=========

The output core is drawn in Magic from the kit's device generators. Each
block has its own sign-off configuration with DRC, LVS, extraction and one
row on a short bench, and all three had zero DRC errors in KLayout and Magic
and an LVS match in the recorded CI run. The macro's benches merge each
group of parallel fingers of the extraction into one device. The table
gives each block's area, wiring capacitance and matching.

=============  =========  ========  ===========================================================
Block          Area       Wiring    Matching
=============  =========  ========  ===========================================================
output_stage   204 um2    60 fF     fingers side by side in tap rings, DRV on a metal 2 sheet
zc_comparator  1246 um2   110 fF    pair and mirror interdigitated with end dummies, guard ring
cap_bank       62578 um2  2674 fF   8 x 8 array, units of each bit about the centre, dummy ring
=============  =========  ========  ===========================================================

Because each bit's units share the array's centre, the smallest step
between adjacent codes stays at 0.639 pF or more over 10 mismatch samples.
The extracted unit is 0.76 to 0.96 pF over the capacitor corners. The
pictures show output_stage, zc_comparator and cap_bank in that order.

.. image:: layout_output_stage.png
.. image:: layout_zc_comparator.png
.. image:: layout_cap_bank.png

9. Known limits
===============

The points below are unmet, estimated or not simulated.

* At L1 of 1.1 uH and 1.98 V the tank goes 0.223 V beyond the chip's rail
  at ff_cold and 0.208 V at ss_cold, against 0.2 V (section 6). The best of
  three recorded attempts reached 0.185 V but left the coil current row
  0.8 % above its limit, inside C_D's 2 % tolerance. Closing the gap needs a
  drive level that does not follow VDD or a further harmonic trap (design
  notes, section 3.5).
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
