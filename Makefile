# ------------------------------------------------------------------------------
# Makefile   builds every dehyst cell and view, runs sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CELLS   ?= dh_stbuf_1
CELL    ?= $(CELLS)
CONFIG  := signoff/dehyst.toml

GDS       := $(CELL:%=build/gds/%.gds)
LEF       := $(CELL:%=build/lef/%.lef)
EXTRACTED := $(CELL:%=build/extracted/%.spice)
SOURCES   := $(wildcard dehyst/layout/*.py)

.PHONY: all gds lef extract views test check clean
.DELETE_ON_ERROR:

all: gds lef extract

gds: $(GDS)
lef: $(LEF)
extract: $(EXTRACTED)

build/gds/%.gds: dehyst/cells/%.py $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m dehyst.layout.generator $* $@

build/lef/%.lef: build/gds/%.gds dehyst/views/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m dehyst.views.lef $* $< $@

build/extracted/%.spice: build/gds/%.gds cdl/%.cdl $(CONFIG)
	signoff extract $(CONFIG) $*

# copy rebuilt views over the committed ones
views: lef
	cp $(LEF) lef/

test:
	$(PYTHON) -m pytest -q tests

# each stage prints its wall time
STAGE = /usr/bin/time -f "stage $(1): %e s"

check:
	$(call STAGE,unit tests) $(MAKE) test
	$(call STAGE,build) $(MAKE) all
	$(call STAGE,signoff run) signoff run $(CONFIG)

clean:
	rm -rf build
