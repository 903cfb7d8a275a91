CONFIG := signoff/isarectifier.toml
CORNER ?= tt
TEMP ?= 27
PIN ?= -10
SWEEP ?= -20:10:1
CODE ?= auto
SIGNOFF ?= signoff
PYTHON ?= python3
# the kit's layout scripts need the python that carries the klayout module
PYTHON_EXE ?= python3

.PHONY: sim pce trim layout layout-plot model test unit signoff pending clean

sim:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER) TEMP=$(TEMP) PIN=$(PIN)
	$(SIGNOFF) sim $(CONFIG) sens --corner $(CORNER) --at temp=$(TEMP) --at pin=$(PIN) \
		--samples 0 --out build/sim/sens-$(CORNER)

pce:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER) SWEEP=$(SWEEP)
	PCE_SWEEP=$(SWEEP) $(SIGNOFF) sim $(CONFIG) pce --corner $(CORNER) \
		--samples 0 --out build/sim/pce-$(CORNER)

trim:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER) TEMP=$(TEMP) CODE=$(CODE)
	ISAR_TRIM_CODE=$(CODE) $(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --at temp=$(TEMP) \
		--samples 0 --out build/sim/trim-$(CORNER)

layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/isar_rect.py build/gds/isar_rect.gds
	$(SIGNOFF) extract -D core_netlist= signoff/isar_rect.toml isar_rect
	$(PYTHON) tools/merge_resistors.py build/extracted/isar_rect.spice build/extracted/isar_rect_merged.spice
	$(SIGNOFF) run signoff/isar_rect.toml

layout-plot:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/isar_rect.py build/gds/isar_rect.gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/isar_rect.gds doc/isar_rect_layout.png

model:
	@echo "make model: the SystemVerilog model is not built yet (signoff/pending, model)" >&2
	@exit 1

test: unit layout signoff pending

unit:
	$(PYTHON) tests/run_tests.py

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . || true

clean:
	rm -rf build
