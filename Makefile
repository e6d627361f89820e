# ----------------------------------------------------------------------------
# Makefile
# Netlists, tests, benches and sign-off of modquad
# ----------------------------------------------------------------------------

export PDK       ?= ihp-sg13g2
export PDK_ROOT  ?= /opt/pdk
SYSTEM_PYTHON    ?= python3
VENV             := build/venv
PYTHON           := $(VENV)/bin/python
PACKAGES         := numpy scipy pytest matplotlib klayout
CONFIG           := signoff/modquad.toml
CONFIGS          := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH            ?= main
CORNER           ?= tt
JOBS             ?= 2
CROSSINGS        := bias vbsw_loop vtail_loop main startup lo tuning stress model sleep wake \
                    pd_stop pd_restart wake_start
GROUPS           ?=
RUN              ?= build/signoff/modquad
RUN_NAME         ?= $(RUN)
SKIP             ?=
XSCHEMRC         := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC          := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS            := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS         := $(CELLS:%=build/xschem/%.spice)
DRAWN_CELLS      := core cap_bank varactor
LAYOUT           := build/layout/qvco_core.gds
LVS_NETLIST      := build/lvs/qvco_core.spice
STAND_IN         := build/standin/qvco_core.spice
MERGED           := build/merged/qvco_core.spice

