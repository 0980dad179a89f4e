# dock-coil

dock-coil is a hard macro on SKY130 for a capsule-endoscope camera chip. It
drives the uplink coil of a 20 MHz inductive link with BPSK, or QPSK with
two bits a symbol, at 2.5 Msymbol/s from one 1.62 to 1.98 V supply, across
-20 to 85 C. A
square-wave CMOS driver feeds the coil tank through four parallel LC traps
tuned to the 3rd, 5th, 7th and 9th harmonics (class-F style) and a small
series drive capacitor C_D, so only the fundamental draws current and the
drive acts as a current source into the tank. A 5-bit MIM bank, set by an
in-circuit successive-approximation trim, tunes the tank to resonance in
production.

```
 CLK40 ──────┬─> phase_select ──PH──> predriver ──> output_stage ──DRV──> L3||C3 ─> L5||C5 ─> L7||C7 ─> L9||C9 ─> C_D ──TANK──┬── L1 + r_s ── VMID
 DATA, DATA_Q┤                                                     pad    60 MHz    100 MHz   140 MHz   180 MHz   5.7 pF      ├── 39 pF
 QPSK_EN ────┘                                                                                                                 │
 CLK40, PH ─> quad_sampler <── zc_comparator <── TANK, VMID                                                               ├── cap_bank <── trim_fsm
              │ PD               ^ IBIAS                                                                                   └── pad, ESD
              v                  │
           trim_fsm ──BIAS_EN──> bias_ref          mid_ref ──> VMID pad (10 nF off chip)
```

Every analog leaf is drawn in Magic from the kit's device generators and
simulated extracted, with capacitance only, and the trim FSM runs as RTL in
co-simulation. The routing between the leaves keeps its estimated wire
loads until the macro top is drawn.

## 1. Results

Every figure below comes from transient runs in ngspice with the board,
package and pads of `spice/board.spice`. The macro's figures come from the
one whole `.ci/run` recorded in section 6, on a clean clone, in which
every row of the specification was met. "Extracted" means that every
analog leaf is simulated from its layout, capacitance only, with the
estimated wire loads of the routing between the leaves. Power and energy per bit are
taken on 12 PRBS7 symbols that reverse at 6 of their 12 starts, as random
data does. The datasheet (`doc/datasheet.rst`) holds the same table with
the margins, the model's long records and the plots.

