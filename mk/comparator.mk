# Comparator design-review figures

COMPARATOR_OUT ?= build/work/comparator
COMPARATOR_SIM = signoff sim signoff/kisrampcolumn.toml

# signoff empties its --out folder, so the runs get a folder of their own
COMPARATOR_RUNS = $(COMPARATOR_OUT)/make

.PHONY: preamp-op inp-bend decision-path

# print preamp gain, auto-zero level and tail headroom at 3.0 V
preamp-op: netlists
	@set -o pipefail; for corner in ss_cold ss_hot; do \
	  echo "preamp operating point at $$corner"; \
	  $(COMPARATOR_SIM) autozero_loop --corner $$corner --out $(COMPARATOR_RUNS) | awk 'NR == 1' \
	    | grep -oE '(preamp_gain|az_level|tail_vsd)=[^,]+' || exit 1; \
	done

# print the gate-charge bend of INP over a 1 V sweep of A
# The bench also judges the held error, so its exit status is left aside here.
inp-bend: netlists
	@echo "INP bend at tt"; \
	  $(COMPARATOR_SIM) autozero_settling --corner tt --out $(COMPARATOR_RUNS) | awk 'NR == 1' \
	    | grep -oE '(inp_gain|inp_bend_lsb)=[^,]+'

# print the strobe request to DEC_L time at 0.5 LSB overdrive, within 45 ns at every corner
decision-path: netlists
	@mkdir -p $(COMPARATOR_OUT); set -o pipefail; for corner in tt ss_hot ss_cold ff_cold; do \
	  echo "decision path at $$corner"; \
	  $(COMPARATOR_SIM) decision_path --corner $$corner --out $(COMPARATOR_RUNS) | awk 'NR == 1' \
	    | grep -oE '(rise_ns|fall_ns|path_ns)=[^,]+' > $(COMPARATOR_OUT)/path.txt || exit 1; \
	  cat $(COMPARATOR_OUT)/path.txt; \
	  awk -F= '/path_ns/ { if ($$2 + 0 > 45) { print "path over 45 ns"; exit 1 } }' $(COMPARATOR_OUT)/path.txt || exit 1; \
	done
