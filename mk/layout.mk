# vco_pair layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/vco_pair.gds

# Run Magic in the build folder with a home of its own, so that an empty
# HOME does not stop it. A script error leaves no GDS behind.
$(LAYOUT_BUILD)/vco_pair.gds: layout/vco_pair.tcl layout/shapes.tcl mk/layout.mk
	@mkdir -p $(LAYOUT_BUILD)/home
	rm -f $@
	cd $(LAYOUT_BUILD) && HOME=$(CURDIR)/$(LAYOUT_BUILD)/home \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vco_pair.tcl </dev/null \
	  | grep -v -e '^Moving label' -e '^   Generating output'
	@test -s $@ || { echo "no $@ written"; exit 1; }

# Draw the picture for the documentation
layout-png: $(LAYOUT_BUILD)/vco_pair.gds
	klayout -zz -r layout/vco_pair_png.rb -rd gds=$< -rd png=doc/vco_pair_layout.png \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