| Figure | Limit | Worst | Where | From | Run |
|---|---|---|---|---|---|
| Coil current at the fundamental | at least 13 mA pp at 1.62 V | 13.11 mA pp | ss_hot, 1.62 V | extracted leaves | `.ci/run` (link) |
| Tank beyond the chip's rails | at most 0.2 V at 1.98 V | 0.063 V | ff_cold, 1.98 V | extracted leaves | `.ci/run` (link) |
| Chip VDD and VSS bounce beside it | printed | 0.024 V and 0.021 V | ff_cold, 1.98 V | extracted leaves | `.ci/run` (link) |
| Tank pad clamp conduction, worst carrier cycle | at most 1 uA (own row) | 1.3 nA | ss_cold, 1.62 V | extracted leaves | `.ci/run` (link) |
| Third harmonic of coil current | at most -30 dBc | -56.9 dBc | ss_hot, 1.98 V | extracted leaves | `.ci/run` (link) |
| Envelope back to 80 % after a reversal | at most 350 ns | 307 ns | ss_hot, 1.98 V | extracted leaves | `.ci/run` (link) |
| Symbol errors after in-circuit trim | 0 | 0 of 12 | every corner, 1.62 and 1.98 V, and tt at 1.8 V | extracted leaves | `.ci/run` (link) |
| Average power, random BPSK | at most 1600 uW | 725.2 uW | tt, 1.8 V, 27 C | extracted leaves | `.ci/run` (link) |
| Steady carrier's power | printed | 869.3 uW | tt, 1.8 V, 27 C | extracted leaves | `.ci/run` (link) |
| Energy per bit (stretch) | at most 0.36 nJ | 0.290 nJ | tt, 1.8 V, 27 C | extracted leaves | `.ci/run` (link) |
| Residual tank phase after the in-circuit search (own row) | at most 12 deg | 9.31 deg | ss_hot, 1.62 V | extracted leaves | `.ci/run` (link) |
| Search votes that PD read against ZC (own row) | 0 | 0 of 59 to 78 judged | every corner, 1.62 and 1.98 V, and tt at 1.8 V | extracted leaves | `.ci/run` (link) |
| DRV half periods other than 25 ns (own rows) | 0 | 0 | search, trim and model carriers, driver carrier | extracted leaves | `.ci/run` (link, trim, model, driver) |
| DRV duty cycle, untrimmed | 50 +/- 1.5 % | 50.43 % | ss_cold | extracted leaves | `.ci/run` (driver) |
| DRV duty cycle, 10 mismatch samples | 50 +/- 1.5 % | 50.38 % | tt | extracted leaves | `.ci/run` (driver) |
| DRV duty cycle, 3 sigma of 30 samples (own row) | 50 +/- 1.5 % | 50.38 % (sigma 0.059 %) | tt | extracted leaves | `.ci/run` (duty) |
| Shortest DRV pulse at reversals | at least 24 ns (own row) | 24.68 ns | ss_cold | extracted leaves | `.ci/run` (driver) |
| Bias start-up to 5 % | at most 1000 ns | 319 ns | ss_cold | extracted leaves | `.ci/run` (bias) |
| Residual tank phase, code chosen by the FSM on the model | at most 12 deg | 5.47 deg | ss_hot, L1 1.1 uH | model, then extracted leaves | `.ci/run` (trim) |
| QPSK symbol errors, every pair of symbols (own row) | 0 | 0 of 17 | every corner, 1.62 and 1.98 V, and tt at 1.8 V | extracted leaves | `.ci/run` (qpsk) |
| QPSK phase error at a symbol's last period (own row) | at most 10 deg | 3.59 deg | tt, 1.98 V | extracted leaves | `.ci/run` (qpsk) |
| QPSK envelope back to 80 % after a step (own row) | at most 350 ns | 305 ns | ss_hot, 1.62 V | extracted leaves | `.ci/run` (qpsk) |
| QPSK energy per bit (own row) | at most 0.36 nJ | 0.145 nJ | tt, 1.8 V, 27 C | extracted leaves | `.ci/run` (qpsk) |
| Shortest DRV pulse, every QPSK step (own row) | at least 24 ns | 24.65 ns | ss_cold | extracted leaves | `.ci/run` (driver_qpsk) |
| Shortest DRV pulse, mode pins at 90 and 270 deg (own row) | at least 24 ns | 24.68 ns | ss_cold | extracted leaves | `.ci/run` (driver_modes) |
| DRV duty cycle at 90 deg (own row) | 50 +/- 1.5 % | 50.40 % | ss_cold | extracted leaves | `.ci/run` (driver_qpsk) |
| PD decision window of the sampler (own row) | at most 0.1 ns | none at 0.02 ns steps | every corner | extracted | `.ci/run` (quad_sampler) |
| CLK40 falling edge to the PD decision (own rows) | centred value +/- 0.3 ns | 4.168, 5.678, 4.668 and 3.057 ns, each its centred value | tt, ss_hot, ss_cold, ff_cold | extracted | `.ci/run` (quad_sampler) |
| Output stage on-resistance (own row) | at most 50 Ohm | 44.9 Ohm | ss_cold | extracted | `.ci/run` (output_stage) |
| Comparator offset, 3 sigma of 30 samples (own row) | +/- 10 mV | -8.26 to 9.25 mV (sigma 2.92 mV) | tt | extracted | `.ci/run` (zc_comparator) |
| Smallest bank step, 3 sigma of 30 samples (own row) | at least 0.4 pF | 0.638 pF (sigma 0.0014 pF) | tt | extracted | `.ci/run` (cap_bank) |
| Model against transistors on power | within 10 % | 4.16 % | ff_cold | model and extracted leaves | `.ci/run` (model) |
| Failures of the self-checking FSM bench | 0 | 0 of 59 checks | tt block values | RTL on the model | `.ci/run` (fsm) |
| Unknown FSM outputs after reset | 0 | 0 in 54 cases | every mode | RTL in Icarus | `.ci/run` (fsm_reset) |
| FSM route and DRC violations | 0 | 0 | sky130_fd_sc_hd | routed FSM | `.ci/run` (fsm_flow) |
| FSM setup and hold slack, 5 % derate | at least 0 ns | 3.244 ns and 0.156 ns | slow and fast | routed FSM | `.ci/run` (fsm_flow) |

