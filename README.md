# dock-coil

dock-coil is a hard macro on SKY130 for a capsule-endoscope camera chip. It
drives the uplink coil of a 20 MHz inductive link with BPSK at
2.5 Msymbol/s from one 1.62 to 1.98 V supply, across -20 to 85 C. A
square-wave CMOS driver feeds the coil tank through four parallel LC traps
tuned to the 3rd, 5th, 7th and 9th harmonics (class-F style) and a small
series drive capacitor C_D, so only the fundamental draws current and the
drive acts as a current source into the tank. A 5-bit MIM bank, set by an
in-circuit successive-approximation trim, tunes the tank to resonance in
production.

```
 CLK40 ──┬─> phase_select ──PH──> predriver ──> output_stage ──DRV──> L3||C3 ─> L5||C5 ─> L7||C7 ─> L9||C9 ─> C_D ──TANK──┬── L1 + r_s ── VMID
 DATA ───┘                                                     pad    60 MHz    100 MHz   140 MHz   180 MHz   5.7 pF      ├── 39 pF
 CLK40, PH ─> quad_sampler <── zc_comparator <── TANK, VMID                                                               ├── cap_bank <── trim_fsm
              │ PD               ^ IBIAS                                                                                   └── pad, ESD
              v                  │
           trim_fsm ──BIAS_EN──> bias_ref          mid_ref ──> VMID pad (10 nF off chip)
```

The output core (output_stage, zc_comparator and cap_bank) is drawn in
Magic from the kit's device generators and simulated extracted, with
capacitance only. The other blocks are simulated from their schematics with
estimated wire loads, and the trim FSM runs as RTL in co-simulation.

## 1. Results

Every figure below comes from transient runs in ngspice with the board,
package and pads of `spice/board.spice`. The macro's figures come from the
one whole `.ci/run` recorded in section 6, on a clean clone, in which
every row of the specification was met. "Extracted" means that the output
core is simulated from its layout, capacitance only, while the other blocks
stay schematics with estimated wire loads. Power and energy per bit are
taken on 12 PRBS7 symbols that reverse at 6 of their 12 starts, as random
data does. The datasheet (`doc/datasheet.rst`) holds the same table with
the margins, the model's long records and the plots.

