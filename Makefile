# kisrampcolumn build and test

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
SHELL := /bin/bash

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CODE ?=

.PHONY: all netlists top-check unit-tests signoff test convert code-check pending vrefp review-az review-sh review-1023 plot-conversion plot-noise datasheet-table
all: netlists top-check cosim logic-spice

netlists: $(NETLISTS)

# netlist one leaf cell
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# check the top level against its generator
top-check:
	@python3 scripts/gen_top.py | cmp -s - spice/kisrampcolumn.spice || \
		{ echo "spice/kisrampcolumn.spice differs from scripts/gen_top.py; run python3 scripts/gen_top.py spice/kisrampcolumn.spice" >&2; exit 1; }
	@echo "top-check: spice/kisrampcolumn.spice matches its generator"

# run the project's own tests
unit-tests:
	python3 -m pytest -q tests

# print the open items
pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending | sed 's/^/  /'

# sign off every configuration, whole
signoff: all
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

test: all unit-tests signoff

# check CODE before anything is built
code-check:
	@case "$(CODE)" in ''|*[!0-9]*) echo "convert: give CODE=N with N a whole number from 0 to 4095" >&2; exit 2;; esac
	@if [ "$(CODE)" -gt 4095 ]; then echo "convert: CODE=$(CODE) is outside 0 to 4095" >&2; exit 2; fi

# convert one code at tt
convert: code-check all
	signoff sim signoff/kisrampcolumn.toml conversion --corner tt --at code=$(CODE) -j 1 --out build/work/convert | tee build/convert.log
	@python3 scripts/conversion_error.py build/work/convert/spec/conversion/*/run.log > build/convert.txt
	@echo "convert: input $(CODE) LSB, $$(cat build/convert.txt | tr '\n' ' ')"

-include mk/*.mk

# compute VREFP once from the typical netlist
vrefp: all
	signoff sim signoff/kisrampcolumn.toml full_scale --corner tt -j 1 --out build/work/vrefp
	python3 scripts/vrefp.py build/work/vrefp/spec/full_scale/tt/run.log benches/vrefp.inc

# design review: 2 ns more on the az line, then on the sh line, at code 4070
REVIEW_CODE := 4070
build/review-plain.txt: all
	-signoff sim signoff/kisrampcolumn.toml conversion --corner tt --at code=$(REVIEW_CODE) -j 1 --out build/work/review-plain
	python3 scripts/conversion_error.py build/work/review-plain/spec/conversion/*/run.log > $@

review-az review-sh: review-%: build/review-plain.txt
	-signoff sim signoff/kisrampcolumn.toml conversion --corner tt --at code=$(REVIEW_CODE) --at $*_delay=2e-9 -j 1 --out build/work/review-$*
	python3 scripts/conversion_error.py build/work/review-$*/spec/conversion/*/run.log > build/review-$*.txt
	@python3 scripts/code_shift.py build/review-plain.txt build/review-$*.txt "$* line 2 ns late"

# design review: 1023.7 LSB at ss_hot must give 1023
review-1023:
	-signoff sim signoff/kisrampcolumn.toml conversion --corner ss_hot --at code=1023.2 -j 1 --out build/work/review-1023
	python3 scripts/conversion_error.py build/work/review-1023/spec/conversion/*/run.log | tee build/review-1023.txt
	@grep -qx 'code = 1023' build/review-1023.txt && echo "review-1023: 1023.7 LSB gave 1023" || { echo "review-1023: 1023.7 LSB did not give 1023" >&2; exit 1; }

# plot the code error of the eight conversions at every corner
PLOT_CODES := 21,555,1075,1590,2110,2630,3150,4070
PLOT_CORNERS := tt ss_hot ss_cold ff_cold
PLOT_JOBS ?= 4
plot-conversion: all
	@mkdir -p build/work
	@for corner in $(PLOT_CORNERS); do \
	  signoff sim signoff/kisrampcolumn.toml conversion --corner $$corner --at code=$(PLOT_CODES) -j $(PLOT_JOBS) \
	    --out build/work/conversion-$$corner > build/work/conversion-$$corner.txt 2>&1; \
	  echo "plot-conversion: $$corner done, see build/work/conversion-$$corner.txt"; \
	done
	PYTHONPATH=scripts python3 scripts/plot_conversion.py doc/conversion_error.png \
	  $(foreach corner,$(PLOT_CORNERS),'build/work/conversion-$(corner)/spec/conversion/$(corner)_code_*/run.log')

# plot the comparator's input-referred noise density at the slow hot corner
plot-noise: all
	signoff sim signoff/kisrampcolumn.toml comparator_noise --corner ss_hot --out build/work/noise-plot
	python3 scripts/plot_noise.py build/work/noise-plot/spec/comparator_noise/ss_hot/noise_density.txt ss_hot doc/comparator_noise_density.png

# write the performance table of the datasheet and the README from the last make test
datasheet-table:
	python3 scripts/datasheet_table.py --run build/signoff/kisrampcolumn signoff/kisrampcolumn.toml \
	  --run build/signoff/comparator_core signoff/comparator_core.toml --rst doc/performance.rst --readme README.md
