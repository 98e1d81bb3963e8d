# Dual-rate delta-sigma modulator

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
JOBS ?= 4

.PHONY: test sim check crossings layout long flow datasheet compare

# unit tests of the measurements
test:
	$(PYTHON) -m pytest -q tests

# transistor modulator at the typical corner, both benches side by side on the drawn integrators
sim: layout
	signoff sim signoff/sdm.toml modulator sine --corner tt

# integrator layouts, drawn from their scripts, then extracted with parallel fingers merged
DRAWN := sdm_integ1 sdm_integ2
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	$(PYTHON) layout/sdm_integ1.py build/gds/sdm_integ1.gds
	$(PYTHON) layout/sdm_integ2.py build/gds/sdm_integ2.gds
	@mkdir -p build/extracted/merged
	@for cell in $(DRAWN); do \
	  rm -f build/extracted/merged/$$cell.*; \
	  echo "extracting $$cell"; \
	  (cd build/extracted/merged && CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > $$cell.log 2>&1); \
	  $(PYTHON) tools/merge_netlist.py $$cell || exit 1; \
	done

# decimator place and route with the stock flow, two cores
flow:
	flow/run_flow.sh build/flow

# unit tests, then every sign-off configuration; OPEN and PASS pass, FAIL and ERROR fail
check: test layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "failed: $$verdict"; exit 1;; esac; \
	done

# shortest bench of each block at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) tools/crossings.py -j $(JOBS)

# long OSR 32 record on the schematic transistors at three corners, against the model, outside CI
LONG_CORNERS ?= tt ss_cold ff_cold
long:
	@mkdir -p build/long
	@printf 'include = "signoff/sdm.toml"\n\n[[bench]]\nname = "long"\ncommand = "python3 tools/long_record.py"\nminutes = 240\ncell = ["sdm_integ1", "sdm_integ2", "sdm_summer", "sdm_comparator", "sdm_bias", "sdm_phases"]\n' > build/long/long.toml
	@for corner in $(LONG_CORNERS); do \
	  echo "long record at $$corner"; \
	  signoff sim build/long/long.toml long --corner $$corner --schematic --out build/long/$$corner > build/long/$$corner.log 2>&1 & \
	done; wait
	@cat build/long/*.log

# datasheet curves from the model bench's folders of the last sign-off run (needs matplotlib)
RUNS ?= build/signoff/sdm/spec
datasheet:
	$(PYTHON) tools/datasheet_plots.py $(RUNS)
	$(PYTHON) layout/plot.py

# long and settle benches of an older commit and of the work tree side by side at one corner, outside CI;
# the default base is the design before the merged extraction, the lean phase generator and the short settle runs
BASE ?= 59bbefa
COMPARE_CORNER ?= ss_cold
compare:
	$(PYTHON) tools/compare_runs.py $(BASE) --corner $(COMPARE_CORNER)
