# dhotrio: tests, benches at one corner, and sign-off

PYTHON ?= python3
VENV := .venv
SIGNOFF := env PATH=$(abspath $(VENV))/bin:$$PATH signoff
CORNER ?= tt
RUNS := runs

.PHONY: all venv test lane model eye-plot training-plot signoff benches channel-plot hold-code-steps crossed-corners wire-loads wire-table area flow flow-plot clean

all: test

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy scikit-rf matplotlib pytest
	touch $@

venv: $(VENV)/.done

test: venv
	$(VENV)/bin/python -m pytest -q tests

# the main job: blocks, model, training in the logic, then the transistor lane at one corner
LANE_FIGURES := symbol_errors,symbols_checked,eye_ui,setup_margin_ps,hold_margin_ps,energy_pj_per_bit,l_ps,n_ps,edge_spread_ps,hold_code,eq_setting,lock,catch_margin_ps,margin_model_error_pct,catch_model_error_pct,cpu_s
lane: venv
	rm -rf build/runs/lane_$(CORNER)
	$(VENV)/bin/python benches/follow.py build/runs/lane_$(CORNER)/spec/lane/$(CORNER)/command.log $(LANE_FIGURES) -- \
	  $(SIGNOFF) sim signoff/dhotrio.toml lane --corner $(CORNER) --out build/runs/lane_$(CORNER)

# the model and the training at one corner, without the transistor lane
MODEL_FIGURES := l_ps_eq0,n_ps_eq0,trained_code,trained_eq,lock,cal_fail,cpu_s
model: venv
	rm -rf build/runs/model_$(CORNER)
	$(VENV)/bin/python benches/follow.py build/runs/model_$(CORNER)/spec/model/$(CORNER)/command.log $(MODEL_FIGURES) -- \
	  $(SIGNOFF) sim signoff/dhotrio.toml model --corner $(CORNER) --out build/runs/model_$(CORNER)

# the recovered-edge eye of the last `make lane` at that corner
eye-plot: venv
	$(VENV)/bin/python benches/eye_plot.py build/runs/lane_$(CORNER)/spec/lane/$(CORNER) doc/img/eye_$(CORNER).png

# errors against hold code for each eq, from the last `make model` at that corner
training-plot: venv
	$(VENV)/bin/python benches/training_plot.py build/runs/model_$(CORNER)/spec/model/$(CORNER) doc/img/training_$(CORNER).png

signoff: venv
	$(SIGNOFF) run signoff/dhotrio.toml

# design benches, recorded under runs/
BENCHES := comp_dc comp_ac comp_ramp delay clock_path sampler_demux late_symbol term startup
benches: venv
	mkdir -p $(RUNS)
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/dhotrio.toml $$bench --corner $(CORNER) --out build/runs/$$bench && \
	  $(VENV)/bin/python benches/record.py $$bench $(CORNER) build/runs/$$bench > $(RUNS)/$$bench.$(CORNER).txt || exit 1; \
	done

# clock must never stop while the code steps (1, 4, 6, 10, 63, 1) with cdr_en high
hold-code-steps: venv
	mkdir -p $(RUNS)
	$(SIGNOFF) sim signoff/dhotrio.toml hold_code_steps --corner $(CORNER) --out build/runs/hold_code_steps
	$(VENV)/bin/python benches/record.py hold_code_steps $(CORNER) build/runs/hold_code_steps > $(RUNS)/hold_code_steps.$(CORNER).txt

# each block's shortest bench at three crossed corners, side by side, recorded under runs/crossed/
JOBS ?= 4
crossed-corners: venv
	PATH=$(abspath $(VENV))/bin:$$PATH JOBS=$(JOBS) PYTHON=$(abspath $(VENV))/bin/python bash benches/corner_study.sh

# every bench that carries a row, at every corner with each local net's load doubled, recorded under runs/wire/
WIRE_BENCHES := lane model delay startup comp_dc comp_ac comp_ramp clock_path trip_margin late_symbol
WIRE_CORNERS := tt_double_wire ss_hot_double_wire ss_cold_double_wire ff_cold_double_wire
wire-loads: venv
	PATH=$(abspath $(VENV))/bin:$$PATH JOBS=$(JOBS) PYTHON=$(abspath $(VENV))/bin/python \
	  BENCHES="$(WIRE_BENCHES)" CROSSINGS="$(WIRE_CORNERS)" RECORDS=runs/wire bash benches/corner_study.sh

# every row at the nominal and the doubled wire load, from runs/ and runs/wire/, into doc/wire_loads.rst
wire-table: venv
	$(VENV)/bin/python -m model.wire_table

# area estimate from the netlists
area: venv
	$(VENV)/bin/python -m model.area

# the logic through the ASAP7 OpenROAD flow in build/flow, figures from the flow's reports
flow: venv
	$(VENV)/bin/python benches/flow.py

# the routed logic from the last `make flow`, drawn by KLayout's Python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
flow-plot:
	$(KLAYOUT_PYTHON) flow/plot.py build/flow/results/asap7/rx_logic/base/6_final.gds doc/img/flow_layout.png

channel-plot: venv
	$(VENV)/bin/python -m model.channel --plot doc/img/channel_loss.png

clean:
	rm -rf build
