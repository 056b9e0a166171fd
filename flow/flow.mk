# sequencer through the stock OpenROAD flow, then each timing corner on its own

FLOW_BUILD   = build/flow
FLOW_WORK    = $(CURDIR)/$(FLOW_BUILD)
FLOW_RESULTS = $(FLOW_BUILD)/results/ihp-sg13g2/sequencer/base
FLOW_LOGS    = $(FLOW_BUILD)/logs/ihp-sg13g2/sequencer/base
FLOW_INPUTS  = rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl \
	flow/make_tracks.tcl flow/fastroute.tcl flow/flow.mk
FLOW_CORES  ?= 2
FLOW_KIT     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
FLOW_RCX     = $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

# the flow's extraction rules have one corner, so they are scaled by the spread
# between the kit's max, nominal and min Magic rule sets as measured on this
# layout (capacitance +12 % and -13 %, resistance 2 % either way)
FLOW_LIBERTY_slow = $(FLOW_KIT)/sg13g2_stdcell_slow_1p08V_125C.lib
FLOW_LIBERTY_fast = $(FLOW_KIT)/sg13g2_stdcell_fast_1p32V_m40C.lib
FLOW_RES_slow     = 1.02
FLOW_CAP_slow     = 1.12
FLOW_RES_fast     = 0.98
FLOW_CAP_fast     = 0.87

.PHONY: flow

flow: $(FLOW_BUILD)/slack_slow.txt $(FLOW_BUILD)/slack_fast.txt
	python3 flow/report.py --route $(FLOW_LOGS)/5_2_route.json \
		--slow $(FLOW_BUILD)/slack_slow.txt --fast $(FLOW_BUILD)/slack_fast.txt

# the stock flow tracks no change of its own configuration, so a change of any
# input reruns it from synthesis; it stops before its LVS, which fails as installed
$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	@test -d "$(FLOW_HOME)" -a -d "$(PDK_ROOT)" || \
		{ echo "flow: FLOW_HOME '$(FLOW_HOME)' or PDK_ROOT '$(PDK_ROOT)' not found" >&2; exit 1; }
	rm -rf $(FLOW_BUILD)/results $(FLOW_BUILD)/logs $(FLOW_BUILD)/reports $(FLOW_BUILD)/objects
	mkdir -p $(FLOW_BUILD)
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) finish > $(FLOW_BUILD)/orfs.log 2>&1 || \
		{ tail -30 $(FLOW_BUILD)/orfs.log >&2; echo "flow: stock flow failed, see $(FLOW_BUILD)/orfs.log" >&2; exit 1; }
	@test -f $@ || { echo "flow: the stock flow left no $@" >&2; exit 1; }

$(FLOW_BUILD)/slack_%.txt: $(FLOW_RESULTS)/6_final.odb flow/corner_sta.tcl
	rm -f $@
	SEQUENCER_CORNER=$* SEQUENCER_LIBERTY=$(FLOW_LIBERTY_$*) SEQUENCER_RES_FACTOR=$(FLOW_RES_$*) \
	SEQUENCER_CAP_FACTOR=$(FLOW_CAP_$*) \
	SEQUENCER_RESULTS=$(FLOW_RESULTS) SEQUENCER_SDC=flow/constraint.sdc SEQUENCER_RCX_RULES=$(FLOW_RCX) \
	SEQUENCER_SLACK=$(FLOW_BUILD)/sta_$*.txt \
		openroad -no_init -no_splash -exit flow/corner_sta.tcl > $(FLOW_BUILD)/sta_$*.log 2>&1 || \
		{ tail -20 $(FLOW_BUILD)/sta_$*.log >&2; echo "flow: timing at $* failed" >&2; exit 1; }
	mv $(FLOW_BUILD)/sta_$*.txt $@
