# dock-coil

dock-coil is a hard macro on SKY130 for a capsule-endoscope camera chip. It
drives the uplink coil of a 20 MHz inductive link with BPSK at
2.5 Msymbol/s from one 1.62 to 1.98 V supply, across -20 to 85 C. A
square-wave CMOS driver feeds the coil tank through two parallel LC traps
tuned to the 3rd and 5th harmonics (class-F style) and a small series drive
capacitor C_D, so only the fundamental draws current and the drive acts as a
current source into the tank. A 5-bit MIM bank, set by an in-circuit
successive-approximation trim, tunes the tank to resonance in production.

```
 CLK40 ──┬─> phase_select ──PH──> predriver ──> output_stage ──DRV──> L3||C3 ──> L5||C5 ──> C_D ──TANK──┬── L1 + r_s ── VMID
 DATA ───┘                                                     pad    60 MHz     100 MHz                ├── 43 pF
 CLK40, PH ─> quad_sampler <── zc_comparator <── TANK, VMID                                             ├── cap_bank <── trim_fsm
              │ PD               ^ IBIAS                                                                 └── pad, ESD
              v                  │
           trim_fsm ──BIAS_EN──> bias_ref          mid_ref ──> VMID pad (10 nF off chip)
```

## 1. Results

Every figure below comes from transient runs of the transistor schematic in
ngspice, with the board, package and pads of `spice/board.spice`. No layout
is drawn yet, so no figure is extracted, and no model exists yet. The corner
figures are the worst over tt, ss_hot, ss_cold and ff_cold from one whole
`signoff run signoff/dock_coil.toml` (`make signoff`), which ended SIGNOFF
OPEN with every transistor row met on the schematic and the rows of the
parts not built yet on the pending list. The make targets of the last rows
are the runs beyond CI.

| Figure | Limit | Worst | Where | From | Run |
|---|---|---|---|---|---|
| Coil current at the fundamental | at least 13 mA pp at 1.62 V | 13.52 mA pp | ss_hot, 1.62 V | schematic | `make signoff` (link) |
| Tank beyond either rail | at most 0.2 V at 1.98 V | 0.196 V | ff_cold, 1.98 V | schematic | `make signoff` (link) |
| Third harmonic of coil current | at most -30 dBc | -56.7 dBc | ss_hot, 1.98 V | schematic | `make signoff` (link) |
| Envelope back to 80 % after a reversal | at most 350 ns | 308 ns | ff_cold, 1.98 V | schematic | `make signoff` (link) |
| Symbol errors after in-circuit trim | 0 | 0 of 12 | every corner, 1.62 and 1.98 V, and tt at 1.8 V | schematic | `make signoff` (link) |
| Average power, random BPSK | at most 1600 uW | 636 uW | tt, 1.8 V, 27 C | schematic | `make signoff` (link) |
| Energy per bit (stretch) | at most 0.36 nJ | 0.254 nJ | tt, 1.8 V, 27 C | schematic | `make signoff` (link) |
| DRV duty cycle, untrimmed | 50 +/- 1.5 % | 50.10 % | ss_hot | schematic | `make signoff` (driver) |
| DRV duty cycle, 10 mismatch samples | 50 +/- 1.5 % | 50.11 % | tt | schematic | `make signoff` (driver) |
| Shortest DRV pulse at reversals | at least 24 ns | 24.92 ns | ss_hot | schematic | `make signoff` (driver) |
| Bias start-up to 5 % | at most 1000 ns | 337 ns | ss_cold | schematic | `make signoff` (bias) |
| Residual tank phase after trim | at most 12 deg | 5.1 deg | ss_hot, L1 1.1 uH | schematic | `make signoff` (trim) |
| Model against transistors on power | within 10 % | not built | | | |
| Coil current, L1 0.9 uH | at least 13 mA pp at 1.62 V | 13.68 mA pp (code 20) | tt, 1.62 V | schematic | `make link-l1-low` |
| Tank beyond either rail, L1 1.1 uH | at most 0.2 V at 1.98 V | 0.281 V, missed | tt, 1.98 V | schematic | `make link-l1-high` |
| Link with the divide-by-2 flop in its other phase | 0 symbol errors | 0 (code 10) | tt, 1.8 V | schematic | `make link-late` |

The trim at tt lands at codes 20, 10 and 2 for L1 of 0.9, 1.0 and 1.1 uH.
The 1.1 uH coil at 1.98 V swings the tank beyond the 0.2 V limit, which
the specification's rows do not run (they are at 1.0 uH), and that case is
listed as pending. Note that TX_EN must stay low until 5 ms after VDD is
stable, so that VMID has settled before the tank swings.

## 2. Use

The project needs the tools of the `chip` machine image: ngspice 45 with
d_cosim, Icarus Verilog, Verilator, g++, Python 3 with numpy and pytest, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. The last line that `signoff run` prints is its verdict, and only
SIGNOFF PASS is signed off.

Set up and run the main job, the whole macro trimming itself and sending
BPSK at the typical corner:

    make rtl
    make link

Pass the tests of the measurement code:

    make test

`make signoff` runs every bench at every corner, and `make sweeps` runs the
cases beyond CI (the ends of the coil range and the divide-by-2 flop's other
start phase). `.ci/run` builds, tests and runs `signoff run` on each
configuration in `signoff/`. What is not met or not built yet is listed in
`signoff/pending`.

## 3. Files

The files are grouped as follows.

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the analog top `coil_driver`, the trim logic's co-simulation wrapper, and the board |
| `rtl/` | the trim FSM in SystemVerilog |
| `benches/` | ngspice testbenches, the tester sequence in SystemVerilog |
| `dockcoil/` | measurement code that turns waveforms into figures |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
