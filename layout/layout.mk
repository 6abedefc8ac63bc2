LAYOUT_BUILD := build/layout
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: $(addprefix $(LAYOUT_BUILD)/,$(addsuffix .mag,$(LAYOUT_CELLS)))

# DRAWN CELLS
# Each script draws one cell in batch and writes it with its generated devices into build/layout.
$(LAYOUT_BUILD)/%.mag: layout/%.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
		> $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -f $@ || { cat $(LAYOUT_BUILD)/$*.log; echo "layout.mk: magic did not write $@"; exit 1; }
