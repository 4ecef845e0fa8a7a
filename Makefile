# ==============================================================================
# Makefile    build, test and sign-off targets of lithe-rx
# ==============================================================================
BUILD   ?= build
JOBS    ?= 4
CMAKE   ?= cmake
SIGNOFF ?= signoff
PYTHON  ?= python3

# a Python with klayout, for the layout plot
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) $(PYTHON))

# model margins beside the lane of a whole sign-off run
MARGIN_RUN  ?= $(BUILD)/signoff/lane/spec
MARGIN_OUT  ?= $(BUILD)/margins
MARGIN_BITS ?= 1000000

# plots and datasheet from a whole sign-off run, named as the documents cite it
REPORT_RUN      ?= $(BUILD)/signoff/lane
REPORT_RUN_NAME ?= sign-off run in $(REPORT_RUN)
AMI_FIGURES     ?= $(BUILD)/ami/load_test.txt
AMI_RUN_NAME    ?= AMI load test in $(AMI_FIGURES)

.PHONY: all tools model test check lane model-tt signoff wire-report crossed tables plots margins datasheet lane-standins ctle-sweep clean

all: tools

# ------------------------------------------------------------------------------
# C++ measurement code, channel check and link model
# ------------------------------------------------------------------------------
tools: model
	$(CMAKE) -S meas -B $(BUILD)/meas -DCMAKE_BUILD_TYPE=Release
	$(CMAKE) --build $(BUILD)/meas -j$(JOBS)
	$(CMAKE) -S tests/channel -B $(BUILD)/channel -DCMAKE_BUILD_TYPE=Release
	$(CMAKE) --build $(BUILD)/channel -j$(JOBS)

# the model Verilates rtl/ and links the measurement library; a build folder
# copied from another checkout (as a planted fault's copy is) keeps that
# checkout's cache, so it is built afresh
model:
	@grep -qsx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/model' $(BUILD)/model/CMakeCache.txt || rm -rf $(BUILD)/model
	$(CMAKE) -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	$(CMAKE) --build $(BUILD)/model -j$(JOBS)

test: tools
	ctest --test-dir $(BUILD)/meas --output-on-failure
	ctest --test-dir $(BUILD)/channel --output-on-failure
	ctest --test-dir $(BUILD)/model --output-on-failure
	bash tests/lane/cut_short.sh
	$(MAKE) ami-test

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
# the lane at the typical corner, while designing
lane: tools
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt

# the model's training at the typical corner, while designing
model-tt: tools
	$(SIGNOFF) sim signoff/lane.toml model --corner tt

# every bench at every corner, and the verdict
signoff: tools
	$(SIGNOFF) run signoff/lane.toml

check: test signoff

# every margin with single and doubled wire loads at tt, ss and ff, outside CI
wire-report: tools
	JOBS=$(JOBS) WIRE_BENCHES="$(WIRE_BENCHES)" WIRE_CORNERS="$(WIRE_CORNERS)" SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) \
		bash benches/wire_report.sh

# block benches at the crossed corners and the lane at the worst, outside CI
crossed: tools
	JOBS=$(JOBS) CROSSED_BENCHES="$(CROSSED_BENCHES)" CROSSED_CORNERS="$(CROSSED_CORNERS)" SIGNOFF=$(SIGNOFF) PYTHON=$(PYTHON) \
		bash benches/crossed.sh

# the model's training at every CTLE code at ss and tt, outside CI
ctle-sweep: tools
	JOBS=$(JOBS) CTLE_SWEEP_CODES="$(CTLE_SWEEP_CODES)" CTLE_SWEEP_CORNERS="$(CTLE_SWEEP_CORNERS)" \
		CTLE_SWEEP_OUT=$(BUILD)/ctle_sweep SIGNOFF=$(SIGNOFF) \
		LRX_MEAS=$(abspath $(BUILD))/meas/lrxmeas LRX_MODEL=$(abspath $(BUILD))/model/lrxmodel \
		bash benches/ctle_sweep.sh

# ------------------------------------------------------------------------------
# Generated tables and plots
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) tables/make_tables.py

plots: tools $(BUILD)/venv/bin/python
	ctest --test-dir $(BUILD)/channel -R channel_check
	$(BUILD)/venv/bin/python doc/plots/channel_loss.py $(BUILD)/channel/run/loss.txt
	$(BUILD)/venv/bin/python doc/plots/lane_eyes.py $(REPORT_RUN)/spec/lane/tt/slice "$(REPORT_RUN_NAME)"
	$(BUILD)/venv/bin/python doc/plots/training_trace.py $(REPORT_RUN)/spec/lane/tt/trace.csv doc/training_tt.png \
	    "$(REPORT_RUN_NAME)"
	$(PYTHON_EXE) doc/plots/layout_logic.py $(REPORT_RUN)/spec/flow/tt/orfs/results/asap7/lrx_top/base/6_final.gds

# bathtub and sensitivity on the model at every corner, after 'make signoff'
margins: tools $(BUILD)/venv/bin/python
	bash doc/plots/margin_runs.sh $(MARGIN_RUN) $(MARGIN_OUT) $(MARGIN_BITS) $(BUILD)/model/lrxmodel
	$(BUILD)/venv/bin/python doc/plots/margin_scan.py doc/margin_scan.png $(MARGIN_OUT) $(MARGIN_RUN)/lane \
	    "$(or $(MARGIN_RUN_NAME),sign-off run $(MARGIN_RUN))"

# the datasheet's tables from a whole sign-off run and the AMI load test
datasheet:
	$(PYTHON) doc/make_datasheet.py --run $(REPORT_RUN) --run-name "$(REPORT_RUN_NAME)" \
	    --ami $(AMI_FIGURES) --ami-name "$(AMI_RUN_NAME)"

$(BUILD)/venv/bin/python:
	$(PYTHON) -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install --quiet matplotlib numpy -r ami/requirements.txt

# ------------------------------------------------------------------------------
# IBIS-AMI model
# ------------------------------------------------------------------------------
.PHONY: ami ami-files ami-test

# the library, with the model built again as position-independent code
ami: model
	@grep -qsx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/ami' $(BUILD)/ami/CMakeCache.txt || rm -rf $(BUILD)/ami
	$(CMAKE) -S ami -B $(BUILD)/ami -DCMAKE_BUILD_TYPE=Release
	$(CMAKE) --build $(BUILD)/ami -j$(JOBS)

# a virtualenv made before pyibis-ami was required gets it here
$(BUILD)/venv/ami.stamp: $(BUILD)/venv/bin/python ami/requirements.txt
	$(BUILD)/venv/bin/pip install --quiet -r ami/requirements.txt
	touch $@

# lithe_rx.ami, lithe_rx.ibs and the library's parameter table from ami/lithe_rx.py
ami-files: $(BUILD)/venv/ami.stamp
	$(BUILD)/venv/bin/python ami/lithe_rx.py

# pyibis-ami loads the library and runs it on the project's channel and a lossier one
ami-test: ami $(BUILD)/venv/ami.stamp
	$(BUILD)/venv/bin/python tests/ami/ami_load_test.py --library $(BUILD)/ami/lithe_rx_x86_amd64.so \
	    --model $(BUILD)/model/lrxmodel --out $(BUILD)/ami


# ------------------------------------------------------------------------------
# Lane on behavioural stand-ins (development only, never signed off)
# ------------------------------------------------------------------------------
lane-standins: tools
	bash sim/lane_standins.sh $(STANDINS)

clean:
	rm -rf $(BUILD)
