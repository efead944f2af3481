# farrail build and sign-off

CONFIG  := signoff/farrail.toml
CORNER  ?= tt_25_1v80
LOAD    ?= 1m
CORNERS := $(shell sed -n 's/^name = "\(.*_.*_.*\)"$$/\1/p' signoff/farrail.limits.toml)
LOADED  := ac wake noise
FIXED   := dc step rewake pd iq tran clamp powerup en
NOMINAL := uvlo onset

.PHONY: sim test test-measure signoff layout extract layout-png model cdr datasheet check-args clean crossings

# one corner, every bench, each figure labelled with the netlist it came from
# SIMFLAGS passes options to every signoff sim, for example SIMFLAGS="-j 2" on a shared machine.
SIMFLAGS ?=
SIM := tclsh scripts/sim_views.tcl $(CONFIG)

sim: check-args layout model
	@echo "farrail at $(CORNER), load $(LOAD)"
	@echo "each figure is labelled with its netlist: the extracted leaves (the core, the pass device and the"
	@echo "divider from their extracted layouts, joined by the schematic's top cell without its wiring), the"
	@echo "schematic, or the model; uvlo and onset run without their mismatch samples"
	@status=0; \
	for bench in $(LOADED); do \
	  $(SIM) $$bench --corner $(CORNER) --at iload=$(LOAD) $(SIMFLAGS) || status=1; done; \
	for bench in $(FIXED); do \
	  $(SIM) $$bench --corner $(CORNER) $(SIMFLAGS) || status=1; done; \
	for bench in $(NOMINAL); do \
	  $(SIM) $$bench --corner $(CORNER) --samples 0 $(SIMFLAGS) || status=1; done; \
	$(SIM) zero --corner $(CORNER) --at iload=$(LOAD) --schematic $(SIMFLAGS) || status=1; \
	$(SIM) windows --corner $(CORNER) --schematic $(SIMFLAGS) || status=1; \
	$(SIM) model --corner $(CORNER) $(SIMFLAGS) || status=1; \
	if [ $$status -ne 0 ]; then echo "make sim: a row was missed or a bench failed above" >&2; fi; \
	exit $$status

check-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make sim: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
	@tclsh scripts/check_load.tcl $(LOAD)

# what CI runs: the layout, the model and the CDR record are built from source before the sign-off
test: test-measure layout model cdr signoff

test-measure:
	tclsh tests/measure_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/startup_test.tcl

signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Pending items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# crossing corners, run by hand and kept out of CI
crossings:
	tclsh scripts/crossings.tcl benches/crossings.toml doc/crossings.md

# the drawn leaves, from the kit's generators, then the top cell and its LEF from the same session as
# its GDS; the kit is checked before build/ is touched, and Magic exits 0 even when a script stops on
# an error, so each log and GDS is checked afterwards
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS     := build/layout/farrail_core.gds
PYTHON_EXE ?= python3

# $(call magic_run,script,cell): run layout/script.tcl, then check its log and the cell's GDS
define magic_run
	@rm -f build/layout/$(2).gds
	$(MAGIC) layout/$(1).tcl </dev/null >build/layout/$(1).log 2>&1 || { cat build/layout/$(1).log; exit 1; }
	@if grep -q '^Error' build/layout/$(1).log || [ ! -s build/layout/$(2).gds ]; then \
	  grep '^Error' build/layout/$(1).log >&2; echo "make layout: Magic did not finish $(2)" >&2; exit 1; fi
	@grep '^$(2):' build/layout/$(1).log
endef

layout:
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set; it must name the folder that holds sky130A" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc" || \
	  { echo "make layout: no sky130A.magicrc under PDK_ROOT ($(PDK_ROOT)/sky130A/libs.tech/magic)" >&2; exit 1; }
	@command -v magic >/dev/null || { echo "make layout: magic is not on the PATH" >&2; exit 1; }
	@mkdir -p build/layout
	$(call magic_run,core,farrail_core)
	$(call magic_run,pass,farrail_pass)
	$(call magic_run,div,farrail_div)
	@rm -f build/layout/farrail.lef
	$(call magic_run,farrail,farrail)
	@test -s build/layout/farrail.lef || { echo "make layout: Magic wrote no LEF for farrail" >&2; exit 1; }

# the extracted core that the benches simulate (build/extracted/farrail_core.spice)
extract: layout
	signoff extract signoff/core.toml farrail_core

# the layout plots in the README and the datasheet; generated, rerun after the layout changes
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(GDS) $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/core_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/farrail.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/macro_layout.png

# the Verilog-A model, compiled into build/
model:
	@mkdir -p build
	openvaf model/farrail.va -o build/farrail.osdi

# the CDR load record, generated with a fixed seed
cdr:
	tclsh tests/cases/make_cdr_load.tcl tests/cases/cdr_load.pwl

# the datasheet and the README's results table, from the last sign-off run; run by hand, outside CI
datasheet:
	@command -v gnuplot >/dev/null || { echo "make datasheet: gnuplot is missing, installing gnuplot-nox"; \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox >/dev/null; } || \
	  { echo "make datasheet: gnuplot-nox could not be installed" >&2; exit 1; }
	tclsh scripts/datasheet.tcl

clean:
	rm -rf build