| Figure | Limit | Worst | Where | From | Run |
|---|---|---|---|---|---|
| Coil current at the fundamental | at least 13 mA pp at 1.62 V | 13.38 mA pp | ss_hot, 1.62 V | extracted core | `.ci/run` (link) |
| Tank beyond the chip's rails | at most 0.2 V at 1.98 V | 0.073 V | ff_cold, 1.98 V | extracted core | `.ci/run` (link) |
| Chip VDD and VSS bounce beside it | printed | 0.023 V and 0.021 V | ff_cold, 1.98 V | extracted core | `.ci/run` (link) |
| Tank pad clamp conduction, worst carrier cycle | at most 1 uA (own row) | 1.5 nA | ss_cold, 1.98 V | extracted core | `.ci/run` (link) |
| Third harmonic of coil current | at most -30 dBc | -57.1 dBc | ss_cold, 1.98 V | extracted core | `.ci/run` (link) |
| Envelope back to 80 % after a reversal | at most 350 ns | 306 ns | ss_hot, 1.62 V | extracted core | `.ci/run` (link) |
| Symbol errors after in-circuit trim | 0 | 0 of 12 | every corner, 1.62 and 1.98 V, and tt at 1.8 V | extracted core | `.ci/run` (link) |
| Average power, random BPSK | at most 1600 uW | 642.5 uW | tt, 1.8 V, 27 C | extracted core | `.ci/run` (link) |
| Steady carrier's power | printed | 788.8 uW | tt, 1.8 V, 27 C | extracted core | `.ci/run` (link) |
| Energy per bit (stretch) | at most 0.36 nJ | 0.257 nJ | tt, 1.8 V, 27 C | extracted core | `.ci/run` (link) |
| DRV duty cycle, untrimmed | 50 +/- 1.5 % | 50.50 % | ss_cold | extracted core | `.ci/run` (driver) |
| DRV duty cycle, 10 mismatch samples | 50 +/- 1.5 % | 50.25 % | tt | extracted core | `.ci/run` (driver) |
| Shortest DRV pulse at reversals | at least 24 ns (own row) | 24.73 ns | ss_cold | extracted core | `.ci/run` (driver) |
| Bias start-up to 5 % | at most 1000 ns | 342 ns | ss_cold | extracted comparator | `.ci/run` (bias) |
| Residual tank phase, code chosen by the FSM on the model | at most 12 deg | 7.14 deg | ss_cold, L1 1.1 uH | model, then extracted core | `.ci/run` (trim) |
| Output stage on-resistance (own row) | at most 50 Ohm | 44.9 Ohm | ss_cold | extracted | `.ci/run` (output_stage) |
| Comparator offset, 10 mismatch samples (own row) | at most 10 mV | 4.65 mV | tt | extracted | `.ci/run` (zc_comparator) |
| Smallest bank step, 10 mismatch samples (own row) | at least 0.4 pF | 0.639 pF | tt | extracted | `.ci/run` (cap_bank) |
| Model against transistors on power | within 10 % | 5.06 % | ff_cold | model and extracted core | `.ci/run` (model) |
| Failures of the self-checking FSM bench | 0 | 0 of 59 checks | tt block values | RTL on the model | `.ci/run` (fsm) |
| Unknown FSM outputs after reset | 0 | 0 in 54 cases | every mode | RTL in Icarus | `.ci/run` (fsm_reset) |
| FSM route and DRC violations | 0 | 0 | sky130_fd_sc_hd | routed FSM | `.ci/run` (fsm_flow) |
| FSM setup and hold slack, 5 % derate | at least 0 ns | 3.244 ns and 0.156 ns | slow and fast | routed FSM | `.ci/run` (fsm_flow) |

At tt the coil carries 15.00 mA pp for 642.5 uW with random BPSK, about
23 uA pp per uW, and the model's record of 1000 PRBS symbols at the same
corner gives 668.6 uW and 0.267 nJ a bit (`make plots`, datasheet section
7). The in-circuit trim of the link bench lands at codes 14 to 17 at
1.0 uH, and at 22 to 27 and 7 to 9 at the coil range ends (section 2). The
FSM searching on the model chooses 8 to 26 over the three coils and four
corners (tt: 24, 15 and 8 for 0.9, 1.0 and 1.1 uH). TX_EN must stay low
until 5 ms after VDD is stable, so that VMID has settled before the tank
swings.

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
design notes (section 10.7) gave 700.7 uW at tt with random data (0.280 nJ a bit, about 22 uA pp per uW)
and 0.209 V beyond the rail at 1.1 uH, 1.98 V and ff_cold, a miss of the
0.2 V limit.

## 2. Coil range ends

The specification's rows are held at 1.0 uH in CI. The make targets
`link-l1-low` (0.9 uH at 1.62 V) and `link-l1-high` (1.1 uH at 1.98 V) run
the link bench at every corner with the output core extracted. Their
recorded run (their own signoff sim command, in the batch of design notes
section 10.7), on the design of section 1, gave the table below. The tank
swing grows with L1 at a fixed coil current, so the 1.1 uH end at 1.98 V
is the hardest case for the 0.2 V limit (design notes, sections 3.5 and
10.6).

| Case | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Coil current, 0.9 uH, 1.62 V | 13.47 mA | 13.37 mA | 13.57 mA | 13.63 mA | at least 13 mA |
| Trim code, 0.9 uH | 25 | 22 | 27 | 26 | 3 to 28 |
| Tank beyond rail, 1.1 uH, 1.98 V | 0.169 V | 0.159 V | 0.169 V | 0.178 V | at most 0.2 V |
| Trim code, 1.1 uH | 8 | 7 | 9 | 9 | 3 to 28 |
| Tank clamp conduction, worst cycle, 1.1 uH | 0.8 nA | 1.4 nA | 1.7 nA | 0.8 nA | at most 1 uA |

