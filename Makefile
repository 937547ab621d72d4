SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:
.SECONDEXPANSION:

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must hold the sky130A kit)
endif

# kit
KIT := $(PDK_ROOT)/sky130A
MAGICRC := $(KIT)/libs.tech/magic/sky130A.magicrc
MODELS := $(KIT)/libs.tech/combined/sky130.lib.spice
PASSIVES := $(dir $(MODELS))continuous

# tools
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
NETLIST = scripts/netlist.sh
CELL_NETLIST = $(NETLIST) $(1)
BENCH_NETLIST = $(NETLIST) benches/$(1).sch
SIGNOFF = signoff run signoff/arkos.toml
PYTHON ?= $(firstword $(wildcard .venv/bin/python) python3)
PYTEST = $(PYTHON) -m pytest -q
TCLSH = tclsh
NGSPICE = ngspice
GUARDRING = $(PYTHON) rules/guardring.py
ANTENNA = $(MAGIC) rules/antenna.tcl
export TCLLIBPATH := $(CURDIR)/lib

# sources
CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*))))
BENCHES := $(sort $(basename $(notdir $(wildcard benches/*.sch))))
LIBRARY := $(wildcard lib/arkos/*.tcl)
LAYOUT_DRIVER := scripts/ota_layout.tcl
SCHEMATICS := $(wildcard cells/*/*.sch cells/*/*.sym cells/*/sizes.tcl)
NETLISTER := $(wildcard $(firstword $(NETLIST)) scripts/schematic.tcl scripts/common.tcl)
LAYOUTS := $(CELLS:%=build/layout/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/benches/%.spice)

# timing: $(call stage,NAME,COMMAND) prints "stage NAME: N s" and keeps the exit status
stage = start=$$SECONDS; ( $(2) ); status=$$?; echo "stage $(1): $$((SECONDS - start)) s"; exit $$status

.PHONY: all layout netlist benches guardring antenna signoff test sim simdeck study clean $(CELLS)

all: signoff

layout: $(LAYOUTS)
netlist: $(NETLISTS)
benches: $(DECKS)

ifneq ($(CELLS),)
$(CELLS): %: build/layout/%.gds build/netlist/%.spice
endif

build/layout build/netlist build/benches:
	@mkdir -p $@

# layout scripts run from the root and must write build/layout/NAME.gds
build/layout/%.gds: cells/%/layout.tcl $$(wildcard cells/$$*/*.tcl) $(LAYOUT_DRIVER) $(LIBRARY) | build/layout
	@rm -f $@
	@$(call stage,layout $*,$(MAGIC) $< < /dev/null > build/layout/$*.magic.log 2>&1 || { tail -n 40 build/layout/$*.magic.log; false; })
	@test -s $@ || { tail -n 40 build/layout/$*.magic.log; echo "$<: magic wrote no $@"; exit 1; }
	@! grep -m 1 '^Error parsing' build/layout/$*.magic.log || { rm -f $@; echo "$<: script error, see build/layout/$*.magic.log"; exit 1; }

build/netlist/%.spice: cells/%/$$*.sch $(SCHEMATICS) $(NETLISTER) | build/netlist
	@rm -f $@
	@$(call stage,netlist $*,$(call CELL_NETLIST,$*) < /dev/null)
	@test -s $@ || { echo "$(NETLIST) wrote no $@"; exit 1; }

# the negative resistor is drawn from the sizes of its two OTAs
NRES_OTAS := arkos_ota_a arkos_ota_b
build/layout/arkos_nres.gds: $(NRES_OTAS:%=cells/%/sizes.tcl)

# the negative resistor's netlist carries those of its OTAs
build/netlist/arkos_nres.spice: scripts/nres.tcl $(NRES_OTAS:%=build/netlist/%.spice)

# an OTA bench follows the sizes and bias of its cell
benches/ota_%.sch: cells/arkos_ota_%/sizes.tcl cells/arkos_ota_$$*/arkos_ota_$$*.sym scripts/bench.tcl scripts/common.tcl
	@$(call stage,bench schematic ota_$*,$(TCLSH) scripts/bench.tcl ota_$* < /dev/null)

# the nres bench feeds OTA A and B inside arkos_nres as the OTA benches do
benches/nres.sch: cells/arkos_ota_a/sizes.tcl cells/arkos_ota_b/sizes.tcl cells/arkos_nres/arkos_nres.sym \
  scripts/nres_bench.tcl scripts/bench.tcl scripts/common.tcl
	@$(call stage,bench schematic nres,$(TCLSH) scripts/nres_bench.tcl nres < /dev/null)

build/benches/%.spice: benches/%.sch $(SCHEMATICS) $(NETLISTER) | build/benches
	@rm -f $@
	@$(call stage,bench $*,$(call BENCH_NETLIST,$*) < /dev/null)
	@test -s $@ || { echo "$(NETLIST) wrote no $@"; exit 1; }

guardring: layout
	@test -n "$(LAYOUTS)" || { echo "guardring: no layout to check"; exit 1; }
	@$(call stage,guardring,status=0; for layout in $(LAYOUTS); do echo "$$layout"; $(GUARDRING) $$layout || status=1; done; exit $$status)

# sign-off runs no antenna rules, so magic's antennacheck stands in
antenna: layout
	@test -n "$(LAYOUTS)" || { echo "antenna: no layout to check"; exit 1; }
	@mkdir -p build/antenna
	@$(call stage,antenna,status=0; for layout in $(LAYOUTS); do cell=$$(basename $$layout .gds); \
	  ARKOS_LAYOUT=$$layout $(ANTENNA) < /dev/null > build/antenna/$$cell.log 2>&1; code=$$?; \
	  grep '^antenna:' build/antenna/$$cell.log || echo "antenna: $$cell: no verdict in build/antenna/$$cell.log"; \
	  [ $$code -eq 0 ] || status=1; done; exit $$status)

signoff: layout netlist benches guardring antenna
	@$(call stage,signoff,$(SIGNOFF))

# design-centre study, outside CI: doc/study/results.json and the plots
study:
	@$(call stage,study,$(PYTHON) model/study.py && $(PYTHON) model/study_tables.py)

# tcltest exits 0 on failed tests, so its summary is read as well
TCLTEST = mkdir -p build && $(TCLSH) tests/tcl/all.tcl < /dev/null 2>&1 | tee build/tcltest.log; code=$$?; \
  [ $$code -eq 0 ] && grep -q 'Total' build/tcltest.log && \
  ! grep -qE 'Failed[[:space:]]+[1-9]|with failing tests|exiting with errors' build/tcltest.log

# unit tests, then all that CI runs, then the decks just built
test:
	@$(call stage,tcltest,$(TCLTEST))
	@$(call stage,pytest,$(PYTEST) tests)
	@$(call stage,make,$(MAKE) --no-print-directory all)
	@$(call stage,built,$(PYTEST) --built -m built tests)

# plain-ngspice fallback: make sim BENCH=ota_b CORNER=tt
BENCH ?=
CORNER ?= tt
LIMITS = signoff/arkos.limits.toml
SIM_DECK ?= build/benches/$(BENCH).spice
SIM_DIR ?= build/sim/$(BENCH)_$(CORNER)
SIM_NETLISTS ?= $(CURDIR)/build/netlist/*.spice

ifneq ($(filter sim simdeck,$(MAKECMDGOALS)),)
ifeq ($(strip $(BENCH)),)
$(error name a bench, for example make sim BENCH=ota_b CORNER=tt)
endif
endif

# prints "name process vdd temp res cap extra" of the corner named CORNER, or of the one corner whose process it is
CORNER_AWK = 'BEGIN { n = 0 } function keep() { if (block) { name[n] = field["name"]; proc[n] = field["process"]; \
  line[n] = field["name"] " " field["process"] " " field["vdd"] " " field["temp"] " " (field["res"] ? field["res"] : "typ") " " \
  (field["cap"] ? field["cap"] : "typ") " " field["params"] field["lib"]; n++ } delete field } \
  /^[ \t]*\[/ { keep(); block = ($$0 ~ /^[ \t]*\[\[corner\]\]/); next } \
  block && /=/ { key = $$1; value = $$0; sub(/^[^=]*=[ \t]*/, "", value); sub(/[ \t]*\#.*$$/, "", value); \
  gsub(/"/, "", value); field[key] = value } \
  END { keep(); for (i = 0; i < n; i++) if (name[i] == want) { print line[i]; exit } \
  for (i = 0; i < n; i++) if (proc[i] == want) { found++; hit = line[i] } if (found == 1) print hit }'

# model cards, temperature and vdd of the bench are replaced by the corner's
DROP_AWK = '{ card = tolower($$0) } \
  card ~ /^[ \t]*\.lib[ \t]/ || card ~ /^[ \t]*\.inc(lude)?[ \t].*(libs\.tech|\.lib\.spice)/ || \
  card ~ /^[ \t]*\.temp[ \t]/ || card ~ /^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*[^ \t]+[ \t]*$$/ \
  { print "* make sim dropped: " $$0; next } { print }'

define write_wrapper
	@test -s "$(SIM_DECK)" || { echo "sim: $(SIM_DECK) not found"; exit 1; }
	@test -s "$(LIMITS)" || { echo "sim: $(LIMITS) not found"; exit 1; }
	@test -s "$(MODELS)" || { echo "sim: model library $(MODELS) not found"; exit 1; }
	@set -e; corner=$$(awk -v want='$(CORNER)' $(CORNER_AWK) $(LIMITS)); \
	read -r name process vdd temp res cap extra <<< "$$corner" || true; \
	[ -n "$$temp" ] || { echo "sim: corner $(CORNER) not found in $(LIMITS)"; exit 1; }; \
	[ -z "$$extra" ] || { echo "sim: corner $(CORNER) has parameters or libraries that the fallback does not apply"; exit 1; }; \
	case "$$process" in tt|ss|ff|sf|fs) ;; *) echo "sim: corner $(CORNER) has process $$process"; exit 1;; esac; \
	case "$$res $$cap" in "typ typ"|"low low"|"high high") ;; *) echo "sim: corner $(CORNER) has res $$res and cap $$cap"; exit 1;; esac; \
	mkdir -p $(SIM_DIR); \
	printf '%s\n' 'set num_threads=1' 'set ngbehavior=hsa' 'set ng_nomodcheck' \
	  'setcs sourcepath = ( $$sourcepath $(CURDIR) )' > $(SIM_DIR)/.spiceinit; \
	{ head -n 1 $(SIM_DECK); \
	  echo "* corner $$name: $$process, vdd $$vdd V, $$temp C, passives $$res"; \
	  echo ".lib $(MODELS) $$process"; \
	  if [ "$$res" != typ ]; then \
	    echo ".include $(PASSIVES)/parameters_res_$$res.spice"; \
	    echo ".include $(PASSIVES)/parameters_cap_$$cap.spice"; \
	  fi; \
	  echo ".temp $$temp"; \
	  echo ".param vdd=$$vdd"; \
	  for netlist in $(SIM_NETLISTS); do [ ! -e "$$netlist" ] || echo ".include $$netlist"; done; \
	  tail -n +2 $(SIM_DECK) | awk $(DROP_AWK); \
	} > $(SIM_DIR)/deck.spice
	@echo "wrote $(SIM_DIR)/deck.spice"
endef

simdeck:
	$(write_wrapper)

# a figure that cannot be measured stops ngspice with an "error:" line and
# status 1, while "not measured:" lines go into figures.txt with the figures
FIGURE_LINE = ^[[:space:]]*[A-Za-z_][A-Za-z0-9_]*[[:space:]]*=[[:space:]]*[-+]?[0-9.]

sim: netlist $(SIM_DECK)
	$(write_wrapper)
	@$(call stage,sim $(BENCH) $(CORNER),cd $(SIM_DIR) && { $(NGSPICE) -b deck.spice > run.log 2>&1 || \
	  { grep -E '^(error|not measured):' run.log; echo "sim: ngspice failed; see $(SIM_DIR)/run.log"; exit 1; }; })
	@! grep -nE '^[[:space:]]*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|Unable to open' \
	  $(SIM_DIR)/run.log || { echo "sim: ngspice reported errors, see $(SIM_DIR)/run.log"; exit 1; }
	@grep -E '$(FIGURE_LINE)|^not measured: ' $(SIM_DIR)/run.log > $(SIM_DIR)/figures.txt || true
	@grep -qE '$(FIGURE_LINE)' $(SIM_DIR)/figures.txt || { echo "sim: no figures printed, see $(SIM_DIR)/run.log"; exit 1; }
	@cat $(SIM_DIR)/figures.txt

clean:
	rm -rf build
