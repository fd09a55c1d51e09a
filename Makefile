# kitad build and test
PYTHON ?= python3
PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ddcc_amp ddcc_int ddcc_int1 comparator dac bias por clock_shifter

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all schematics schematic-plots netlists layout extracted sim pytest test rules crossings model decimator flow clean
all: netlists

schematics: $(CELLS:%=xschem/%.sch)
netlists: $(CELLS:%=build/%.spice) build/int1.spice

xschem/%.sch: xschem/%.py xschem/schematic.py
	$(PYTHON) $<

# each leaf schematic as xschem draws it, for the datasheet
schematic-plots: $(CELLS:%=doc/schematics/%.png)
doc/schematics/%.png: xschem/%.sch doc/schematics/render.py
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) doc/schematics/render.py $*

# xschem comments out the top .subckt lines; restore them so the netlist is a cell
build/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $(CURDIR)/$<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.spice > $@
	grep -q '^\.subckt $* ' $@

# int1's schematic for its layout: the DDCC cell and the hand-written level that draws round it
build/int1.spice: build/ddcc_int1.spice spice/int1.sp
	{ echo "* int1, joined by make from build/ddcc_int1.spice and spice/int1.sp"; \
	  cat build/ddcc_int1.spice spice/int1.sp; } > $@

# int1's layout, drawn by Magic from its script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/int1.gds
build/layout/int1.gds: layout/int1.tcl layout/passives.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout/magic.log 2>&1 \
	  || { tail -n 20 build/layout/magic.log; exit 1; }
	test -s $@ || { grep -i error build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

# Magic's extraction of int1 through signoff, its MOS fingers joined for the channel's run time
extracted: build/layout/int1_extracted.spice
# The configuration's own extracted netlist is this file, so it is taken away for the run.
build/layout/int1_extracted.spice: build/layout/int1.gds build/int1.spice
	signoff extract signoff/int1.toml int1 -D int1_extracted= --to build/layout/magic
	$(PYTHON) layout/merge_fingers.py build/layout/magic/int1.spice $@

# main job: the channel at typical at -20, 0 and +20 mV
sim: netlists extracted
	signoff sim signoff/kitad.toml channel --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# signoff exits non-zero on SIGNOFF FAIL and ERROR; OPEN lists what stands in signoff/pending
test: netlists layout rules extracted pytest
	@echo "open items (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# our own LU.b and wide-metal spacing checks on the drawn integrator
rules: layout
	$(PYTHON) layout/rules.py build/layout/int1.gds

# each block's shortest bench at the corner crossings, once, outside CI
CROSSING_BENCHES := ia_step integrators dac_edge startup recovery noise
CROSSING_CORNERS := ss_cold_high,ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_fast_passives,ff_hot_slow_passives
crossings: netlists extracted
	@status=0; signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 -j 6 --out build/crossings || status=$$?; \
	$(PYTHON) crossings/record.py build/crossings doc/crossings.md && exit $$status

# quantisation-only SNDR of the nominal model, 204,800 cycles (about three minutes)
model:
	@mkdir -p build/model
	$(PYTHON) -m kitad.model --params model/ideal.json --tone 0.0125 200 --cycles 204800 --out build/model/ideal
	$(PYTHON) -m kitad.sndr build/model/ideal/bits.txt

# sinc3 decimator against its Python reference on the model's bitstream, and its reset test
decimator:
	$(PYTHON) -m kitad.decimator_bench build/decimator

# the decimator through the kit's stock OpenROAD flow, timed at the slow and fast corners
flow:
	sh flow/run.sh

clean:
	rm -rf build