The worst coil current comes from an in-circuit search that ended one code
later than the model's choice, 9.2 deg off resonance, which costs about
1 % of the current. At tt the coil carries 14.91 mA pp for 725.2 uW with
random BPSK, about 21 uA pp per uW. Drawn, the phase selector's wiring
raised the front end's switching energy from 2.7 to 6.3 pJ a period, which
is most of the rise from the 650.7 uW of the schematic leaves. The model's record of 1000 PRBS
symbols, 667.5 uW and 0.267 nJ a bit (`make plots`, datasheet section 7),
was taken on the schematic leaves and not re-run. The in-circuit trim of the link bench lands
at codes 15 to 17 at 1.0 uH, and at the codes of section 2 across the coil
range. The FSM searching on the model chooses
8 to 26 over the three coils and four corners (tt: 24, 15 and 8 for 0.9,
1.0 and 1.1 uH). TX_EN must stay low until 5 ms after VDD is stable, so
that VMID has settled before the tank swings.

QPSK carries two bits a symbol on the same carrier (datasheet section 9).
At tt and 1.8 V the qpsk bench's 17 symbols, in which every step of 0, 90,
180 and 270 deg comes four times as in random data, cost 725.5 uW and
0.145 nJ a bit, beside BPSK's 0.290 nJ on the link bench. The model's
record of 1000 random QPSK symbols, on the schematic leaves, gives 673.0 uW and 0.135 nJ a bit, with
a received phase spread of 1.86 deg sigma and 2.67 deg at worst, beside
0.267 nJ a bit for its 1000 PRBS symbols (`make model-qpsk-record`). On the
qpsk bench's pattern the model reads 2.4 to 5.7 % above the transistors,
3.3 % at tt. The phase selector of the QPSK mode is about three times the
BPSK one (252 transistors against 80), which about doubled the CPU of a
link run (design notes, section 12.3).

