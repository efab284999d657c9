# ============================================================================
# Makefile  build, run and test the CIM column read-out
# ============================================================================

CELLS     := cim_cell cim_half_cell cim_mirror cim_mirror_reference cim_fold cim_latch cim_bias cim_timing
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
XSCHEM    := xschem --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x
CONFIG    := signoff/cim_readout.toml
VENV      := build/venv
PYTHON    := $(VENV)/bin/python

.PHONY: all venv netlists stimulus check-generated run signoff test headroom crossings plots clean clean-netlists

all: venv netlists

# ----------------------------------------------------------------------------
# Python packages of the measurements, tests and plots
# ----------------------------------------------------------------------------

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Generated bench stimuli, committed beside their generator
# ----------------------------------------------------------------------------

stimulus: venv
	$(PYTHON) scripts/stimulus.py benches/stimulus

check-generated: venv
	@rm -rf build/stimulus
	$(PYTHON) scripts/stimulus.py build/stimulus
	diff -r build/stimulus benches/stimulus

# ----------------------------------------------------------------------------
# Main job: the whole column at the typical corner
# ----------------------------------------------------------------------------

run: venv netlists layout-gds
	rm -rf build/run
	signoff sim $(CONFIG) function --corner tt_1v80_27c --out build/run
	$(PYTHON) scripts/measure.py errors --list --vdd 1.8 \
	  build/run/spec/function/tt_1v80_27c/function.txt benches/stimulus/function.csv

signoff: netlists layout-gds
	signoff run $(CONFIG)

# ----------------------------------------------------------------------------
# Tests and design runs
# ----------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

headroom: netlists layout-gds
	signoff sim $(CONFIG) headroom --corner sf_1v62_0c --out build/headroom_sf
	signoff sim $(CONFIG) headroom --corner fs_1v62_0c --out build/headroom_fs

# each block's shortest bench beyond the sign-off corners, outside CI
CROSS_BENCHES := control stability headroom decision
CROSS_CORNERS := ss_1v62_0c ff_1v62_85c ss_lowrc_1v62_85c ff_highrc_1v98_85c

# the mirror at both ends of the supply range, at every process and both
# pairings of the passives; each run holds four ngspice jobs of 1.7 GB
MIRROR_CORNERS  := tt_1v80_27c ss_1v62_85c ff_1v98_85c sf_1v62_0c fs_1v62_0c ss_lowrc_1v62_85c ff_highrc_1v98_85c
MIRROR_SUPPLIES := 1.62,1.98

crossings: netlists layout-gds
	rm -rf build/crossings
	@mkdir -p build/crossings
	for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do echo $$bench $$corner; done; done \
	  | xargs -P 4 -L 1 sh -c 'signoff sim crossings/crossings.toml $$0 --corner $$1 \
	      --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1 \
	      || echo "run failed: $$0 at $$1" >> build/crossings/failed.txt'
	for corner in $(MIRROR_CORNERS); do echo $$corner; done \
	  | xargs -P 2 -L 1 sh -c 'signoff sim crossings/crossings.toml mirror_ac --corner $$0 \
	      --at vdd=$(MIRROR_SUPPLIES) --out build/crossings/mirror_ac_$$0 > build/crossings/mirror_ac_$$0.log 2>&1 \
	      || echo "run failed: mirror_ac at $$0" >> build/crossings/failed.txt'
	grep -h '^row \|^[a-z_0-9]* [a-z_0-9]*: ' build/crossings/*.log | sort > build/crossings/summary.txt
	cat build/crossings/summary.txt
	@if [ -s build/crossings/failed.txt ]; then cat build/crossings/failed.txt; exit 1; fi

# datasheet curves from the typical runs of mirror_ac and decision
plots: venv netlists layout-gds
	signoff sim $(CONFIG) mirror_ac --corner tt_1v80_27c --out build/plots/mirror_ac
	signoff sim $(CONFIG) decision --corner tt_1v80_27c --out build/plots/decision
	$(PYTHON) scripts/plots.py

clean-netlists:
	rm -rf build/xschem

clean:
	rm -rf build

include layout/layout.mk
