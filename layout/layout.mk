LAYOUT_OUT := build/layout
LAYOUT_LEAVES := bitcell precharge write_driver sense_amp wordline_driver
LAYOUT_COLUMN_LEAVES := bitcell precharge write_driver sense_amp
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the rule script and the plot need the klayout module, which the kit's interpreter has
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-rules layout-plot

views: layout
test: layout-rules

layout: $(LAYOUT_OUT)/column.gds $(LAYOUT_OUT)/wordline_driver.gds

# magic ends a failed script with exit status 0, so the log is searched, the GDS must be new,
# and it is read back once, because one build here wrote a GDS that could not be read
define run_magic
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $(LAYOUT_OUT)/$(1).gds
	cd $(LAYOUT_OUT) && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$(1).tcl < /dev/null > $(1).log 2>&1
	@if grep -qi "^error" $(LAYOUT_OUT)/$(1).log || [ ! -s $(LAYOUT_OUT)/$(1).gds ]; then \
	  echo "layout of $(1) failed, see $(LAYOUT_OUT)/$(1).log"; exit 1; fi
	@$(LAYOUT_PYTHON) -c "import sys, klayout.db as db; db.Layout().read(sys.argv[1])" $(LAYOUT_OUT)/$(1).gds || \
	  { rm -f $(LAYOUT_OUT)/$(1).gds; echo "layout of $(1) wrote an unreadable GDS"; exit 1; }
endef

$(LAYOUT_LEAVES:%=$(LAYOUT_OUT)/%.gds): $(LAYOUT_OUT)/%.gds: layout/%.tcl layout/common.tcl
	$(call run_magic,$*)

$(LAYOUT_OUT)/column.gds: layout/column.tcl layout/common.tcl $(LAYOUT_COLUMN_LEAVES:%=$(LAYOUT_OUT)/%.gds)
	$(call run_magic,column)

layout-rules: $(LAYOUT_OUT)/column.gds
	$(LAYOUT_PYTHON) layout/rules.py $<

layout-plot: $(LAYOUT_OUT)/column.gds
	klayout -zz -r doc/make_layout_plot.py -rd gds=$< -rd png=doc/column_layout.png
