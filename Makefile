# Serlux receiver front end
SHELL := /bin/bash
CONFIG := signoff/serlux.toml

# The project's Python packages live in a virtual environment, since a distribution's
# own python3 refuses pip installs (PEP 668). signoff runs the benches' post scripts as
# python3 from PATH, so the environment goes first on PATH.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# pytest workers, one a core up to 8
WORKERS ?= $(shell cores=$$(nproc); echo $$(( cores < 8 ? cores : 8 )))

.PHONY: venv all test unit logic logic-model cosim flow layout layout-png signoff eye plots stages references crossed sensitivity datasheet-plots datasheet stimuli testmode-mismatch clean model-runs model-prbs15 model-prbs31 model-wander overload

all: cosim layout

venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the project's whole test: unit tests, the controller's own bench, then sign-off
test: unit logic cosim layout signoff

unit: venv
	$(PYTHON) -m pytest -q -n $(WORKERS) --dist worksteal tests

logic: venv
	bash tests/controller/run.sh build/logic

# the controller around the model fitted at tt, and its reset test, as signoff runs them
logic-model: layout
	signoff sim $(CONFIG) logic --corner tt --out build/signoff/logic

cosim: venv
	bash scripts/build_cosim.sh

# controller through the stock OpenROAD flow into build/flow, figures on stdout
flow: venv
	bash flow/run.sh build/flow

signoff: cosim layout
	signoff run $(CONFIG)
	signoff run signoff/tia.toml

# drawn TIA core, build/layout/tia.gds
layout: venv
	rm -f build/layout/tia.gds
	$(KLAYOUT_PYTHON) layout/tia.py

layout-png: layout
	$(KLAYOUT_PYTHON) layout/tia_png.py build/layout/tia.gds doc/tia_layout.png

# typical eye and its plots; signoff sim exits 1 on a missed row, and the plots fail where no run wrote its data
eye: layout
	signoff sim $(CONFIG) eye --corner tt || true
	$(PYTHON) scripts/plot_eye.py build/signoff/serlux.sim.eye/spec/eye/tt/eye.txt doc/eye_tt.png \
	  --title "buffer output, 10 Gb/s PRBS7, 25 uA pp, tt (TIA core extracted)"
	$(PYTHON) scripts/plot_eye.py build/signoff/serlux.sim.eye/spec/eye/tt/la_eye.txt doc/la_eye_tt.png --signal "v(outp) - v(outn)" \
	  --title "limiting amplifier output, 10 Gb/s PRBS7, 25 uA pp, tt (TIA core extracted)"

stimuli: venv
	$(PYTHON) scripts/prbs.py --seed 1 --rate 10e9 --edge 20e-12 --low 0 --high 0.5 --periods 3 --start 1e-9 --name prbs7_25u --out benches/stimuli/prbs7_25u.spice
	$(PYTHON) scripts/prbs.py --seed 1 --rate 10e9 --edge 20e-12 --low 0.125 --high 0.375 --periods 3 --start 1e-9 --name prbs7_12u5 --out benches/stimuli/prbs7_12u5.spice
	$(PYTHON) scripts/prbs.py --seed 1 --rate 10e9 --edge 20e-12 --low -0.02 --high 0.02 --periods 2 --start 1e-9 --name prbs7_40mv --out benches/stimuli/prbs7_40mv.spice

clean:
	rm -rf build

# testmode over mismatch samples at tt, each sample recorded, failures too
MISMATCH_SAMPLES ?= 30
MISMATCH_CORES ?= 8
MISMATCH_OUT := build/signoff/testmode_mismatch
testmode-mismatch: cosim
	signoff sim benches/mismatch/testmode.toml testmode --samples $(MISMATCH_SAMPLES) \
	  -j $(MISMATCH_CORES) --out $(MISMATCH_OUT); status=$$?; \
	  $(PYTHON) scripts/testmode_samples.py $(MISMATCH_OUT)/spec/testmode build/testmode_mismatch.txt \
	  --samples $(MISMATCH_SAMPLES) || status=1; exit $$status

# chain response at every corner
plots: layout eye
	for corner in tt ss_hot ss_cold ff_cold ff_hot; do signoff sim $(CONFIG) ac --corner $$corner > /dev/null; \
	  cp build/signoff/serlux.sim.ac/spec/ac/$$corner/ac.txt build/ac_$$corner.txt || exit 1; done
	$(PYTHON) scripts/plot_ac.py doc/ac_corners.png $(foreach corner,tt ss_hot ss_cold ff_cold ff_hot,$(corner)=build/ac_$(corner).txt)

# design aid: stage gains, poles and tail headroom, on the schematic since the drawn core's devices are renumbered
CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
stages: venv
	signoff sim $(CONFIG) stages --schematic --corner $(CORNERS) -j 5 --out build/signoff/stages

