# ------------------------------------------------------------------
# block_fake_flow.mk   stand-in flow Makefile for block.test
# ------------------------------------------------------------------
RESULTS = $(WORK_HOME)/results/ihp-sg13g2/frame/$(FLOW_VARIANT)
LOGS    = $(WORK_HOME)/logs/ihp-sg13g2/frame/$(FLOW_VARIANT)
FINAL   = 6_final.odb 6_final.gds 6_final.v 6_final.sdc 6_final.spef

.PHONY: synth floorplan place cts route finish run

# FAKE_FAIL names the stage that fails, and FAKE_MISSING a result that
# finish leaves out.
synth floorplan place cts route finish:
	@mkdir -p $(RESULTS) $(LOGS)
	@echo "$(DESIGN_CONFIG) $(WORK_HOME) $(FLOW_VARIANT) $(NUM_CORES)" >> $(WORK_HOME)/fake_calls
	@echo "$(FLOW_HOME)/scripts/flow.sh 9_$@ $@"
	@echo "fake step $@" > $(LOGS)/9_$@.log
	@if [ "$(FAKE_FAIL)" = "$@" ]; then echo "fake failure in $@" >> $(LOGS)/9_$@.log; exit 2; fi
	@if [ "$@" = finish ]; then \
	    for name in $(filter-out $(FAKE_MISSING),$(FINAL)); do echo fake > $(RESULTS)/$$name; done; \
	fi

# The timing run prints FAKE_FIGURES, or fails when FAKE_RUN_FAIL is set.
run:
	@if [ -n "$(FAKE_RUN_FAIL)" ]; then echo "fake timing failure"; exit 1; fi
	@cat $(FAKE_FIGURES)
