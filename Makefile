# ============================================================================
# Makefile    dock-coil build, tests and benches
# ============================================================================

CONFIG  := signoff/dock_coil.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all test link driver bias trim signoff clean

all: rtl

include mk/rtl.mk

test:
	$(PYTHON) -m pytest -q tests

link driver bias trim: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

clean: rtl-clean
	rm -rf build

# ----------------------------------------------------------------------------
# Runs beyond CI, recorded in the datasheet
# ----------------------------------------------------------------------------
# The coil range ends at the supply end that is hardest for each, and the
# divide-by-2 flop in its other start phase.

.PHONY: sweeps link-l1-low link-l1-high link-late trim-l1-low

sweeps: link-l1-low link-l1-high link-late trim-l1-low

link-l1-low: rtl
	signoff sim $(CONFIG) link --corner tt --at l1=0.9u --at vdd=1.62 --out build/sweeps/link_l1_low

link-l1-high: rtl
	signoff sim $(CONFIG) link --corner tt --at l1=1.1u --at vdd=1.98 --out build/sweeps/link_l1_high

link-late: rtl
	signoff sim $(CONFIG) link_late --corner tt --out build/sweeps/link_late

trim-l1-low: rtl
	signoff sim $(CONFIG) trim --corner tt --at l1=0.9u --out build/sweeps/trim_l1_low
