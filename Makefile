KITS := sky130 sg13g2
# the blocks that make builds: both, or the one that KIT names
BLOCKS := $(or $(KIT),$(KITS))
KIT ?= sky130
BUILD := build/$(KIT)
TABLES := $(shell bin/ronotasizer tables $(KITS))
PLOTS ?= doc/tables
DATASHEET ?= doc/fdota_$(KIT)

.PHONY: all sizing schematic layout designs tables plots extracted compare test signoff clean FORCE

all: schematic layout

schematic: $(BLOCKS:%=schematic-%)

layout: $(BLOCKS:%=layout-%)

# a kit that has no description is named by the tool, so these stay pattern rules
schematic-%: FORCE
	bin/ronotasizer schematic $* -out build/$*/schematic

layout-%: FORCE
	bin/ronotasizer layout $*

# size fdota from the locked table, with the guard-band rounds on the extracted layout
sizing: tables
	bin/ronotasizer size signoff/fdota_$(KIT).limits.toml -config signoff/fdota_$(KIT).toml -out $(BUILD)/sizer

# rewrite the committed sizing and schematics from the sizer's last run
designs:
	cp $(BUILD)/sizer/sizing.tcl $(BUILD)/sizer/predicted.tsv designs/fdota_$(KIT)/
	bin/ronotasizer schematic $(KIT)

# one ngspice run for each kit, device and corner; run with -j
tables: $(TABLES)

define kit_tables
build/tables/$(1)/%.tsv: kits/$(1).tcl lib/ronotasizer/characterise.tcl lib/ronotasizer/kit.tcl
	bin/ronotasizer characterise $(1) $$(firstword $$(subst _, ,$$*)) $$(patsubst $$(firstword $$(subst _, ,$$*))_%,%,$$*) > /dev/null
endef
$(foreach kit,$(KITS),$(eval $(call kit_tables,$(kit))))

# the table plots of the reference manual
plots: tables
	bin/ronotasizer plot sky130 -out $(PLOTS)
	bin/ronotasizer plot sg13g2 -out $(PLOTS)

# AC and noise of the extracted layout at tt, for the datasheet
extracted: schematic-$(KIT) layout-$(KIT)
	signoff extract signoff/fdota_$(KIT).toml
	bin/ronotasizer extracted $(KIT) -out $(DATASHEET)

# predicted figures against those of the last sign-off
compare:
	bin/ronotasizer compare $(KIT)

test: tables
	tclsh tests/all.tcl

signoff: schematic-$(KIT) layout-$(KIT)
	signoff run signoff/fdota_$(KIT).toml

clean:
	rm -rf build

FORCE:
