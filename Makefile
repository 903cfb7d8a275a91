CONFIG := signoff/isarectifier.toml
CORNER ?= tt
TEMP ?= 27
PIN ?= -10
SWEEP ?= -20:10:1
CODE ?= auto
MODEL ?= 0
SIGNOFF ?= signoff
PYTHON ?= python3
# the kit's layout scripts need the python that carries the klayout module
PYTHON_EXE ?= python3

.PHONY: sim pce trim core layout layout-plot flow model model-params model-pce model-startup model-reader model-sensitivity \
	model-plots test unit signoff pending crossings port-cap match-tolerance clean

# the macro's benches simulate the drawn core as extracted
CORE_GDS := build/gds/isar_rect.gds
CORE_NETLIST := build/extracted/isar_rect_merged.spice

sim:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER) TEMP=$(TEMP) PIN=$(PIN)
	@$(MAKE) --no-print-directory core
	$(SIGNOFF) sim $(CONFIG) sens --corner $(CORNER) --at temp=$(TEMP) --at pin=$(PIN) \
		--samples 0 --out build/sim/sens-$(CORNER)

pce:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER) SWEEP=$(SWEEP) MODEL=$(MODEL)
ifeq ($(MODEL),1)
	@$(MAKE) --no-print-directory model-pce
else
	@$(MAKE) --no-print-directory core
	PCE_SWEEP=$(SWEEP) $(SIGNOFF) sim $(CONFIG) pce --corner $(CORNER) \
		--samples 0 --out build/sim/pce-$(CORNER)
endif

trim:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER) TEMP=$(TEMP) CODE=$(CODE)
	@$(MAKE) --no-print-directory core
	ISAR_TRIM_CODE=$(CODE) $(SIGNOFF) sim $(CONFIG) trim --corner $(CORNER) --at temp=$(TEMP) \
		--samples 0 --out build/sim/trim-$(CORNER)

core: $(CORE_NETLIST)

$(CORE_NETLIST): layout/isar_rect.py spice/isar_rect.spice tools/merge_resistors.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/isar_rect.py $(CORE_GDS)
	$(SIGNOFF) extract -D core_netlist= signoff/isar_rect.toml isar_rect
	$(PYTHON) tools/merge_resistors.py build/extracted/isar_rect.spice $(CORE_NETLIST)

layout: core
	$(SIGNOFF) run signoff/isar_rect.toml

layout-plot:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/isar_rect.py build/gds/isar_rect.gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/isar_rect.gds doc/isar_rect_layout.png

flow:
	$(PYTHON) flow/run.py

model:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER)
	@$(MAKE) --no-print-directory core
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/sim/model-$(CORNER)

# runs on the model, outside CI, each on the parameters that the model bench fitted at CORNER
FIT_DIR = build/sim/model-$(CORNER)/spec/model/$(CORNER)
FIT_PARAMS = $(FIT_DIR)/isar_model_params.svh
MODEL_RUNS = build/model/$(CORNER)
MODEL_SOURCES := model/isar_model.sv