# Drawn leaf blocks, each with layout/BLOCK.tcl and signoff/BLOCK.toml, and
# those of them that hold kit resistors (EXTBlock markers added after Magic).
BLOCKS           := $(basename $(notdir $(filter-out layout/qvco_core.tcl,$(wildcard layout/*.tcl))))
RESISTOR_BLOCKS  := midrail

.PHONY: all venv netlists layout layout-png test tie-reach sim signoff crossings ci clean phase-breakdown \
        datasheet-plots power-up

all: netlists

# ---------------------------------------------------------------- python
# Every test, bench post and command runs in this environment, because a
# distribution's python3 may refuse pip (PEP 668).
venv: $(PYTHON)

$(PYTHON):
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

# One xschem netlist; the argument adds Tcl settings to the run.
define xschem_netlist
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory$(1)' \
	    -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^.subckt $*' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }
endef

build/xschem/%.spice: xschem/%.sch
	$(call xschem_netlist,)

# ---------------------------------------------------------------- drawn core
# The LVS schematic takes the leaf cells without their estimated wire loads,
# the schematic stand-in with them.
layout: $(LAYOUT) $(LVS_NETLIST) $(STAND_IN) $(MERGED) $(BLOCKS:%=build/merged/%.spice)

$(LAYOUT): layout/qvco_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/qvco_core.tcl > build/layout/magic.log 2>&1 || true
	@grep '^qvco_core:' build/layout/magic.log
	@grep -q '^qvco_core: wrote' build/layout/magic.log || { echo "layout: Magic did not write the GDS"; exit 1; }
	klayout -b -rd gds=$@ -r layout/extblock.py

build/lvs/%.spice: xschem/%.sch
	$(call xschem_netlist,; set lvs_ignore 1)
	@! grep -q cparasitic $@ || { echo "wire load left in $@"; rm -f $@; exit 1; }

$(LVS_NETLIST): spice/qvco_core.spice $(DRAWN_CELLS:%=build/lvs/%.spice)
	cat $^ > $@

$(STAND_IN): spice/qvco_core.spice $(DRAWN_CELLS:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

# The benches simulate the extracted core with its fingers merged per
# schematic device (modquad.fingers).
$(MERGED): $(LAYOUT) $(LVS_NETLIST) signoff/qvco_core.toml | $(PYTHON)
	@mkdir -p $(@D)
	signoff extract signoff/qvco_core.toml qvco_core
	$(PYTHON) -m modquad.fingers build/extracted/qvco_core.spice $(LVS_NETLIST) $@

# ---------------------------------------------------------------- drawn blocks
# Each block is drawn in its own folder, so that the generated device cells
# of one script never overwrite another's, and its GDS lands beside the core's.
build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout/$*
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*/magic.log 2>&1 || true
	@grep '^$*:' build/layout/$*/magic.log
	@grep -q '^$*: wrote' build/layout/$*/magic.log || { echo "layout: Magic did not write $@"; exit 1; }
	$(if $(filter $*,$(RESISTOR_BLOCKS)),klayout -b -rd gds=$@ -r layout/extblock.py)

# The configurations of the drawn blocks read the GDS and the LVS netlist too.
.SECONDARY: $(BLOCKS:%=build/layout/%.gds) $(BLOCKS:%=build/lvs/%.spice)

build/merged/%.spice: build/layout/%.gds build/lvs/%.spice signoff/%.toml | $(PYTHON)
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m modquad.fingers build/extracted/$*.spice build/lvs/$*.spice $@

layout-png: $(LAYOUT)
	klayout -zz -rd gds=$(LAYOUT) -rd png=doc/qvco_core_layout.png -r scripts/layout_png.py

# ---------------------------------------------------------------- tests
# The probe test reads the extracted netlists of the drawn blocks.
test: netlists layout | $(PYTHON)
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- substrate ties of the drawn blocks
# The kit's latch-up rule LU.b (20 um from N+ active to a substrate tie) for
# every part of the N+ active of each drawn block (modquad.tie_reach).
tie-reach: $(LAYOUT) $(BLOCKS:%=build/layout/%.gds) | $(PYTHON)
	@status=0; for cell in qvco_core $(BLOCKS); do \
	    $(PYTHON) -m modquad.tie_reach --max 20 build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

# ---------------------------------------------------------------- one bench at one corner
sim: netlists layout | $(PYTHON)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------------------------------------------------------- whole sign-off
signoff: netlists layout | $(PYTHON)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# ---------------------------------------------------------------- crossings, outside CI
crossings: netlists layout | $(PYTHON)
	signoff sim crossings/modquad.toml $(CROSSINGS) -j $(JOBS) --out build/crossings

ci: test tie-reach signoff

# ---------------------------------------------------------------- phase-error sigma by group, outside CI
# Nine groups of 30 samples at tt, about 80 minutes on two cores. GROUPS="ms mc" runs a few.
phase-breakdown: netlists | $(PYTHON)
	$(PYTHON) scripts/phase_breakdown.py $(GROUPS)

# ---------------------------------------------------------------- power-up cases, outside CI
# No row uses the power_up bench. Both reference sources and four supply ramps
# at each corner, about a minute on eight cores, beside RUN for the datasheet.
POWER_UP_CORNERS := tt,ss_cold,ss_hot,ff_hot
POWER_UP_RAMPS   := 1u,10u,50u,1m

power-up: netlists | $(PYTHON)
	signoff sim $(CONFIG) power_up --corner $(POWER_UP_CORNERS) --at held=0,1 \
	    --at ramp=$(POWER_UP_RAMPS) -j $(JOBS) --out $(RUN).sim.power_up

# ---------------------------------------------------------------- datasheet plots and table, outside CI
# RUN is the folder of one signoff run, and RUN_NAME names it in every figure
# (RUN_NAME="CI at abc1234"). SKIP="phase_noise" leaves plots out. The mode
# tables also read the power-up cases beside RUN (make power-up).
datasheet-plots: | $(PYTHON)
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) --run-name "$(RUN_NAME)" $(SKIP:%=--skip %)
	$(PYTHON) scripts/datasheet_tables.py $(RUN)/spec/values.csv --run-name "$(RUN_NAME)" \
	    --out doc/characteristics.rst
	$(PYTHON) scripts/datasheet_model.py --run $(RUN) --run-name "$(RUN_NAME)" \
	    --out doc/model_tables.rst
	$(PYTHON) scripts/datasheet_modes.py --run $(RUN) --run-name "$(RUN_NAME)" \
	    --out doc/mode_tables.rst

clean:
	rm -rf build
