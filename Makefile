KIT ?= sky130
BUILD := build/$(KIT)

.PHONY: all schematic layout designs test signoff clean

all: schematic layout

schematic:
	bin/ronotasizer schematic $(KIT) -out $(BUILD)/schematic

layout:
	bin/ronotasizer layout $(KIT)

# rewrite the committed schematics from the sizing dictionary
designs:
	bin/ronotasizer schematic $(KIT)

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/fdota_$(KIT).toml

clean:
	rm -rf build
