CONFIG := signoff/isarectifier.toml
CORNER ?= tt
TEMP ?= 27
PIN ?= -10
SWEEP ?= -20:10:1
CODE ?= auto
SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: sim pce trim layout model test unit signoff pending clean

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
	@echo "make layout: the drawn core is not built yet (signoff/pending, isar_rect layout)" >&2
	@exit 1

model:
	@echo "make model: the SystemVerilog model is not built yet (signoff/pending, model)" >&2
	@exit 1

test: unit signoff pending

unit:
	$(PYTHON) tests/run_tests.py

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . || true

clean:
	rm -rf build
