# sequencer views, testbench and smoke decks

SEQUENCER_KIT      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIBERTY  = $(SEQUENCER_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# the d_cosim bridges take each corner's timing from the kit's library at that supply
SEQUENCER_LIBERTY_typ  = $(SEQUENCER_LIBERTY)
SEQUENCER_LIBERTY_slow = $(SEQUENCER_KIT)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
SEQUENCER_LIBERTY_fast = $(SEQUENCER_KIT)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
SEQUENCER_COSIM    = $(foreach library,typ slow fast,$(SEQUENCER_BUILD)/sequencer_cosim_$(library).spice)
SEQUENCER_CELLS    = $(SEQUENCER_KIT)/spice/sg13g2_stdcell.spice
SEQUENCER_SPICEINIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
SEQUENCER_BUILD    = build/sequencer
SEQUENCER_RTL      = rtl/sequencer.sv
SEQUENCER_TB       = tests/cases/sequencer_tb.sv

SEQUENCER_KIT_CHECK = test -f "$(SEQUENCER_LIBERTY)" -a -f "$(SEQUENCER_CELLS)" || \
	{ echo "sequencer: kit not found, PDK_ROOT is '$(PDK_ROOT)'" >&2; exit 1; }

# dfflibmap maps the reset-to-one flops onto dfrbpq with inverters, because
# the kit's only flop with a set input is a scan flop marked dont_use. The RTL
# is read by Yosys's own frontend, because read_slang turns a latch with reset
# into a plain latch behind reset logic, which dfflibmap cannot put on dllrq
SEQUENCER_SYNTH = \
	read_liberty -lib $(SEQUENCER_LIBERTY); \
	read_verilog -sv $(SEQUENCER_RTL); \
	hierarchy -check -top sequencer; \
	synth -flatten -top sequencer; \
	dfflibmap -liberty $(SEQUENCER_LIBERTY); \
	abc -liberty $(SEQUENCER_LIBERTY); \
	opt_merge -share_all; \
	opt_clean -purge; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean; \
	check -assert; \
	select -assert-none t:sg13g2_dlhq_1 t:sg13g2_dlhrq_1 t:sg13g2_dlhr_1 t:sg13g2_dllr_1 t:$$_*; \
	stat -liberty $(SEQUENCER_LIBERTY); \
	write_json $(SEQUENCER_BUILD)/sequencer_gates.json; \
	write_verilog -noattr $(SEQUENCER_BUILD)/sequencer_gates.v

# the netlist again with every kit cell replaced by its Liberty function
SEQUENCER_FLATTEN = \
	read_liberty -ignore_miss_func $(SEQUENCER_LIBERTY); \
	read_verilog $(SEQUENCER_BUILD)/sequencer_gates.v; \
	hierarchy -check -top sequencer; \
	flatten; \
	opt_clean; \
	write_verilog -noattr $(SEQUENCER_BUILD)/sequencer_functional.body.v

.PHONY: logic sequencer-bench sequencer-test sequencer-smoke

logic: $(SEQUENCER_COSIM) $(SEQUENCER_BUILD)/sequencer_gates.spice

$(SEQUENCER_BUILD):
	mkdir -p $@

# d_cosim view
$(SEQUENCER_BUILD)/sequencer_cosim.vvp: $(SEQUENCER_RTL) rtl/sequencer_cosim.sv | $(SEQUENCER_BUILD)
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

$(SEQUENCER_BUILD)/sequencer_cosim_%.spice: $(SEQUENCER_BUILD)/sequencer_cosim.vvp scripts/sequencer_cosim.py
	@$(SEQUENCER_KIT_CHECK)
	@test -f "$(SEQUENCER_LIBERTY_$*)" || { echo "sequencer: no Liberty for '$*'" >&2; exit 1; }
	python3 scripts/sequencer_cosim.py --liberty $(SEQUENCER_LIBERTY_$*) --cells $(SEQUENCER_CELLS) \
		--vvp $< --output $@

# kit-cell view
$(SEQUENCER_BUILD)/sequencer_gates.json $(SEQUENCER_BUILD)/sequencer_gates.v &: $(SEQUENCER_RTL) rtl/logic.mk | $(SEQUENCER_BUILD)
	@$(SEQUENCER_KIT_CHECK)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_BUILD)/yosys.log -p '$(SEQUENCER_SYNTH)'

