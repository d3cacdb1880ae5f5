# Design-review runs outside CI

CROSSINGS_CONFIG := review/crossings.toml
CROSSINGS_CORNERS ?= ff_hot_low ss_cold_bcs tt_wcs tt_bcs
CROSSINGS_BENCHES ?= autozero_settling autozero_loop comparator_decision ramp_settling pixel_settling
CROSSINGS_CODES ?= 1075 4070
CROSSINGS_OUT := build/crossings

.PHONY: crossings pixel-settling

# run the short benches and two conversions at every crossing
# A bench that fails or misses is written down and the runs go on.
crossings: all
	@mkdir -p $(CROSSINGS_OUT); : > $(CROSSINGS_OUT)/summary.txt
	@for corner in $(CROSSINGS_CORNERS); do \
	  for bench in $(CROSSINGS_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner -j 1 --out $(CROSSINGS_OUT)/$$bench-$$corner \
	      > $(CROSSINGS_OUT)/$$bench-$$corner.log 2>&1 || echo "$$bench $$corner: FAILED, see $(CROSSINGS_OUT)/$$bench-$$corner.log" >> $(CROSSINGS_OUT)/summary.txt; \
	    head -1 $(CROSSINGS_OUT)/$$bench-$$corner.log >> $(CROSSINGS_OUT)/summary.txt; \
	  done; \
	  for code in $(CROSSINGS_CODES); do \
	    echo "crossings: conversion of $$code at $$corner"; \
	    signoff sim $(CROSSINGS_CONFIG) conversion --corner $$corner --at code=$$code -j 1 --out $(CROSSINGS_OUT)/conversion-$$code-$$corner \
	      > $(CROSSINGS_OUT)/conversion-$$code-$$corner.log 2>&1 || echo "conversion $$code $$corner: FAILED, see $(CROSSINGS_OUT)/conversion-$$code-$$corner.log" >> $(CROSSINGS_OUT)/summary.txt; \
	    head -1 $(CROSSINGS_OUT)/conversion-$$code-$$corner.log >> $(CROSSINGS_OUT)/summary.txt; \
	  done; \
	done
	@cat $(CROSSINGS_OUT)/summary.txt

# settle the bench pixel onto the column and the bank at every corner
pixel-settling: netlists
	@set -o pipefail; for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim signoff/kisrampcolumn.toml pixel_settling --corner $$corner --out build/work/pixel-settling | head -1 || exit 1; \
	done
