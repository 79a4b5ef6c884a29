# CELLS FROM THEIR DEFINITIONS
CELLS := $(shell PYTHONPATH=$(CURDIR) python3 -m jedom.definition all)
ifneq ($(.SHELLSTATUS),0)
$(error cells/*/ could not be read)
endif
CHARACTERISED := $(shell PYTHONPATH=$(CURDIR) python3 -m jedom.definition characterised)
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
PAIRS := STA_X_X_IN1_X2=sg13g2_inv_2 DOM_N_F_AN2_X1=sg13g2_and2_1 STA_X_X_DFR_X1=sg13g2_dfrbp_1 STA_X_X_BU1_X4=sg13g2_buf_4
NEIGHBOURS := $(foreach pair,$(PAIRS),$(word 2,$(subst =, ,$(pair))))

PYTHON := .venv/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
TECH := tech/rules.toml tech/template.toml tech/layers.toml
DRAWING := $(wildcard jedom/*.py)
CHARACTERISER := $(wildcard jedom/char/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/tech/jedom_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/jedom_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
BLOCK := build/block/jedom_block

.PHONY: all test views neighbours clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(GDS) $(LEF) $(LIBERTY) $(VERILOG) $(BLOCK).gds

# PYTHON ENVIRONMENT
.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# LAYOUT AND ABSTRACTS
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.py cells/$$*/$$*.toml $(TECH) $(DRAWING) .venv/stamp
	$(RUN) cells/$*/$*.py build

build/tech/jedom_site.lef: tech/template.toml jedom/lef.py .venv/stamp
	mkdir -p build/tech
	$(RUN) -c "from jedom import lef, template; print(lef.site_lef(template.load()), end='')" > $@

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/jedom.toml $*

# CHARACTERISATION
build/char/stamp: $(CHARACTERISED:%=build/extracted/%.spice) $(foreach cell,$(CHARACTERISED),cells/$(cell)/$(cell).toml) $(CHARACTERISER) signoff/jedom.limits.toml
	rm -rf build/char
	$(RUN) -m jedom.char $(CHARACTERISED)
	touch $@

$(LIBERTY) &: build/char/stamp jedom/liberty.py $(CHARACTERISED:%=build/lef/%.lef)
	$(RUN) -m jedom.liberty $(CHARACTERISED)

$(VERILOG) &: build/lib/jedom_typ_1p20V_25C.lib jedom/verilog.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml)
	$(RUN) -m jedom.verilog $(CELLS)

# ROUTED BLOCK
$(BLOCK).v: block/netlist.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml) .venv/stamp
	$(RUN) -m block.netlist $@

# The flow reads the row template's numbers from here rather than repeating them.
build/block/template.tcl: tech/template.toml jedom/template.py .venv/stamp
	mkdir -p build/block
	$(RUN) -m jedom.template tcl > $@

$(BLOCK).odb $(BLOCK).def $(BLOCK).spef $(BLOCK)_final.v &: $(BLOCK).v build/block/template.tcl block/flow.tcl block/final_netlist.tcl block/jedom_block.sdc $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) tech/jedom_site.lef lib/jedom_typ_1p20V_25C.lib
	cd build/block && openroad -no_init -exit $(CURDIR)/block/flow.tcl > flow.log 2>&1 || { tail -20 flow.log; exit 1; }
	openroad -no_init -exit block/final_netlist.tcl > build/block/final_netlist.log 2>&1 || { tail -20 build/block/final_netlist.log; exit 1; }

$(BLOCK).gds: $(BLOCK).def block/stream.py $(GDS)
	klayout -zz -r block/stream.py -rd routed=$(BLOCK).def -rd layouts=build/gds -rd output=$@

# BLOCK TIMING
STA_REPORTS := $(CORNERS:%=build/block/sta/%/arrivals.rpt)

build/block/sta/%/arrivals.rpt: $(BLOCK)_final.v $(BLOCK).spef block/sta.tcl block/jedom_block.sdc lib/jedom_%.lib
	mkdir -p $(@D)
	CORNER=$* NETLIST=$(BLOCK)_final.v SPEF=$(BLOCK).spef SDC=block/jedom_block.sdc REPORTS=$(@D) \
	  sta -no_init -no_splash -exit block/sta.tcl > $(@D)/sta.log 2>&1 || { tail -20 $(@D)/sta.log; exit 1; }

# COMMITTED VIEWS
views: all
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/; done
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/; done
	cp build/tech/jedom_site.lef tech/
	cp $(LIBERTY) lib/

# KIT NEIGHBOURS ON THE SAME BENCH
build/extracted/sg13g2_%.spice:
	signoff extract signoff/jedom.toml sg13g2_$*

neighbours: build/char/stamp $(foreach pair,$(PAIRS),$(foreach cell,$(subst =, ,$(pair)),build/extracted/$(cell).spice))
	for pair in $(PAIRS); do $(RUN) -m jedom.char.neighbour $${pair%=*} $${pair#*=} || exit 1; done

# TESTS AND SIGN-OFF
test: all $(NEIGHBOURS:%=build/extracted/%.spice) $(STA_REPORTS)
	$(RUN) -m pytest -q tests
	$(RUN) -m block.timing $(dir $(STA_REPORTS))
	signoff run signoff/jedom.toml
	signoff run signoff/domino.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
