export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := vco presc div8 pfd cp lbuf lpf
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl test loop loop-halfstep loop-halftol gating model-step opening crossings layout pex pictures plots clean flow

all: netlists rtl layout pex

netlists: $(NETLISTS)

# xschem comments out the top-level .subckt line, so it is restored here
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist/$* $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist/$* $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/netlist/$*/$*.spice > $@
	@rm -rf build/netlist/$*
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# lbuf and cp drawn from the kit's Magic device generators
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUT_GDS := build/layout/lbuf.gds build/layout/cp.gds

layout: $(LAYOUT_GDS)

# cp's 2 Mohm gate resistors are folded by the kit's KLayout PCell into 22 legs. LVS
# measures the outline, 22 l + 21 (2 w + ps), and the model takes 22 l + 21 (1.081 weff
# + ps), 10.6 um less; legs of 30.93 um put the two at 705.2 and 694.7 um, each within
# 0.8 % of the schematic's 700 um
# Magic exits 0 on a script error, so stale outputs go first and its log is read
$(LAYOUT_GDS) &: layout/core.tcl layout/common.tcl layout/lbuf.tcl layout/cp.tcl layout/marks.py layout/bent.py
	@mkdir -p build/layout/parts
	rm -f $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/bent.py build/layout/parts/rhigh_700.gds build/layout/parts/bent.tcl \
	    rhigh_700 rhigh 0.5 30.93 21
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl build/layout > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@! grep -n "Error" build/layout/magic.log || { rm -f $(LAYOUT_GDS); exit 1; }
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "magic wrote no $$gds"; exit 1; }; done
	$(PYTHON_EXE) layout/marks.py $(LAYOUT_GDS)

# the netlists that every bench simulates for the drawn cells: signoff's Magic extraction
# with each device's fingers merged, since one PSP instance a finger doubles the loop's
# CPU time and the kit recounts the junctions of fingers given as=0
DRAWN := cp lbuf
pex: $(DRAWN:%=build/pex/%.spice)

build/pex/%.spice: $(LAYOUT_GDS) build/netlist/%.spice tools/merge_fingers.py
	@mkdir -p build/pex
	signoff extract layout/extract.toml $*
	python3 tools/merge_fingers.py build/extracted/$*.spice $@

pictures: layout
	$(PYTHON_EXE) layout/picture.py build/layout doc

# the tests' packages go into a virtual environment of their own, since a
# distribution's python3 may refuse pip installs; the stamp is written only
# after pip succeeds, so a failed install is tried again
VENV_PYTHON := build/venv/bin/python3

build/venv/installed:
	python3 -m venv build/venv
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib
	touch $@

test: build/venv/installed all
	$(VENV_PYTHON) -m pytest -q tests

# the datasheet's plots from signoff's run folders (make plots SPEC=.../spec); the
# held VCTRL is one run of the hold deck at fast on the model bench's cells
SPEC ?= build/signoff/aucuba/spec
MODEL_RUNS ?= $(SPEC)/model/tt $(SPEC)/model/slow $(SPEC)/model/fast
LOOP_RUN ?= $(SPEC)/loop/tt
HOLD_RUN ?= $(SPEC)/model/fast

plots: build/venv/installed
	$(VENV_PYTHON) tools/plots.py $(MODEL_RUNS:%=--model %) --loop $(LOOP_RUN) --hold $(HOLD_RUN) \
	    --work build/plots doc

# one corner of the whole-loop bench, as signoff runs it
loop: all
	signoff sim signoff/aucuba.toml loop --corner tt

# the same at half the maximum step and at half the reltol, to show the numerical error
loop-halfstep: all
	signoff sim signoff/aucuba.toml loop_halfstep --corner tt --out build/signoff/halfstep

loop-halftol: all
	signoff sim signoff/aucuba.toml loop_halftol --corner tt --out build/signoff/halftol

# the model bench's VCO step and the next larger one, each against half of it, on band 7
model-step: all
	signoff sim signoff/aucuba.toml model_step --corner tt --out build/signoff/model_step

# the carrier shift when the prescaler is gated with VCTRL held, on each corner's
# own band; too long to run beside the loop in CI
gating: all
	signoff sim signoff/aucuba.toml gating -j 3 --corner tt,slow,fast --out build/signoff/gating

# the carrier through the opening order, locked at both ends and the middle of the
# lock range at every corner (doc/opening.md)
opening: netlists
	signoff sim signoff/aucuba.toml opening --corner tt,slow,fast --at vlock=0.7,0.8,0.9 \
	    -j 3 --out build/signoff/opening

# each block's shortest bench once at each crossing of the locked corners,
# on one core and without mismatch
CROSSINGS := slow,ss_cold_1v26,ff_hot_1v14,ss_cold_rc_bcs,ff_hot_rc_wcs

crossings: netlists
	signoff sim crossings/aucuba-crossings.toml startup presc pump lbuf hold \
	    -j 1 --samples 0 --corner $(CROSSINGS) --out build/signoff/crossings

# the kit's stock OpenROAD flow for aucuba_cal, run in place with its work
# folders under build/flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/aucuba_cal/base

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: rtl/aucuba_cal.sv $(wildcard flow/*)
	rm -rf $(FLOW_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) finish

clean:
	rm -rf build

-include rtl/rtl.mk
