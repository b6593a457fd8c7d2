# ------------------------------------------------------------------------------
# Makefile   builds every dehyst cell and view, runs sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CELLS   ?= dh_stbuf_1 dh_stdly2_1 dh_pdly2_1 dh_stnand2_1
CELL    ?= $(CELLS)
CORNERS ?= tt ss ff
JOBS    ?= $(shell nproc)
CONFIG  := signoff/dehyst.toml

# kit cells that the injection bench loads and compares with
KIT_CELLS := sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_nand2_1 \
             sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

TYPICAL := dehyst_typ_1p20V_25C
SLOW    := dehyst_slow_1p08V_125C
FAST    := dehyst_fast_1p32V_m40C

GDS       := $(CELL:%=build/gds/%.gds)
LEF       := $(CELL:%=build/lef/%.lef)
EXTRACTED := $(CELL:%=build/extracted/%.spice)
KITS      := $(KIT_CELLS:%=build/extracted/%.spice)
LIBERTY   := build/lib/$(TYPICAL).lib build/lib/$(SLOW).lib build/lib/$(FAST).lib
VERILOG   := $(CELLS:%=build/verilog/%.v)
LAYOUT    := $(wildcard dehyst/layout/*.py)
SIM       := $(wildcard dehyst/sim/*.py)

.PHONY: all gds lef extract kits char lib verilog views crosscheck injcheck test cases block check clean
.DELETE_ON_ERROR:

all: gds lef extract kits lib verilog

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)
kits: $(KITS)
char: build/char/done
lib: $(LIBERTY)
verilog: $(VERILOG)

build/gds/%.gds: dehyst/cells/%.py $(LAYOUT)
	@mkdir -p $(@D)
	$(PYTHON) -m dehyst.layout.generator $* $@

build/lef/%.lef: build/gds/%.gds dehyst/views/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m dehyst.views.lef $* $< $@

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

build/extracted/sg13g2_%.spice: $(CONFIG)
	signoff extract $(CONFIG) sg13g2_$*

# one pool of workers over every cell and corner
build/char/done: $(CELLS:%=build/extracted/%.spice) $(SIM)
	$(PYTHON) -m dehyst.sim.characterise --cells $(CELLS) --corners $(CORNERS) --jobs $(JOBS)
	@touch $@

build/lib/$(TYPICAL).lib: build/char/done dehyst/views/liberty.py
	@mkdir -p $(@D)
	$(PYTHON) -m dehyst.views.liberty --corner tt --cells $(CELLS) --out $@

build/lib/$(SLOW).lib: build/char/done dehyst/views/liberty.py
	@mkdir -p $(@D)
	$(PYTHON) -m dehyst.views.liberty --corner ss --cells $(CELLS) --out $@

build/lib/$(FAST).lib: build/char/done dehyst/views/liberty.py
	@mkdir -p $(@D)
	$(PYTHON) -m dehyst.views.liberty --corner ff --cells $(CELLS) --out $@

build/verilog/%.v: build/lib/$(TYPICAL).lib dehyst/views/verilog.py
	@mkdir -p $(@D)
	$(PYTHON) -m dehyst.views.verilog --lib $< --cell $* --out $@

# copy rebuilt views over the committed ones
views: lef lib verilog
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

crosscheck: build/extracted/dh_stbuf_1.spice
	$(PYTHON) -m dehyst.sim.crosscheck dh_stbuf_1 --corner tt

# one bisected charge against direct runs at 0.9 and 1.1 times it
injcheck: build/extracted/dh_stbuf_1.spice $(KITS)
	$(PYTHON) -m dehyst.sim.injection dh_stbuf_1 --corner tt --netlist $< --check n1 --state A=0

test:
	$(PYTHON) -m pytest -q tests

# DRC and LVS of the generator's technique cases
cases:
	$(PYTHON) -m tests.build_cases build/cases
	signoff run signoff/cases.toml --only drc,lvs,lef

# ==============================================================================
# holdfix block, placed and routed by OpenROAD-flow-scripts
# ==============================================================================

BLOCK_CONFIG  := block/holdfix/config.mk
BLOCK_HOME    := build/block/holdfix
BLOCK_RESULTS := $(BLOCK_HOME)/results/ihp-sg13g2/holdfix/base
BLOCK_FINAL   := $(addprefix $(BLOCK_RESULTS)/6_final.,odb gds v spef)

block: $(BLOCK_FINAL)

# ORFS does not track the flow hooks or the config, so every run starts afresh
$(BLOCK_FINAL) &: $(wildcard block/holdfix/*.*) $(CELLS:%=build/gds/%.gds) \
                 $(CELLS:%=lef/%.lef) $(wildcard lib/*.lib)
	rm -rf $(BLOCK_HOME)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(BLOCK_CONFIG)) \
	    WORK_HOME=$(abspath $(BLOCK_HOME)) NUM_CORES=$(JOBS)
	@for file in $(BLOCK_FINAL); do test -s $$file || { echo "missing $$file"; exit 1; }; done

# ==============================================================================
# hold study
# ==============================================================================

HOLD_FINAL  := $(BLOCK_RESULTS)/6_final.v $(BLOCK_RESULTS)/6_final.spef
HOLD_SDC    := block/holdfix/holdfix.sdc
HOLD        := build/holdfix
COMMIT      := $(shell git describe --always --dirty)
HOLD_RUN    ?= make holdstudy at commit $(COMMIT)
KIT_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

HOLD_LIBERTY_tt := $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib lib/$(TYPICAL).lib
HOLD_LIBERTY_ss := $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib lib/$(SLOW).lib
HOLD_LIBERTY_ff := $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib lib/$(FAST).lib

HOLD_NETLIST_cells := $(BLOCK_RESULTS)/6_final.v
HOLD_NETLIST_wires := $(HOLD)/wires/6_final.v
HOLD_SPEF_cells    := $(BLOCK_RESULTS)/6_final.spef
HOLD_SPEF_wires    := $(HOLD)/wires/6_final.spef

HOLD_REPORTS := $(foreach corner,tt ss ff,$(foreach case,cells wires,$(HOLD)/sta/hold_$(corner)_$(case).rpt))

.PHONY: holdstudy

holdstudy: $(HOLD)/holdfix.rst

$(HOLD)/holdfix.rst: $(HOLD_REPORTS) dehyst/doc/holdfix.py
	$(PYTHON) -m dehyst.doc.holdfix --reports $(HOLD)/sta --run "$(HOLD_RUN)" --bare --out $@

$(HOLD_NETLIST_wires) $(HOLD_SPEF_wires) &: $(HOLD_FINAL) dehyst/doc/bypass.py
	@mkdir -p $(@D)
	$(PYTHON) -m dehyst.doc.bypass $(HOLD_NETLIST_cells) --out $(HOLD_NETLIST_wires) \
	    --spef $(HOLD_SPEF_cells) --spef-out $(HOLD_SPEF_wires)

# one OpenSTA run a corner and case, the stem being corner_case
hold_corner = $(firstword $(subst _, ,$*))
hold_case   = $(lastword $(subst _, ,$*))

.SECONDEXPANSION:
$(HOLD)/sta/hold_%.rpt: block/holdfix/sta/hold.tcl $(HOLD_SDC) $$(HOLD_LIBERTY_$$(hold_corner)) \
                        $$(HOLD_NETLIST_$$(hold_case)) $$(HOLD_SPEF_$$(hold_case))
	@mkdir -p $(@D)
	HOLD_CORNER=$(hold_corner) HOLD_CASE=$(hold_case) HOLD_LIBERTY="$(HOLD_LIBERTY_$(hold_corner))" \
	HOLD_NETLIST=$(HOLD_NETLIST_$(hold_case)) HOLD_SPEF=$(HOLD_SPEF_$(hold_case)) \
	HOLD_TOP=holdfix HOLD_SDC=$(HOLD_SDC) HOLD_REPORT=$@ \
	    sta -no_init -no_splash -exit block/holdfix/sta/hold.tcl > $(@:.rpt=.log) 2>&1 \
	    || { cat $(@:.rpt=.log); exit 1; }

# each stage prints its wall time
STAGE = /usr/bin/time -f "stage $(1): %e s"

# the unit tests read the extracted netlist, so the build comes first
check:
	$(call STAGE,build) $(MAKE) all
	$(call STAGE,unit tests) $(MAKE) test
	$(call STAGE,generator cases) $(MAKE) cases
	$(call STAGE,hysteresis cross-check) $(MAKE) crosscheck
	$(call STAGE,injection cross-check) $(MAKE) injcheck
	$(call STAGE,holdfix block) $(MAKE) block
	$(call STAGE,hold study) $(MAKE) holdstudy HOLD_RUN="make check at commit $(COMMIT)"
	$(call STAGE,signoff run) signoff run $(CONFIG)

clean:
	rm -rf build