Every bench whose result hinges on a flop's or a comparator's decision
steps finely enough to resolve it, as chosen by its own figures at half the
step (design notes, section 11): the link at 0.4 ns with steps of at most
about 0.11 ns around every SCLK edge of its search (section 12.6), the drive and tank
characterisation at 0.1 ns, the quadrature sampler's own bench at 20 ps,
and the trim, model, driver, qpsk, driver_qpsk and driver_modes benches at
0.4 ns, where a count of odd DRV half periods, or the QPSK figures at half
the step, hold their decisions (design notes, section 12.4). The step cap of a link, trim, model or
driver run is the bench parameter `step_cap` (on the link, the cap outside
the search's windows), for example `--at step_cap=0.05n`.

The board parts are listed below, and VDD and VSS each take two pads with
a 1 nH bond wire apiece.

| Part | Four-trap board | Two-trap board (previous release) |
|---|---|---|
| Coil L1 | 1.0 uH (0.9 to 1.1 uH), Q 8 at 20 MHz | the same |
| Tank capacitor | 39 pF C0G | the same |
| Traps, 470 nH with Q 30 each | 15.0, 5.39, 2.75 and 1.66 pF (60, 100, 140, 180 MHz) | 15.0 and 5.39 pF (60, 100 MHz) |
| Trap capacitors | C0G +/- 2 % | the same |
| Drive capacitor C_D | 5.7 pF C0G, tolerance code A (+/- 0.05 pF) | 6.2 pF C0G +/- 2 % |
| VMID bypass | 10 nF | the same |

The two-trap board runs on the same macro. On it the batch of runs in the
design notes (section 10.7) gave 700.7 uW at tt with random data (0.280 nJ
a bit, about 22 uA pp per uW) and 0.209 V beyond the rail at 1.1 uH,
1.98 V and ff_cold, a miss of the 0.2 V limit. That batch had the
four-trap board's C_D at 5.75 pF and the links at a 0.4 ns step, and was
not re-run since.

## 2. Across the coil range

The specification's rows are held at 1.0 uH in CI. `make link-l1-sweep`
runs the link bench at L1 of 0.90, 0.95, 1.00, 1.05 and 1.10 uH at every
corner and both supply ends with the output core extracted, beside the trim
bench at each case for the model's code, and gathers both in one table.
Its recorded run, made on the BPSK phase selector that preceded the QPSK
mode with the link at a 0.1 ns step cap, and not re-run since, gave the
table below. Today's selector brings PH
to DRV within 0.02 ns of that one and draws about 7 uW more at tt (design
notes, section 12). Each
cell gives the in-circuit code and the model's code, the residual phase
after the in-circuit search, the coil current and the tank beyond the
chip's rail.

| Corner, supply | 0.90 uH | 0.95 uH | 1.00 uH | 1.05 uH | 1.10 uH |
|---|---|---|---|---|---|
| tt, 1.62 V | 24/24, -0.9 deg, 13.41 mA, -0.044 V | 19/19, +2.1 deg, 13.39 mA, -0.002 V | 15/15, +2.1 deg, 13.37 mA, 0.040 V | 12/11, -2.5 deg, 13.34 mA, 0.080 V | 8/8, +1.5 deg, 13.33 mA, 0.123 V |
| tt, 1.98 V | 24/24, -0.9 deg, 16.47 mA, -0.049 V | 19/19, +2.1 deg, 16.45 mA, 0.002 V | 15/15, +2.1 deg, 16.42 mA, 0.054 V | 12/12, -2.4 deg, 16.38 mA, 0.105 V | 8/8, +1.6 deg, 16.37 mA, 0.157 V |
| ss_hot, 1.62 V | 22/22, -5.2 deg, 13.25 mA, -0.054 V | 18/18, -5.6 deg, 13.23 mA, -0.013 V | 15/14, -9.1 deg, 13.12 mA, 0.031 V | 11/11, -5.1 deg, 13.22 mA, 0.071 V | 8/8, -5.5 deg, 13.19 mA, 0.107 V |
| ss_hot, 1.98 V | 22/22, -5.2 deg, 16.30 mA, -0.061 V | 18/18, -5.6 deg, 16.27 mA, -0.011 V | 14/14, -3.3 deg, 16.31 mA, 0.044 V | 11/11, -5.0 deg, 16.26 mA, 0.096 V | 8/8, -5.4 deg, 16.21 mA, 0.140 V |
| ss_cold, 1.62 V | 27/26, +0.8 deg, 13.43 mA, -0.040 V | 22/21, -0.3 deg, 13.40 mA, 0.001 V | 17/17, +2.0 deg, 13.37 mA, 0.042 V | 13/12, +1.1 deg, 13.34 mA, 0.083 V | 9/9, +2.3 deg, 13.31 mA, 0.124 V |
| ss_cold, 1.98 V | 27/26, +0.8 deg, 16.51 mA, -0.046 V | 21/21, +4.5 deg, 16.42 mA, 0.001 V | 17/17, +2.0 deg, 16.43 mA, 0.054 V | 13/12, +1.2 deg, 16.41 mA, 0.108 V | 9/9, +2.4 deg, 16.37 mA, 0.157 V |
| ff_cold, 1.62 V | 26/26, +5.0 deg, 13.48 mA, -0.037 V | 21/21, +4.8 deg, 13.46 mA, 0.003 V | 17/16, +2.4 deg, 13.47 mA, 0.046 V | 13/12, +1.6 deg, 13.44 mA, 0.089 V | 9/9, +2.8 deg, 13.41 mA, 0.130 V |
| ff_cold, 1.98 V | 26/26, +5.0 deg, 16.53 mA, -0.041 V | 21/21, +4.8 deg, 16.50 mA, 0.009 V | 17/17, +2.4 deg, 16.52 mA, 0.061 V | 13/12, +1.6 deg, 16.49 mA, 0.115 V | 9/9, +2.9 deg, 16.45 mA, 0.166 V |

Every link row, the in-circuit residual phase row among them, was met in
all 40 runs, and no run misread a vote or had an odd DRV half period. The
worst cases are the coil current at 1.0 uH, ss_hot and 1.62 V (13.12 mA,
where the search ended one code from the model's choice, 9.1 deg off
resonance) and the tank at 1.1 uH, ff_cold and 1.98 V (0.166 V). The
in-circuit search ended one code from the model's choice in 10 of the 40
cases. The tank swing grows with L1 at a fixed coil current, so the 1.1 uH
end at 1.98 V is the hardest case for the 0.2 V limit, and the 0.9 uH end
at 1.62 V sets the least coil current after 1.0 uH at ss_hot. The cases of
`make link-l1-low` and `make link-l1-high` are the sweep's 0.90 uH at
1.62 V and 1.10 uH at 1.98 V. The sweep took 250 min of CPU for its 80
runs on 8 cores shared with the crossings.

C_D is a 5.7 pF C0G part of tolerance code A, so it lies between 5.65 and
5.75 pF. `make link-cd-ends` runs C_D at the ends of that tolerance with
the tank and trap capacitors at the crossings' ends. With C_D at 5.75 pF
and the others at +2 % the tank went 0.167 V beyond the rail at 1.1 uH,
1.98 V and ff_cold and 0.159 V at ss_cold. With C_D at 5.65 pF and the
others at -2 % the coil current at 1.0 uH, 1.62 V and ss_hot was 13.12 mA.
A single run with C_D at 5.65 pF and the other parts nominal there gave
13.01 mA, with the search again 8.6 deg off, the smallest margin seen
(design notes, section 11.6).

## 3. Corner crossings

`make crossings` runs each block's shortest bench (driver, bias and trim)
once at the process crossings, with the board's passives against the
transistors and with CLK40 at its duty ends, from `sweeps/crossings.toml`.
The link bench runs where the board's parts set its amplitude rows. The
output core is extracted, and the trim bench's FSM chooses its code on the
model as in the sign-off. Every case met its limit in the recorded run of
the target on the BPSK phase selector, not re-run since, given below with the signed residual
phase and the code.

| Case | DRV duty | Shortest pulse | Bias start-up | Residual phase / code at 0.9, 1.0, 1.1 uH |
|---|---|---|---|---|
| sf, 85 C, 1.62 V | 50.32 % | 24.79 ns | 211 ns | -0.7/24, -3.8/16, -4.2/9 deg |
| sf, -20 C, 1.98 V | 50.28 % | 24.83 ns | 29 ns | -0.6/24, +2.4/15, +2.1/8 deg |
| fs, 85 C, 1.62 V | 50.15 % | 24.89 ns | 169 ns | +4.3/23, +1.8/15, +1.3/8 deg |
| fs, -20 C, 1.98 V | 50.17 % | 24.90 ns | 34 ns | +4.5/23, +7.1/14, +8.4/7 deg |
| ff, 85 C, 1.62 V | 50.31 % | 24.82 ns | 32 ns | -0.7/24, +2.2/15, +1.9/8 deg |
| ss, 85 C, 1.62 V, resistors and capacitors low | 50.21 % | 24.87 ns | 352 ns | +4.7/26, +1.9/17, +2.2/9 deg |
| ss_hot, board parts low | 50.25 % | 24.86 ns | 108 ns | -5.3/23, -3.3/15, -5.7/9 deg |
| ff_cold, board parts high | 50.16 % | 24.89 ns | 22 ns | +4.4/25, +6.8/15, +8.0/7 deg |
| tt, CLK40 at 49 % duty | 50.23 % | 24.87 ns | 31 ns | +4.5/23, +2.1/15, +1.7/8 deg |
| tt, CLK40 at 51 % duty | 50.20 % | 24.87 ns | 31 ns | -0.8/24, -4.0/16, +1.7/8 deg |

The board's parts low are C_D at 5.65 pF and the tank and trap capacitors
at -2 %, and high are C_D at 5.75 pF and the others at +2 %. With them low
at ss_hot and 1.62 V the coil current is 13.12 mA (at least 13 mA), and
with them high at ff_cold and 1.98 V the tank goes 0.074 V beyond the rail
(at most 0.2 V). The limits are the specification's: duty 50 +/- 1.5 %, no
DRV pulse under 24 ns, bias start-up within 1000 ns, residual phase at most
12 deg.

## 4. Layout

Every analog leaf is drawn by one Magic script in `layout/` from the kit's
device generators (`make layout`), and has a configuration of its own in
`signoff/` with drc, lvs, pex and its own rows on a short bench. All nine
passed with zero DRC errors in KLayout and Magic and an LVS match in the
run of section 6. The macro's benches simulate Magic's extraction, with
capacitance only and each group of parallel fingers merged into one device
(`make extract`). The wire loads left in `spice/coil_driver.spice` stand
for the routing between the leaves, which the macro top will draw.

| Leaf | Area | Wiring capacitance | Matching | Own rows, worst |
|---|---|---|---|---|
| phase_select | 10437 um2 | 1352 fF | gate cells in four rows, every multiplexer leg the same cell in the same orientation, local clocks beside the output multiplexer | leg delay spread 0.061 ns (at most 0.1 ns) |
| predriver | 87 um2 | 15 fF | four stages in a line, the last two at the edge that meets the output stage | rise minus fall delay 0.245 ns (at most 0.25 ns) |
| output_stage | 204 um2 | 60 fF | fingers side by side in tap rings, DRV on a metal 2 sheet | on-resistance 44.9 Ohm (at most 50) |
| decap | 55119 um2 | 5303 fF | forty rows of thirty 5 x 6 um gates, a VDD and a VSS strap on every row | 287 pF (at least 250), 5.2 mOhm (at most 1.7 Ohm) |
| cap_bank | 62578 um2 | 2674 fF | 8 x 8 array, units of each bit about the centre, a ring of dummies | smallest step 0.638 pF at 3 sigma (at least 0.4) |
| zc_comparator | 1246 um2 | 117 fF | pair and mirror interdigitated with end dummies, guard ring round the pair | offset 9.25 mV at 3 sigma (at most 10), delay within 20 ps of its drawn value |
| quad_sampler | 1357 um2 | 105 fF | flops in shared rows, both drawn alike, the RC resistor between grounded dummies, D1 short beside VSS | decision window 0 ns, decision instant at its centred value |
| bias_ref | 663 um2 | 70 fF | K = 4 pair in one row in common centroid with end dummies, PMOS mirror interdigitated with dummies | 10.9 to 12.8 uA (7 to 17), start-up 272 ns |
| mid_ref | 691 um2 | 10 fF | ten segments, the two legs in common centroid, a dummy at each end | VMID within 0.016 % of VDD/2, 0.57 % at 3 sigma (at most 1 %) |

The pictures are `doc/layout_<leaf>.png`, made from the built GDS by `make
layout-png`.

signoff's DRC of drawn blocks does not run antenna rules, so that check
stands in `signoff/pending` with a reason starting 'tool:'. `make antenna`
runs Magic's own antenna check on every drawn leaf with the kit's rules,
fails on any violation or on a log it cannot read, and is run by
`.ci/run`. A leaf judges the nets that leave it through a port with its own
metal only, so the target also prints, for every net between leaves, the
gate area and the metal that the drawn leaves give it. In the run of
section 6 no leaf had a violation, and the largest share of a limit among
those nets was 0.42 for TANK (21 um2 of comparator gate against the bank's
metal 5) and 0.10 for CLK40. The macro top will judge these nets whole,
with a drain-junction tie-down on TANK and CLK40 drawn like the pad clamps
where a net needs one.

## 5. Sign-off time

The whole `.ci/run` of section 6 took 2524 s (42.1 min) of wall time on 8
cores and 16,479 s of CPU (user and system), 82 % of the 8 cores. That is
over the 40 minutes that the project allows `.ci/run` by 2.1 minutes. The
build and tests took about 4 minutes, the nine leaves' configurations,
four at a time on two cores each, about 5.5 minutes, and the macro's
configuration 1878 s for its rows and 234 s for its four planted faults.
The table gives each macro bench's runs, each run's span from its first
file to its last on 8 busy cores (one ngspice or Icarus thread a run, so
the span bounds its CPU), and its time-out.

| Bench | Runs | Each | Time-out |
|---|---|---|---|
| link | 9 | 459 to 593 s | 40 min |
| qpsk | 9 | 359 to 489 s | 30 min |
| model | 4 | 242 to 326 s | 30 min |
| trim | 12 | 125 to 152 s | 30 min |
| driver_qpsk | 4 | 104 to 137 s | 10 min |
| driver_modes | 4 | 106 to 117 s | 10 min |
| quad_sampler | 4 | 99 to 104 s | 10 min |
| fsm_flow | 1 | 93 s | 15 min |
| driver | 14 | 49 to 61 s | 10 min |
| duty | 30 | 19 to 29 s | 10 min |
| fsm | 1 | 10 s | 5 min |
| bias | 4 | 4 to 5 s | 10 min |
| fsm_reset | 1 | 1 s | 5 min |

Every run stays within half its time-out. The macro's benches use the KLU
solver since every leaf is extracted: on the default solver a link run at
tt took 677 s of CPU where it had taken 346 s with schematic leaves, and
KLU took 38 % off the link's first 3 us with the same time points (design
notes, section 13.11).

