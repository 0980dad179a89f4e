# ============================================================================
# Makefile    dock-coil build, tests and benches
# ============================================================================

CONFIG  := signoff/dock_coil.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all test link driver bias trim signoff clean

all: rtl extract

include mk/rtl.mk
include mk/layout.mk

test:
	$(PYTHON) -m pytest -q tests

link driver bias trim: rtl extract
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

.PHONY: sweeps link-l1-low link-l1-high link-late trim-l1-low crossings

sweeps: link-l1-low link-l1-high link-late trim-l1-low

link-l1-low: rtl
	signoff sim $(CONFIG) link --corner tt,ss_hot,ss_cold,ff_cold --at l1=0.9u --at vdd=1.62 --out build/sweeps/link_l1_low

link-l1-high: rtl
	signoff sim $(CONFIG) link --corner tt,ss_hot,ss_cold,ff_cold --at l1=1.1u --at vdd=1.98 --out build/sweeps/link_l1_high

link-late: rtl
	signoff sim $(CONFIG) link_late --corner tt --out build/sweeps/link_late

trim-l1-low: rtl
	signoff sim $(CONFIG) trim --corner tt --at l1=0.9u --out build/sweeps/trim_l1_low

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