$(FIT_PARAMS): tools/model_fit.py $(CORE_NETLIST) $(wildcard spice/*.spice) benches/board.spice $(wildcard benches/model_*.spice)
	$(MAKE) --no-print-directory model CORNER=$(CORNER)
	test -f $@

# the fitted tt parameters, kept for testbenches outside the model bench (iverilog -I model/fitted/tt)
model-params:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER)
	@$(MAKE) --no-print-directory $(FIT_PARAMS)
	mkdir -p model/fitted/$(CORNER)
	cp $(FIT_PARAMS) model/fitted/$(CORNER)/isar_model_params.svh

# Icarus reads an include from its working directory ahead of any -I folder, so every run
# compiles from the repository's top, which holds no parameter file.
model-pce:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER) SWEEP=$(SWEEP) MODEL=1
	@$(MAKE) --no-print-directory $(FIT_PARAMS)
	@mkdir -p $(MODEL_RUNS)
	iverilog -g2012 -Wall -I $(FIT_DIR) -o $(MODEL_RUNS)/pce.vvp benches/isar_model_pce.sv $(MODEL_SOURCES)
	vvp -n $(MODEL_RUNS)/pce.vvp +start=$(word 1,$(subst :, ,$(SWEEP))) \
		+stop=$(word 2,$(subst :, ,$(SWEEP))) +step=$(word 3,$(subst :, ,$(SWEEP))) \
		> $(MODEL_RUNS)/pce.log || { cat $(MODEL_RUNS)/pce.log; exit 1; }
	@cat $(MODEL_RUNS)/pce.log

model-startup:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER)
	@$(MAKE) --no-print-directory $(FIT_PARAMS)
	@mkdir -p $(MODEL_RUNS)
	iverilog -g2012 -Wall -I $(FIT_DIR) -o $(MODEL_RUNS)/startup.vvp benches/isar_model_startup.sv $(MODEL_SOURCES)
	vvp -n $(MODEL_RUNS)/startup.vvp +pin=-10 +rload=100e3 +run_us=2000 \
		> $(MODEL_RUNS)/startup.log || { cat $(MODEL_RUNS)/startup.log; exit 1; }
	@grep -v "^model trace" $(MODEL_RUNS)/startup.log

model-reader:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER)
	@$(MAKE) --no-print-directory $(FIT_PARAMS)
	@mkdir -p $(MODEL_RUNS)
	iverilog -g2012 -Wall -I $(FIT_DIR) -o $(MODEL_RUNS)/reader.vvp benches/isar_model_reader.sv $(MODEL_SOURCES)
	vvp -n $(MODEL_RUNS)/reader.vvp +hold_us=500 \
		> $(MODEL_RUNS)/reader.log || { cat $(MODEL_RUNS)/reader.log; exit 1; }
	@grep -v "^model trace" $(MODEL_RUNS)/reader.log

# the available power for 1.0 V into 100 kOhm, on the fit kept in model/fitted/CORNER
model-sensitivity:
	@$(PYTHON) tools/check_args.py CORNER=$(CORNER)
	@test -f model/fitted/$(CORNER)/isar_model_params.svh || { echo "no kept fit in model/fitted/$(CORNER)" >&2; exit 1; }
	@mkdir -p $(MODEL_RUNS)
	iverilog -g2012 -Wall -I model/fitted/$(CORNER) -o $(MODEL_RUNS)/sensitivity.vvp \
		benches/isar_model_sensitivity.sv $(MODEL_SOURCES)
	vvp -n $(MODEL_RUNS)/sensitivity.vvp +rload=100e3 +vout=1.0 \
		> $(MODEL_RUNS)/sensitivity.log || { cat $(MODEL_RUNS)/sensitivity.log; exit 1; }
	@grep -v "^model sensitivity step" $(MODEL_RUNS)/sensitivity.log

# datasheet plots from the model at tt, with the transistor points of doc/pce_tt_points.txt once kept
model-plots:
	@$(MAKE) --no-print-directory model-pce CORNER=tt SWEEP=-20:10:0.1
	@$(MAKE) --no-print-directory model-startup CORNER=tt
	$(PYTHON) tools/plot_model.py pce doc/model_pce.png build/model/tt/pce.log $(wildcard doc/pce_tt_points.txt)
	$(PYTHON) tools/plot_model.py startup doc/model_startup.png build/model/tt/startup.log

test: unit layout signoff pending

unit:
	$(PYTHON) tests/run_tests.py

signoff: core
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . || true

# crossings of the specification's ranges, outside CI
CROSSINGS_JOBS ?= 2
CROSSING_BENCHES ?= sens loop trim
CROSSING_CASES := ss_m40c ff_85c ss_85c ff_m40c ss_rc_low ff_rc_high

# These benches take no {vdd} (the rectifier, the limiter or the tester sets the domain), and
# signoff refuses --at vdd for them, so each case is set by its corner and temperature alone.
crossing_ss_m40c := --corner ss --at temp=-40
crossing_ff_85c := --corner ff --at temp=85
crossing_ss_85c := --corner ss --at temp=85
crossing_ff_m40c := --corner ff --at temp=-40
crossing_ss_rc_low := --corner ss_rc_low --at temp=-40
crossing_ff_rc_high := --corner ff_rc_high --at temp=85

crossings: core
	$(MAKE) -k -j $(CROSSINGS_JOBS) $(addprefix crossing-,$(CROSSING_CASES))
	@for case in $(CROSSING_CASES); do echo "crossing $$case"; cat build/crossings/$$case/spec/table.md || exit 1; done

# A missed row must not stop the other cases, so the recipe ignores signoff's exit status and
# the table shows each case's verdict.
crossing-%:
	@mkdir -p build/crossings
	-$(SIGNOFF) sim corners/crossings.toml $(CROSSING_BENCHES) $(crossing_$*) --samples 0 -j 1 \
		--out build/crossings/$* > build/crossings/$*.log 2>&1

# tolerance of the match at tt, -10 dBm into 100 kohm, outside CI
MATCH_JOBS ?= 2
BOARD_CMATCH_FF := 80
# the macro's port at 1.5 V, tt, no field, from make port-cap
PORT_CAP_FF ?= 32.7
MATCH_CAP_STEPS := m10 m5 p5 p10
MATCH_FREQS_MHZ := 860 880 920 940
MATCH_CASES := nominal $(addprefix cap_,$(MATCH_CAP_STEPS)) $(addprefix freq_,$(MATCH_FREQS_MHZ))

# a step of the port's whole capacitance (board shunt and port), taken up by the shunt capacitor
step_percent = $(subst m,-,$(subst p,,$(1)))
cmatch_ff = $(shell $(PYTHON) -c "print('%.4g' % ($(BOARD_CMATCH_FF) + $(call step_percent,$(1)) / 100 * ($(BOARD_CMATCH_FF) + $(PORT_CAP_FF))))")

match_nominal := --at cmatch=$(BOARD_CMATCH_FF)f --at freq=900e6
$(foreach step,$(MATCH_CAP_STEPS),$(eval match_cap_$(step) := --at cmatch=$(call cmatch_ff,$(step))f --at freq=900e6))
$(foreach mhz,$(MATCH_FREQS_MHZ),$(eval match_freq_$(mhz) := --at cmatch=$(BOARD_CMATCH_FF)f --at freq=$(mhz)e6))

match_rows := cap:0:$(BOARD_CMATCH_FF)f:900e6:nominal freq:900:$(BOARD_CMATCH_FF)f:900e6:nominal \
	$(foreach step,$(MATCH_CAP_STEPS),cap:$(call step_percent,$(step)):$(call cmatch_ff,$(step))f:900e6:cap_$(step)) \
	$(foreach mhz,$(MATCH_FREQS_MHZ),freq:$(mhz):$(BOARD_CMATCH_FF)f:$(mhz)e6:freq_$(mhz))

port-cap: core
	$(PYTHON) tools/match_tolerance.py port-cap build/match/port_cap

match-tolerance: core
	$(MAKE) -k -j $(MATCH_JOBS) $(addprefix match-case-,$(MATCH_CASES))
	$(PYTHON) tools/match_tolerance.py table build/match --port-cap $(PORT_CAP_FF)f \
		--board-cmatch $(BOARD_CMATCH_FF)f $(match_rows)

# A detuned match can leave the search without a settled state and the case without a vout,
# which is a figure here, so the recipe ignores signoff's status and the table reads the
# search's own output of every case, failing on anything it does not recognise.
match-case-%:
	@mkdir -p build/match
	-$(SIGNOFF) sim $(CONFIG) sens --corner tt --at pin=-10 --at rload=100k $(match_$*) --samples 0 \
		--out build/match/$* > build/match/$*.log 2>&1

clean:
	rm -rf build
