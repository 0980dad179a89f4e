# ============================================================================
# Makefile    dock-coil build, tests and benches
# ============================================================================

CONFIG  := signoff/dock_coil.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all test link driver bias trim model qpsk driver_qpsk driver_modes signoff clean

all: rtl extract

include mk/rtl.mk
include mk/layout.mk

test:
	$(PYTHON) -m pytest -q tests

link driver bias trim model qpsk driver_qpsk driver_modes: rtl extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: rtl extract
	signoff run $(CONFIG)

clean: rtl-clean layout-clean
	rm -rf build

# ----------------------------------------------------------------------------
# Runs beyond CI, recorded in the datasheet
# ----------------------------------------------------------------------------
# The coil range ends at the supply end that is hardest for each, at every
# corner, and the divide-by-2 flop in its other start phase.

.PHONY: sweeps link-l1-low link-l1-high link-late trim-l1-low link-l1-sweep link-cd-ends \
        sampler-steps crossings

sweeps: link-l1-low link-l1-high link-late trim-l1-low link-l1-sweep link-cd-ends sampler-steps

link-l1-low: rtl
	signoff sim $(CONFIG) link --corner tt,ss_hot,ss_cold,ff_cold --at l1=0.9u --at vdd=1.62 --out build/sweeps/link_l1_low

link-l1-high: rtl
	signoff sim $(CONFIG) link --corner tt,ss_hot,ss_cold,ff_cold --at l1=1.1u --at vdd=1.98 --out build/sweeps/link_l1_high

link-late: rtl
	signoff sim $(CONFIG) link_late --corner tt --out build/sweeps/link_late

trim-l1-low: rtl
	signoff sim $(CONFIG) trim --corner tt --at l1=0.9u --out build/sweeps/trim_l1_low

# The link across the coil range at every corner and both supply ends,
# beside the model's code for each case, gathered in one table. A miss is
# kept in the table, and the target still makes it.
L1_SWEEP     := 0.90u,0.95u,1.00u,1.05u,1.10u
L1_SWEEP_OUT := build/sweeps/link_l1

link-l1-sweep: rtl extract
	signoff sim $(CONFIG) link --corner tt,ss_hot,ss_cold,ff_cold --at l1=$(L1_SWEEP) \
	    --at vdd=1.62,1.98 --out $(L1_SWEEP_OUT)/link; \
	signoff sim $(CONFIG) trim --corner tt,ss_hot,ss_cold,ff_cold --at l1=$(L1_SWEEP) \
	    --at vdd=1.62,1.98 --out $(L1_SWEEP_OUT)/trim; \
	$(PYTHON) -m dockcoil.sweep_table $(L1_SWEEP_OUT) $(L1_SWEEP_OUT)/table.csv

# C_D at the ends of its tolerance with the other board parts at the
# crossings' ends: the top at the 1.1 uH end, the bottom at 1.0 uH and
# ss_hot, where the coil current is least.
CD_HIGH := --at cd=5.75p --at c_tank=39.78p --at c3=15.3p --at c5=5.498p --at c7=2.805p --at c9=1.6932p
CD_LOW  := --at cd=5.65p --at c_tank=38.22p --at c3=14.7p --at c5=5.282p --at c7=2.695p --at c9=1.6268p

link-cd-ends: rtl extract
	signoff sim $(CONFIG) link --corner ff_cold,ss_cold --at l1=1.1u --at vdd=1.98 $(CD_HIGH) \
	    --out build/sweeps/cd_high; \
	signoff sim $(CONFIG) link --corner ss_hot --at l1=1.0u --at vdd=1.62 $(CD_LOW) \
	    --out build/sweeps/cd_low

# The sampler's sweep at the macro benches' own step cap and tolerance
sampler-steps: rtl extract
	signoff sim $(CONFIG) quad_sampler --corner tt,ss_hot,ss_cold,ff_cold --at step_cap=0.2n,0.4n \
	    --at reltol=1e-3 --out build/sweeps/sampler_steps

# ----------------------------------------------------------------------------
# Corner crossings, recorded in the README
# ----------------------------------------------------------------------------
# Each block's shortest bench at the process crossings, with the passives
# against the transistors and with CLK40 at its duty ends.

CROSSINGS := sweeps/crossings.toml

crossings: rtl extract
	for bench in driver bias trim link; do \
	    signoff sim $(CROSSINGS) $$bench --out build/crossings/$$bench || exit 1; \
	done

# ----------------------------------------------------------------------------
# Trim logic
# ----------------------------------------------------------------------------
# The reset test in Icarus and the FSM through the OpenROAD flow.

.PHONY: fsm-reset fsm-flow

fsm-reset:
	signoff sim $(CONFIG) fsm_reset --corner tt --out build/logic/fsm_reset

fsm-flow:
	signoff sim $(CONFIG) fsm_flow --corner tt --out build/logic/fsm_flow

# ----------------------------------------------------------------------------
# Model records and datasheet plots
# ----------------------------------------------------------------------------
# The block values of one corner, the long records run on the model with
# them, and the datasheet's plots from the model and trim benches at tt.

MODEL_OUT := build/model/$(CORNER)

.PHONY: model-params model-records model-qpsk-record plots

model-params: rtl extract
	signoff sim $(CONFIG) model_params --corner $(CORNER) --out $(MODEL_OUT)/params
	cp $(MODEL_OUT)/params/spec/model_params/$(CORNER)/model.par $(MODEL_OUT)/model.par

# The FSM bench reads the typical corner's block values from model/.
model/params_tt.par: CORNER = tt
model/params_tt.par: model-params
	{ echo "# generated by make model/params_tt.par from the block simulations at tt, do not edit"; \
	  grep -v '^#' build/model/tt/model.par; } > $@

model-records: model-params
	$(PYTHON) -m dockcoil.model_records all $(MODEL_OUT)/model.par $(MODEL_OUT)/records

# QPSK record beside the BPSK one, at the same code
model-qpsk-record: model-params
	$(PYTHON) -m dockcoil.model_records qpsk $(MODEL_OUT)/model.par $(MODEL_OUT)/records

# matplotlib is not on the machine image, so the target installs it.
plots: rtl extract
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff sim $(CONFIG) model --corner tt --out build/plots/model
	signoff sim $(CONFIG) trim --corner tt --at l1=1.0u --out build/plots/trim
	signoff sim $(CONFIG) qpsk --corner tt --at vdd=1.8 --out build/plots/qpsk
	$(PYTHON) -m dockcoil.model_records all build/plots/model/spec/model/tt/model.par build/plots/records
	$(PYTHON) -m dockcoil.plots build/plots doc
