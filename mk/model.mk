# Real-number model of the column: harness build, runs and plots

MODEL_SOURCES := rtl/adc_ctrl.sv model/column_model.sv model/model_harness.sv
MODEL_HARNESS := build/model/model_harness
MODEL_SIM := signoff sim signoff/kisrampcolumn.toml
MODEL_OUT := build/work/model
LINEARITY_SAMPLES ?= 200
DIFFERENCE ?=

.PHONY: model model-convert linearity-run plot-linearity

all: model

model: $(MODEL_HARNESS)

# build the harness around adc_ctrl and the model
$(MODEL_HARNESS): $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -O3 -Wno-fatal -Wno-lint -Wno-style -j 1 --top-module model_harness \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" -Mdir build/model/obj -o model_harness \
		$(MODEL_SOURCES) > build/model/build.log 2>&1 || { tail -20 build/model/build.log >&2; exit 1; }
	cp build/model/obj/model_harness $@
