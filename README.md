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

Every figure below comes from a transient run of the transistor schematic
in ngspice, with the board, package and pads of `spice/board.spice`. No
layout is drawn yet, so no figure is extracted, and no model exists yet.
The runs are `signoff sim signoff/dock_coil.toml BENCH --corner tt` and the
make targets named in the last column. The corner figures are in the
report of the last `signoff run` (`build/signoff/dock_coil/report.json`).

| Figure | Limit | Result | Condition | From | Run |
|---|---|---|---|---|---|
| Coil current at the fundamental | at least 13 mA pp at 1.62 V | 13.66 mA pp | tt, 1.62 V, L1 1.0 uH | schematic | `make link` |
| Tank beyond either rail | at most 0.2 V at 1.98 V | 0.161 V | tt, 1.98 V | schematic | `make link` |
| Third harmonic of coil current | at most -30 dBc | -56.9 dBc | tt, 1.62 V | schematic | `make link` |
| Envelope back to 80 % after a reversal | at most 350 ns | 307 ns | tt, 1.62 and 1.98 V | schematic | `make link` |
| Symbol errors after in-circuit trim | 0 | 0 of 12 | tt, 1.62, 1.8 and 1.98 V | schematic | `make link` |
| Average power, random BPSK | at most 1600 uW | 637 uW | tt, 1.8 V, 27 C | schematic | `make link` |
| Energy per bit (stretch) | at most 0.36 nJ | 0.255 nJ | tt, 1.8 V, 27 C | schematic | `make link` |
| DRV duty cycle, untrimmed | 50 +/- 1.5 % | 50.06 % | tt; mismatch 50.04 to 50.10 % in 10 samples | schematic | `make driver` |
| Shortest DRV pulse at reversals | at least 24 ns | 24.96 ns | tt | schematic | `make driver` |
| Bias start-up to 5 % | at most 1000 ns | 25.9 ns | tt | schematic | `make bias` |
| Residual tank phase after trim | at most 12 deg | 0.3, 1.5 deg | tt, L1 0.9 and 1.0 uH | schematic | `make trim` |
| Model against transistors on power | within 10 % | not built | | | |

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