# the bias reference 20% and 40% high and 20% low, schematic
# signoff sim exits 1 on a missed row too, so every reference runs before the status is returned
references: venv
	status=0; for reference in 80u 120u 140u; do \
	  signoff sim $(CONFIG) stages tia_loop startup la_limit --schematic --corner $(CORNERS) --at iref=$$reference -j 5 \
	    --out build/signoff/reference_$$reference || status=1; done; exit $$status

# crossed corners of process, supply, temperature and passives, schematic
crossed: cosim
	signoff sim benches/crossed/crossed.toml ac noise stages tia_loop startup eye testmode -j 8 --out build/signoff/crossed

# largest average photocurrent with the eye open at tt and ss_hot, TIA core extracted
OVERLOAD_OUT := build/signoff/overload
OVERLOAD_PARALLEL ?= 4
overload: layout
	$(PYTHON) scripts/overload.py --folder $(OVERLOAD_OUT) --out build/overload.txt --parallel $(OVERLOAD_PARALLEL)

# real-number model: block fits and noise at every corner, then its long runs
MODEL_RUNS := build/signoff/model
model-runs: layout
	signoff sim $(CONFIG) model noise --corner $(CORNERS) -j 5 --out $(MODEL_RUNS)

model-prbs15: model-runs
	$(PYTHON) scripts/model_long.py prbs15 $(MODEL_RUNS) --out build/model_prbs15.txt

model-prbs31: model-runs
	$(PYTHON) scripts/model_long.py prbs31 $(MODEL_RUNS) --out build/model_prbs31.txt

model-wander: model-runs
	$(PYTHON) scripts/model_long.py wander $(MODEL_RUNS) --out build/model_wander.txt

# detector with Rs = 250 ohm and its refitted ctr, TIA core extracted
SENSITIVITY_OUT := build/signoff/sensitivity
sensitivity: layout
	signoff sim benches/sensitivity/rs250.toml ac noise eye model -j 5 --out $(SENSITIVITY_OUT)

# datasheet and its curves from one run folder, for example
# make datasheet RUN=build/signoff/serlux RUN_NAME="CI run of commit abc1234, TIA core extracted"
RUN ?= build/signoff/serlux
RUN_NETLIST ?= TIA core extracted
SENSITIVITY_NAME ?= make sensitivity, TIA core extracted
OVERLOAD_NAME ?= make overload, TIA core extracted
LONG_NAME ?= make model-prbs15, model-prbs31 and model-wander on the model fitted with the TIA core extracted
datasheet-plots: venv
	$(PYTHON) scripts/plot_ac.py doc/ac_corners.png $(foreach corner,tt ss_hot ss_cold ff_cold ff_hot,$(corner)=$(RUN)/spec/ac/$(corner)/ac.txt) \
	  --title "optical input to the next-stage input ($(RUN_NETLIST))"
	$(PYTHON) scripts/plot_eye.py $(RUN)/spec/eye/tt/eye.txt doc/eye_tt.png --title "10 Gb/s PRBS7, 25 uA pp, tt ($(RUN_NETLIST))"
	$(PYTHON) scripts/plot_eye.py $(RUN)/spec/eye/ss_hot/eye.txt doc/eye_ss_hot.png --title "10 Gb/s PRBS7, 25 uA pp, ss_hot ($(RUN_NETLIST))"
	$(PYTHON) scripts/plot_eye.py $(RUN)/spec/eye/tt/la_eye.txt doc/la_eye_tt.png --signal "v(outp) - v(outn)" \
	  --title "limiting amplifier output, 25 uA pp, tt ($(RUN_NETLIST))"
	$(PYTHON) scripts/plot_eye.py $(RUN)/spec/eye/ss_hot/la_eye.txt doc/la_eye_ss_hot.png --signal "v(outp) - v(outn)" \
	  --title "limiting amplifier output, 25 uA pp, ss_hot ($(RUN_NETLIST))"
	$(PYTHON) scripts/plot_noise.py doc/noise_density.png tt=$(RUN)/spec/noise/tt/noise.txt ss_hot=$(RUN)/spec/noise/ss_hot/noise.txt \
	  --title "input-referred noise density ($(RUN_NETLIST))"

datasheet: venv
	@test -n "$(RUN_NAME)" || { echo "datasheet: give RUN_NAME, what the run in $(RUN) was"; exit 1; }
	$(MAKE) --no-print-directory datasheet-plots RUN=$(RUN) RUN_NETLIST="$(RUN_NETLIST)"
	$(PYTHON) scripts/datasheet.py $(RUN) "$(RUN_NAME)" --sensitivity $(SENSITIVITY_OUT) --sensitivity-name "$(SENSITIVITY_NAME)" \
	  --overload build/overload.txt --overload-name "$(OVERLOAD_NAME)" --prbs15 build/model_prbs15.txt \
	  --prbs31 build/model_prbs31.txt --wander build/model_wander.txt --long-name "$(LONG_NAME)"