Every other row of the link bench is met at both ends. With C_D at the high
end of its 0.05 pF grade (5.8 pF) the tank goes 0.190 V beyond the rail at
ff_cold and 0.177 V at ss_cold, and with it at the low end (5.7 pF) the
coil current at ss_hot, 1.62 V and 1.0 uH is 13.26 mA, both from single
link runs recorded in the design notes (section 10.6).

## 3. Corner crossings

`make crossings` runs each block's shortest bench (driver, bias and trim)
once at the process crossings, with the board's passives against the
transistors and with CLK40 at its duty ends, from `sweeps/crossings.toml`.
The link bench runs where the board's parts set its amplitude rows. The
output core is extracted, and the trim bench's FSM chooses its code on the
model as in the sign-off. Every case met its limit in the recorded run of
the target's commands (in the batch of design notes section 10.7) on the
design of section 1, given below.

| Case | DRV duty | Shortest pulse | Bias start-up | Residual phase / code at 0.9, 1.0, 1.1 uH |
|---|---|---|---|---|
| sf, 85 C, 1.62 V | 50.34 % | 24.80 ns | 211 ns | 1.2/24, 4.3/16, 4.7/9 deg |
| sf, -20 C, 1.98 V | 50.28 % | 24.82 ns | 29 ns | 1.1/24, 1.9/15, 1.6/8 deg |
| fs, 85 C, 1.62 V | 50.12 % | 24.90 ns | 169 ns | 3.9/23, 6.5/14, 7.6/7 deg |
| fs, -20 C, 1.98 V | 50.12 % | 24.90 ns | 34 ns | 4.0/23, 6.6/14, 7.8/7 deg |
| ff, 85 C, 1.62 V | 50.29 % | 24.83 ns | 32 ns | 1.2/24, 1.7/15, 1.3/8 deg |
| ss, 85 C, 1.62 V, resistors and capacitors low | 50.23 % | 24.87 ns | 352 ns | 4.2/26, 1.4/17, 1.6/9 deg |
| ss_hot, board parts low | 50.27 % | 24.83 ns | 108 ns | 0.4/22, 3.8/15, 6.3/9 deg |
| ff_cold, board parts high | 50.16 % | 24.90 ns | 22 ns | 3.9/25, 6.3/15, 7.5/7 deg |
| tt, CLK40 at 49 % duty | 50.20 % | 24.87 ns | 31 ns | 4.1/23, 1.6/15, 8.0/7 deg |
| tt, CLK40 at 51 % duty | 50.21 % | 24.88 ns | 31 ns | 1.3/24, 1.6/15, 1.1/8 deg |

The board's parts low are C_D at 5.70 pF and the tank and trap capacitors
at -2 %, and high are C_D at 5.80 pF and the others at +2 %. With them low
at ss_hot and 1.62 V the coil current is 13.24 mA (at least 13 mA), and
with them high at ff_cold and 1.98 V the tank goes 0.085 V beyond the rail
(at most 0.2 V). The limits are the specification's: duty 50 +/- 1.5 %, no
DRV pulse under 24 ns, bias start-up within 1000 ns, residual phase at most
12 deg.

## 4. Layout

Each block of the output core is drawn by one Magic script in `layout/`
from the kit's device generators (`make layout`), and has a configuration
of its own in `signoff/` with drc, lvs, pex and one row on a short bench.
All three passed with zero DRC errors in KLayout and Magic and an LVS match
in the run of section 6. The macro's benches simulate Magic's extraction
with each group of parallel fingers merged into one device (`make
extract`).

| Block | Area | Wiring capacitance | Matching |
|---|---|---|---|
| output_stage | 204 um2 | 60 fF | fingers side by side in tap rings, DRV on a metal 2 sheet |
| zc_comparator | 1246 um2 | 110 fF | pair and mirror interdigitated with end dummies, guard ring round the pair |
| cap_bank | 62578 um2 | 2674 fF | 8 x 8 array, units of each bit about the centre, a ring of dummies |

