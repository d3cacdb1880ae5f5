# Ramp group targets

RAMP_OUT := build/work/ramp
RAMP_SIM := signoff sim signoff/kisrampcolumn.toml

.PHONY: cap-bank ramp-settling ramp-corners power-up bank-corners injection switch-overlap test-ramp

# regenerate the bank schematic
cap-bank:
	python3 scripts/gen_cap_bank.py

# settling at the typical corner
ramp-settling: netlists
	$(RAMP_SIM) ramp_settling --corner tt --out $(RAMP_OUT)
	@grep -E '^[a-z_]+ = ' $(RAMP_OUT)/spec/ramp_settling/tt/run.log

# settling at the other corners, one at a time
ramp-corners: netlists
	@for corner in ss_hot ss_cold ff_cold; do \
	  echo "ramp-corners: $$corner"; \
	  $(RAMP_SIM) ramp_settling --corner $$corner --out $(RAMP_OUT) || exit 1; \
	done

# VDDA first, VDDD 10 us later, peak reference current
power-up: netlists
	$(RAMP_SIM) power_up --corner tt --out $(RAMP_OUT)

# full-scale step of the bank over the cap corners
bank-corners: netlists
	@for corner in tt ss_hot ff_cold; do \
	  echo "bank-corners: $$corner"; \
	  $(RAMP_SIM) ramp_settling --corner $$corner --out $(RAMP_OUT) > /dev/null || exit 1; \
	  grep -E '^fullscale_' $(RAMP_OUT)/spec/ramp_settling/$$corner/run.log || exit 1; \
	done

# SH injection on A and driver skew at the corners, then fast and hot at 3.0 V
injection: netlists
	@for corner in tt ss_hot ss_cold ff_cold; do \
	  echo "injection: $$corner"; \
	  $(RAMP_SIM) injection --corner $$corner --out $(RAMP_OUT)/injection > /dev/null || exit 1; \
	  grep -E '^(step_lsb|sh_skew|az_skew|skew_ns)' $(RAMP_OUT)/injection/spec/injection/$$corner/run.log || exit 1; \
	done
	@echo "injection: ff, 85 C, 3.0 V"
	@$(RAMP_SIM) injection --corner ff_cold --at temp=85 --at vdd=3.0 --at vddd=1.08 --out $(RAMP_OUT)/injection > /dev/null
	@grep -hE '^(step_lsb|sh_skew|az_skew|skew_ns)' $(RAMP_OUT)/injection/spec/injection/*/run.log

# highest pair of group switch gates over every select change, at the corners
switch-overlap: netlists
	@for corner in tt ss_hot ss_cold ff_cold; do \
	  echo "switch-overlap: $$corner"; \
	  $(RAMP_SIM) switch_overlap --corner $$corner --out $(RAMP_OUT)/overlap > /dev/null || exit 1; \
	  grep -E '^(overlap_v|ithrough_peak_ua|idle_na|plate_settle_ns)' $(RAMP_OUT)/overlap/spec/switch_overlap/$$corner/run.log || exit 1; \
	done

test-ramp:
	python3 -m pytest -q tests/test_ramp_cap_bank.py
