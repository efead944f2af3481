# farrail build and sign-off

CONFIG  := signoff/farrail.toml
CORNER  ?= tt_25_1v80
LOAD    ?= 1m
CORNERS := $(shell sed -n 's/^name = "\(.*_.*_.*\)"$$/\1/p' signoff/farrail.limits.toml)
LOADED  := ac wake noise
FIXED   := dc step rewake pd iq tran

.PHONY: sim test test-measure signoff layout extract model datasheet check-args clean crossings

# one corner, every bench
sim: check-args
	@echo "farrail at $(CORNER), load $(LOAD); each bench's last line names its netlist (schematic or extracted layout)"
	@status=0; \
	for bench in $(LOADED); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --at iload=$(LOAD) || status=1; done; \
	for bench in $(FIXED); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; done; \
	echo "zero and windows probe the core's own devices, so they run on the schematic"; \
	signoff sim $(CONFIG) zero --corner $(CORNER) --at iload=$(LOAD) --schematic || status=1; \
	signoff sim $(CONFIG) windows --corner $(CORNER) --schematic || status=1; \
	if [ $$status -ne 0 ]; then echo "make sim: a row was missed or a bench failed above" >&2; fi; \
	exit $$status

check-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make sim: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
	@tclsh scripts/check_load.tcl $(LOAD)

# what CI runs
test: test-measure signoff

test-measure:
	tclsh tests/measure_test.tcl

signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Pending items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# crossing corners, run by hand and kept out of CI
crossings:
	tclsh scripts/crossings.tcl benches/crossings.toml doc/crossings.md

# parts not built yet
layout extract:
	@echo "make $@: the drawn core is not built yet (signoff/pending: core_layout)" >&2; exit 1

model:
	@echo "make model: the Verilog-A model is not built yet (signoff/pending: farrail:spec:model_agreement)" >&2; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet (signoff/pending: datasheet)" >&2; exit 1

clean:
	rm -rf build