The pictures are `doc/layout_output_stage.png`, `doc/layout_zc_comparator.png`
and `doc/layout_cap_bank.png`, made from the built GDS by `make layout-png`.

## 5. Sign-off time

The whole `.ci/run` of section 6 took 1520 s of wall time on 8 cores and
6575 s of CPU. The macro's configuration took 765 s for its rows and 592 s
for its three planted faults. The table gives each bench's runs, each run's
span from its first file to its last on 8 busy cores (one ngspice or Icarus
thread a run, so the span bounds its CPU), and its time-out.

| Bench | Runs | Each | In all | Time-out |
|---|---|---|---|---|
| link | 9 | 386 to 662 s | 4012 s | 30 min |
| model | 4 | 192 to 270 s | 879 s | 30 min |
| trim | 12 | 70 to 122 s | 1085 s | 30 min |
| driver | 14 | 20 to 28 s | 315 s | 10 min |
| fsm_flow | 1 | 145 s | 145 s | 15 min |
| fsm | 1 | 15 s | 15 s | 5 min |
| bias | 4 | 5 to 6 s | 22 s | 10 min |
| fsm_reset | 1 | 1 s | 1 s | 5 min |

A link run took 250 to 465 s of CPU in the batches of design notes section
10, measured with the shell's time. The longest span stays within half of
the link's time-out. The model bench is longer than before because its
pattern holds 12 symbols instead of 10.

## 6. Continuous integration

`.ci/run` installs what it uses, checks for the machine's tools (ngspice,
Icarus, Verilator, Magic, OpenROAD, Yosys, `$PDK_ROOT` and `$FLOW_HOME`),
builds the co-simulation models, the layout and the merged extraction, runs
the tests, then `signoff run` on each configuration in `signoff/`, and
prints the pending list. Its recorded run, on a clean clone with an empty
HOME, passed 214 tests and ended SIGNOFF PASS for every configuration, the
macro's: "SIGNOFF PASS dock_coil: 3 passed; not applicable: logic,
liberty, arcs, reference, rebuilt, goals", with 19 of 19 rows and its three
planted faults caught, and output_stage's layout fault caught in its own
configuration. The pending list is empty. The same figures, to the last
digit, came from an earlier whole run on the same circuits that shared the
machine with other runs (1657 s of wall time).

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

Pass the tests of the measurement code:

    make test

`make model-records` runs the model's long records (L1 in 11 steps with the
trim at each, all 32 codes, 1000 PRBS symbols, the supply sweep) with the
block values of `CORNER`, and `make plots` makes the datasheet's plots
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
cases beyond CI (the ends of the coil range at every corner and the
divide-by-2 flop's other start phase), and `make crossings` runs the corner
crossings. `.ci/run` builds, tests and runs `signoff run` on each
configuration in `signoff/`. What is not met or not built yet is listed in
`signoff/pending`.

## 8. Files

The files are grouped as follows.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the analog top `coil_driver`, the trim logic's co-simulation wrapper, and the board |
| `layout/` | one Magic script for each block of the output core |
| `rtl/` | the trim FSM in SystemVerilog |
| `model/` | the real-number model of driver and tank, its runner, and the typical block values that the FSM bench reads (generated by `make model/params_tt.par`) |
| `flow/` | the FSM's OpenROAD flow settings, constraints and timing scripts |
| `benches/` | ngspice testbenches, the tester sequence in SystemVerilog |
| `dockcoil/` | measurement code that turns waveforms into figures, the block simulations that set the model, the model, trim and logic benches, the model's records, the finger merge of the extraction, and the plots |
| `tests/` | tests of the measurement code, with their inputs and the planted faults in `tests/cases/` |
| `signoff/` | the sign-off configurations (the macro and each drawn block), the locked limits and the pending list |
| `sweeps/` | the configuration of the corner crossings |
| `doc/` | datasheet, design review, design notes, plots and layout pictures |
