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
 DATA ───┘                                                     pad    60 MHz    100 MHz   140 MHz   180 MHz   5.75 pF     ├── 39 pF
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
stay schematics with estimated wire loads. The datasheet (`doc/datasheet.rst`)
holds the same table with the margins, the model's long records and the
plots.

| Figure | Limit | Worst | Where | From | Run |
|---|---|---|---|---|---|
| Coil current at the fundamental | at least 13 mA pp at 1.62 V | 13.51 mA pp | ss_hot, 1.62 V | extracted core | `.ci/run` (link) |
| Tank beyond the chip's rails | at most 0.2 V at 1.98 V | 0.107 V | ff_cold, 1.98 V | extracted core | `.ci/run` (link) |
| Chip VDD and VSS bounce beside it | printed | 0.044 V and 0.037 V | ff_cold, 1.98 V | extracted core | `.ci/run` (link) |
| Tank pad clamp conduction, worst carrier cycle | at most 1 uA (own row) | 2.7 nA | ff_cold, 1.98 V | extracted core | `.ci/run` (link) |
| Third harmonic of coil current | at most -30 dBc | -57.2 dBc | ss_cold, 1.98 V | extracted core | `.ci/run` (link) |
| Envelope back to 80 % after a reversal | at most 350 ns | 308 ns | ss_hot, 1.98 V | extracted core | `.ci/run` (link) |
| Symbol errors after in-circuit trim | 0 | 0 of 12 | every corner, 1.62 and 1.98 V, and tt at 1.8 V | extracted core | `.ci/run` (link) |
| Average power, random BPSK | at most 1600 uW | 637 uW | tt, 1.8 V, 27 C | extracted core | `.ci/run` (link) |
| Energy per bit (stretch) | at most 0.36 nJ | 0.255 nJ | tt, 1.8 V, 27 C | extracted core | `.ci/run` (link) |
| DRV duty cycle, untrimmed | 50 +/- 1.5 % | 50.36 % | ss_cold | extracted core | `.ci/run` (driver) |
| DRV duty cycle, 10 mismatch samples | 50 +/- 1.5 % | 50.26 % | tt | extracted core | `.ci/run` (driver) |
| Shortest DRV pulse at reversals | at least 24 ns (own row) | 24.76 ns | ss_cold | extracted core | `.ci/run` (driver) |
| Bias start-up to 5 % | at most 1000 ns | 342 ns | ss_cold | extracted comparator | `.ci/run` (bias) |
| Residual tank phase, code chosen by the FSM on the model | at most 12 deg | 10.05 deg | ff_cold, L1 0.9 uH | model, then extracted core | `.ci/run` (trim) |
| Output stage on-resistance (own row) | at most 50 Ohm | 44.9 Ohm | ss_cold | extracted | `.ci/run` (output_stage) |
| Comparator offset, 10 mismatch samples (own row) | at most 10 mV | 4.65 mV | tt | extracted | `.ci/run` (zc_comparator) |
| Smallest bank step, 10 mismatch samples (own row) | at least 0.4 pF | 0.639 pF | tt | extracted | `.ci/run` (cap_bank) |
| Model against transistors on power | within 10 % | 4.96 % | ff_cold | model and extracted core | `.ci/run` (model) |
| Failures of the self-checking FSM bench | 0 | 0 of 59 checks | tt block values | RTL on the model | `.ci/run` (fsm) |
| Unknown FSM outputs after reset | 0 | 0 in 54 cases | every mode | RTL in Icarus | `.ci/run` (fsm_reset) |
| FSM route and DRC violations | 0 | 0 | sky130_fd_sc_hd | routed FSM | `.ci/run` (fsm_flow) |
| FSM setup and hold slack, 5 % derate | at least 0 ns | 3.244 ns and 0.156 ns | slow and fast | routed FSM | `.ci/run` (fsm_flow) |

The in-circuit trim of the link bench lands at codes 7 to 27 over the
three coils and four corners, at least four codes from either end. The FSM
searching on the model chooses 7 to 25 (tt: 23, 14 and 7 for 0.9, 1.0 and
1.1 uH), about one code below the model's best code, as the circuit's own
search does (design notes, section 9.3). The output core is extracted in every figure above, so no row
of the specification that asks for an extracted layout is judged on the
schematic. TX_EN must stay low until 5 ms after VDD is stable, so that VMID
has settled before the tank swings.

## 2. Coil range ends

The specification's rows are held at 1.0 uH in CI. The make targets
`link-l1-low` (0.9 uH at 1.62 V) and `link-l1-high` (1.1 uH at 1.98 V) run
the link bench at every corner with the output core extracted, and their
recorded run, on the design of section 1, gave the table below. The tank
swing grows with L1 at a fixed coil current (see the design notes, section
3.5), so the 1.1 uH end at 1.98 V misses the 0.2 V limit at the cold
corners. That case is listed in `signoff/pending`.

| Case | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Coil current, 0.9 uH, 1.62 V | 13.60 mA | 13.53 mA | 13.66 mA | 13.70 mA | at least 13 mA |
| Trim code, 0.9 uH | 23 | 21 | 27 | 26 | 3 to 28 |
| Tank beyond rail, 1.1 uH, 1.98 V | 0.185 V | 0.194 V | 0.208 V, missed | 0.223 V, missed | at most 0.2 V |
| Trim code, 1.1 uH | 7 | 7 | 8 | 8 | 3 to 28 |
| Tank clamp conduction, worst cycle, 1.1 uH | 1.6 nA | 1.6 nA | 4.0 nA | 5.2 nA | at most 1 uA |

