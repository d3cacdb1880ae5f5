# Comparator design-review figures

COMPARATOR_OUT ?= build/work/comparator
COMPARATOR_SIM = signoff sim signoff/kisrampcolumn.toml

# signoff empties its --out folder, so the runs get a folder of their own
COMPARATOR_RUNS = $(COMPARATOR_OUT)/make

.PHONY: preamp-op inp-bend decision-path comparator-crossings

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

# print the held error and both loop margins at the crossings of the corners
# The passive crossings rerun the tt deck with the kit's wcs and bcs resistor,
# capacitor and HBT libraries, because a named corner can't mix them.
CROSSING_BENCHES = autozero_settling autozero_loop
CROSSING_FIGURES = held_error_lsb|phase_margin_deg|cm_phase_margin_deg
comparator-crossings: netlists
	@set -o pipefail; for bench in $(CROSSING_BENCHES); do \
	  for crossing in "ss_cold" "ff_cold --at vdd=3.0 --at temp=85 --at vddd=1.08"; do \
	    echo "$$bench at $$crossing"; \
	    $(COMPARATOR_SIM) $$bench --corner $$crossing --out $(COMPARATOR_RUNS) | awk 'NR == 1' \
	      | grep -oE '($(CROSSING_FIGURES))=[^,]+' || exit 1; \
	  done; \
	  $(COMPARATOR_SIM) $$bench --corner tt --out $(COMPARATOR_RUNS) > /dev/null || exit 1; \
	  for passives in wcs bcs; do \
	    echo "$$bench at tt with $$passives passives"; \
	    deck=$(COMPARATOR_RUNS)/spec/$$bench/tt; \
	    sed -e "s/res_typ/res_$$passives/; s/cap_typ/cap_$$passives/; s/hbt_typ/hbt_$$passives/" $$deck/run.sp > $$deck/$$passives.sp; \
	    printf "set num_threads=1\nosdi '$(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/psp103.osdi'\nosdi '$(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/psp103_nqs.osdi'\nosdi '$(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/r3_cmc.osdi'\nosdi '$(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/mosvar.osdi'\n" > $$deck/.spiceinit; \
	    (cd $$deck && ngspice -b $$passives.sp > $$passives.log 2>&1) || { echo "$$bench failed with $$passives passives, see $$deck/$$passives.log"; exit 1; }; \
	    grep -E '^($(CROSSING_FIGURES)) +=' $$deck/$$passives.log | tail -n 3 || exit 1; \
	  done; \
	done
