# Cell layouts

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout
LAYOUT_CELLS := $(filter-out shapes grounded,$(basename $(notdir $(wildcard layout/*.tcl))))
EXTRACTED_BUILD := build/extracted

.PHONY: layout layout-png

layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds) $(EXTRACTED_BUILD)/frontend.grounded.spice

# Run Magic in the build folder with a home of its own, so that an empty
# HOME does not stop it. A script error leaves no GDS behind.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/shapes.tcl mk/layout.mk
	@mkdir -p $(LAYOUT_BUILD)/home
	rm -f $@
	cd $(LAYOUT_BUILD) && HOME=$(CURDIR)/$(LAYOUT_BUILD)/home \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null \
	  | grep -v -e '^Moving label' -e '^   Generating output'
	@test -s $@ || { echo "no $@ written"; exit 1; }

# Ground the small couplings of the extracted front end
# The configurations simulate this netlist in place of Magic's own (cell key
# extracted), which signoff checks against the schematic.
$(EXTRACTED_BUILD)/frontend.grounded.spice: $(LAYOUT_BUILD)/frontend.gds build/spice/frontend.spice layout/grounded.tcl
	signoff extract layout/extract.toml frontend
	tclsh layout/grounded.tcl $(EXTRACTED_BUILD)/frontend.spice $@ vss 1e-16

# Draw the pictures for the documentation
layout-png: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds)
	for cell in $(LAYOUT_CELLS); do \
	  klayout -zz -r layout/picture.rb -rd gds=$(LAYOUT_BUILD)/$$cell.gds -rd png=doc/$${cell}_layout.png \
	    -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; \
	done
