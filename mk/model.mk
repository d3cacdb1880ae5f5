# Real-number model of the column: harness build, runs and plots

MODEL_SOURCES := rtl/adc_ctrl.sv model/column_model.sv model/model_harness.sv
MODEL_HARNESS := build/model/model_harness
MODEL_SIM := signoff sim signoff/kisrampcolumn.toml
MODEL_OUT := build/work/model
LINEARITY_SAMPLES ?= 200

.PHONY: model model-convert linearity-run plot-linearity column-agreement

all: model

model: $(MODEL_HARNESS)

# build the harness around adc_ctrl and the model
$(MODEL_HARNESS): $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -O3 -Wno-fatal -Wno-lint -Wno-style -j 1 --top-module model_harness \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" -Mdir build/model/obj -o model_harness \
		$(MODEL_SOURCES) > build/model/build.log 2>&1 || { tail -20 build/model/build.log >&2; exit 1; }
	cp build/model/obj/model_harness $@

# extract the model's parameters at tt
MODEL_PARAMETERS := build/model/column_parameters.txt
$(MODEL_PARAMETERS): $(NETLISTS) $(LAYOUT_GDS) benches/vrefp.inc benches/bank_ladder.sp benches/column_sweep.sp \
		benches/column_trip.sp benches/column_linearity.sp scripts/column_blocks.py scripts/model_parameters.py
	$(MODEL_SIM) model_parameters --corner tt --out $(MODEL_OUT)/parameters
	cp $(MODEL_OUT)/parameters/spec/model_parameters/tt/column_parameters.txt $@

# convert one input of CODE + 0.5 LSB on the model at tt
model-convert: code-check model $(MODEL_PARAMETERS)
	@python3 scripts/model_convert.py $(MODEL_PARAMETERS) $(CODE).5

# run the mismatch columns and plot the worst one's DNL and INL
LINEARITY_PNG := doc/linearity_tt.png
linearity-run: model netlists
	-$(MODEL_SIM) linearity --corner tt --samples $(LINEARITY_SAMPLES) --out $(MODEL_OUT)/linearity

plot-linearity: linearity-run
	PYTHONPATH=scripts python3 scripts/plot_linearity.py '$(MODEL_OUT)/linearity/spec/linearity/tt_sample_*/transitions.txt' $(LINEARITY_PNG)

# compare the linearity bench's bends and residuals at tt with those of the separate block runs
column-agreement: model netlists
	$(MODEL_SIM) model_parameters --corner tt --out $(MODEL_OUT)/parameters
	$(MODEL_SIM) linearity --corner tt --samples 0 --out $(MODEL_OUT)/nominal
	PYTHONPATH=scripts python3 scripts/column_agreement.py $(MODEL_OUT)/parameters/spec/model_parameters/tt/column_parameters.txt \
		$(MODEL_OUT)/nominal/spec/linearity/tt/column_parameters.txt