A second whole `.ci/run` on a clean clone of the same design gave every
row's figure to the same digit, and the per-corner tables of datasheet
sections 7 and 9 come from it. It took 3315 s (55.2 min) of wall time and
21,324 s of CPU, 29 % more CPU for the same work, with link runs of 555 to
890 s, qpsk runs of 415 to 524 s and model runs of 328 to 440 s, every run
still within half its time-out. Its macro configuration ended "SIGNOFF
PASS dock_coil: 2 passed", because the clone had no locked limits beside
it to compare.

## 6. Continuous integration

`.ci/run` installs what it uses, checks for the machine's tools (ngspice,
Icarus, Verilator, Magic, OpenROAD, Yosys, `$PDK_ROOT` and `$FLOW_HOME`),
builds the co-simulation models, the layout and the merged extraction, runs
the tests with `make antenna` beside them, then `signoff run` on the nine
leaves' configurations four at a time and on the macro's, and prints the
pending list. It fails when `make antenna` fails. Its recorded run, on a
clean clone with an empty HOME, passed 340 tests, found no antenna
violation, and ended SIGNOFF PASS for every configuration, the macro's:
"SIGNOFF PASS dock_coil: 3 passed; not applicable: logic, liberty, arcs,
reference, rebuilt, goals", with 39 of 39 rows and its four planted faults
caught, and the output stage's and the bias reference's layout faults
caught in their own configurations. The pending list holds one row, the
antenna rules that signoff does not run. The run took 42.1 minutes on 8
cores, 2.1 minutes over the 40 minutes that the project allows.

