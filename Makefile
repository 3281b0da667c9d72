PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib
export TMPDIR := /tmp

CELLS := comparator offset_trim power_array clock_buffer

.PHONY: all netlists controller logic test startup clean

all: netlists controller

# LEAF NETLISTS
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@

# CONTROLLER
controller:

# MAIN JOB AND TESTS
startup: all
	signoff sim signoff/dldo.toml startup --corner tt

test: all
	python3 -m pytest -q tests

clean:
	rm -rf build
