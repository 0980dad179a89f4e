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