$(SEQUENCER_BUILD)/sequencer_gates.spice: $(SEQUENCER_BUILD)/sequencer_gates.json scripts/sequencer_to_spice.py
	python3 scripts/sequencer_to_spice.py --netlist $< --cells $(SEQUENCER_CELLS) --output $@

$(SEQUENCER_BUILD)/sequencer_functional.v: $(SEQUENCER_BUILD)/sequencer_gates.v
	TMPDIR=/tmp yosys -q -p '$(SEQUENCER_FLATTEN)'
	{ echo '`timescale 1ps / 1ps'; cat $(SEQUENCER_BUILD)/sequencer_functional.body.v; } > $@
	rm -f $(SEQUENCER_BUILD)/sequencer_functional.body.v

# testbench on the RTL, then on the mapped netlist; each run prints its figures
# and exits non-zero only when it could not finish
sequencer-bench: $(SEQUENCER_BUILD)/sequencer_functional.v
	iverilog -g2012 -Wall -s sequencer_tb -o $(SEQUENCER_BUILD)/sequencer_tb.vvp $(SEQUENCER_RTL) $(SEQUENCER_TB)
	vvp -n $(SEQUENCER_BUILD)/sequencer_tb.vvp > $(SEQUENCER_BUILD)/sequencer_tb.log || \
		{ cat $(SEQUENCER_BUILD)/sequencer_tb.log; exit 1; }
	cat $(SEQUENCER_BUILD)/sequencer_tb.log
	iverilog -g2012 -s sequencer_tb -o $(SEQUENCER_BUILD)/sequencer_tb_gates.vvp $< $(SEQUENCER_TB)
	vvp -n $(SEQUENCER_BUILD)/sequencer_tb_gates.vvp > $(SEQUENCER_BUILD)/sequencer_tb_gates.log || \
		{ cat $(SEQUENCER_BUILD)/sequencer_tb_gates.log; exit 1; }
	cat $(SEQUENCER_BUILD)/sequencer_tb_gates.log

# the same, failing on any miss
sequencer-test: sequencer-bench
	@for log in $(SEQUENCER_BUILD)/sequencer_tb.log $(SEQUENCER_BUILD)/sequencer_tb_gates.log; do \
		grep -qx "failures = 0" $$log && grep -qx "unknown_outputs = 0" $$log || \
			{ echo "sequencer-test: misses in $$log" >&2; exit 1; }; \
	done

# ngspice decks of both views, each in its own folder with the kit's .spiceinit
sequencer-smoke: logic
	@for view in cosim gates; do \
		folder=$(SEQUENCER_BUILD)/smoke_$$view; \
		mkdir -p $$folder && cp $(SEQUENCER_SPICEINIT) $$folder/ || exit 1; \
		( cd $$folder && ROOT=$(CURDIR) PDK=ihp-sg13g2 /usr/bin/time -f "cpu_s = %U" -o cpu.txt \
			ngspice -b ../../../tests/cases/sequencer_$${view}_smoke.sp > run.log 2>&1 ); \
		status=$$?; \
		echo "$$view view:"; grep -E "^[a-z0-9_]+ = " $$folder/run.log; cat $$folder/cpu.txt; \
		if [ $$status -ne 0 ] || grep -qiE "error|failed|abort" $$folder/run.log; then \
			echo "sequencer-smoke: $$view view failed, see $$folder/run.log" >&2; exit 1; fi; \
	done