Every other row of the link bench is met at both ends. The clamps of the
TANK pad stay off, because their junctions see at most 0.22 V of forward
bias, so the pad diodes do not conduct even where the 0.2 V limit is
missed.

## 3. Corner crossings

`make crossings` runs each block's shortest bench (driver, bias and trim)
once at the process crossings, with the board's passives against the
transistors and with CLK40 at its duty ends, from `sweeps/crossings.toml`.
The link bench runs where the board's parts set its amplitude rows. The
output core is extracted. Every case met its limit in the recorded run of
`make crossings` on the design of section 1, given below.

| Case | DRV duty | Shortest pulse | Bias start-up | Residual phase / code at 0.9, 1.0, 1.1 uH |
|---|---|---|---|---|
| sf, 85 C, 1.62 V | 50.29 % | 24.83 ns | 211 ns | 0.9/24, 2.5/15, 1.8/8 deg |
| sf, -20 C, 1.98 V | 50.24 % | 24.85 ns | 29 ns | 5.0/23, 2.6/15, 9.4/7 deg |
| fs, 85 C, 1.62 V | 50.14 % | 24.89 ns | 169 ns | 4.6/23, 1.9/15, 8.5/7 deg |
| fs, -20 C, 1.98 V | 50.13 % | 24.91 ns | 34 ns | 4.7/23, 2.1/15, 8.7/7 deg |
| ff, 85 C, 1.62 V | 50.31 % | 24.82 ns | 32 ns | 0.9/24, 2.4/15, 9.1/7 deg |
| ss, 85 C, 1.62 V, resistors and capacitors low | 50.18 % | 24.86 ns | 352 ns | 4.8/26, 6.8/16, 2.4/9 deg |
| ss_hot, board parts low (C_D, tank, traps -2 %) | 50.14 % | 24.85 ns | 108 ns | 0.4/22, 2.7/15, 1.5/8 deg |
| ff_cold, board parts high (+2 %) | 50.15 % | 24.90 ns | 22 ns | 4.1/25, 0.7/16, 7.8/7 deg |
| tt, CLK40 at 49 % duty | 50.17 % | 24.89 ns | 31 ns | 4.8/23, 2.3/15, 8.9/7 deg |
| tt, CLK40 at 51 % duty | 50.22 % | 24.87 ns | 31 ns | 1.0/24, 4.2/16, 1.5/8 deg |

With the board's parts at their low ends at ss_hot and 1.62 V the coil
current is 13.23 mA (at least 13 mA), and with them at their high ends at
ff_cold and 1.98 V the tank goes 0.133 V beyond the rail (at most 0.2 V).
The limits are the specification's: duty 50 +/- 1.5 %, no DRV pulse under
24 ns, bias start-up within 1000 ns, residual phase at most 12 deg.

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

The whole `.ci/run` of section 6 took 1303 s of wall time on 8 cores and
5913 s of CPU. The macro's configuration took 697 s for its rows and 484 s
for its three planted faults. The table gives each bench's runs, each run's
span from its first file to its last on 8 busy cores (one ngspice or Icarus
thread a run, so the span bounds its CPU), and its time-out.

| Bench | Runs | Each | In all | Time-out |
|---|---|---|---|---|
| link | 9 | 352 to 619 s | 3747 s | 30 min |
| model | 4 | 138 to 207 s | 659 s | 30 min |
| trim | 12 | 69 to 97 s | 961 s | 30 min |
| driver | 14 | 23 to 33 s | 362 s | 10 min |
| fsm_flow | 1 | 131 s | 131 s | 15 min |
| fsm | 1 | 11 s | 11 s | 5 min |
| bias | 4 | 4 to 6 s | 20 s | 10 min |
| fsm_reset | 1 | 1 s | 1 s | 5 min |

The trim bench now searches on the model and runs the transistors only at
the chosen code, so a run takes about 77 s of CPU against 106 to 214 s
when it searched on the transistors (design notes, section 9.5). The link
runs took longer than in the previous landing (259 to 377 s) because more
runs shared the cores; their simulated time and circuit are unchanged, and
the longest stays within half its time-out.

## 6. Continuous integration

`.ci/run` installs what it uses, checks for the machine's tools (ngspice,
Icarus, Verilator, Magic, OpenROAD, Yosys, `$PDK_ROOT` and `$FLOW_HOME`),
builds the co-simulation models, the layout and the merged extraction, runs
the tests, then `signoff run` on each configuration in `signoff/`, and
prints the pending list. Its recorded run, on a clean clone with an empty
HOME, passed 177 tests and ended SIGNOFF PASS for every configuration, the
macro's last: "SIGNOFF PASS dock_coil: 3 passed; not applicable: logic,
liberty, arcs, reference, rebuilt, goals", with 19 of 19 rows and its three
planted faults caught, and output_stage's layout fault caught in its own
configuration. The pending list holds one listed miss, the tank swing at
L1 1.1 uH and 1.98 V (section 2), which no CI row judges.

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
block values of `CORNER`, and `make plots` makes the datasheet's plots.
The model runs on its own with any board value on its command line, for
example (block values of the typical corner):

    make rtl
    python3 -c "from dockcoil import model; model.build('build/model/run')"
    vvp -n build/model/run/model_run.vvp +params=model/params_tt.par +mode=trim +l1=1.05e-6 +cd=6.3e-12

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