## 7. Use

The project needs the tools of the `chip` machine image: ngspice 45 with
d_cosim, Icarus Verilog, Verilator, g++, Python 3 with numpy and pytest, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off.

Set up and run the main job, the whole macro trimming itself and sending
BPSK at the typical corner:

    make rtl extract
    make link

and the whole macro sending QPSK at the code of the model's trim, and the
drive path through every QPSK step and every mode change:

    make qpsk driver_qpsk driver_modes

Pass the tests of the measurement code:

    make test

`make model-records` runs the model's long records (L1 in 11 steps with the
trim at each, all 32 codes, 1000 PRBS symbols, 1000 random QPSK symbols, the
supply sweep, and the search over 41 coils whose mean residual phase
centres the PD decision), `make model-qpsk-record` the QPSK record alone,
with the block values of `CORNER`, and `make plots` makes the datasheet's plots
(it installs matplotlib with pip when it is missing). Every bench runs the
two-trap board of the previous release when given `--at traps=2 --at
cd=6.2p`, for example `signoff sim signoff/dock_coil.toml link --corner tt
--at traps=2 --at cd=6.2p`.
The model runs on its own with any board value on its command line, for
example (block values of the typical corner):

    make rtl
    python3 -c "from dockcoil import model; model.build('build/model/run')"
    vvp -n build/model/run/model_run.vvp +params=model/params_tt.par +mode=trim +l1=1.05e-6 +traps=2 +cd=6.2e-12

`make signoff` runs every bench at every corner, `make sweeps` runs the
cases beyond CI (the link across the coil range at every corner and both
supply ends beside the model's code, `make link-l1-sweep`, which gathers
its table in `build/sweeps/link_l1/table.csv`; C_D at its tolerance ends,
`make link-cd-ends`; the sampler's sweep at the macro benches' own steps,
`make sampler-steps`; the ends of the coil range and the divide-by-2 flop's
other start phase), and `make crossings` runs the corner crossings. `.ci/run` builds, tests and runs `signoff run` on each
configuration in `signoff/`. What is not met or not built yet is listed in
`signoff/pending`.

## 8. Files

The files are grouped as follows.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the analog top `coil_driver`, the trim logic's co-simulation wrapper, and the board |
| `layout/` | one Magic script for each analog leaf |
| `rtl/` | the trim FSM in SystemVerilog |
| `model/` | the real-number model of driver and tank, its runner, and the typical block values that the FSM bench reads (generated by `make model/params_tt.par`) |
| `flow/` | the FSM's OpenROAD flow settings, constraints and timing scripts |
| `benches/` | ngspice testbenches, the tester sequence in SystemVerilog |
| `dockcoil/` | measurement code that turns waveforms into figures, the block simulations that set the model, the model, trim, QPSK, sampler and logic benches, the model's records, the sweep table, the finger merge of the extraction, the antenna check of the drawn leaves, and the plots |
| `tests/` | tests of the measurement code, with their inputs and the planted faults in `tests/cases/` |
| `signoff/` | the sign-off configurations (the macro and each drawn leaf), the locked limits and the pending list |
| `sweeps/` | the configuration of the corner crossings |
| `doc/` | datasheet, design review, design notes, plots and layout pictures |
