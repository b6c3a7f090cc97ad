layout_magic := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
all: layout

layout: build/layout/sram_core.gds

# Magic keeps its history under HOME, so it gets a private one in build. Magic exits with status 0
# even after an error in the script, so the GDS is removed first and checked afterwards.
build/layout/sram_core.gds: layout/sram_core.tcl layout/shapes.tcl layout/edges.txt
	@mkdir -p build/layout build/home
	@rm -f $@
	HOME=$(CURDIR)/build/home $(layout_magic) layout/sram_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "$@: Magic wrote no GDS"; exit 1; }

# the pictures in doc/, rebuilt by hand when a layout changes; the tall sense and write block is
# drawn narrower
picture_width := 1200
doc/sense_write_layout.png: picture_width := 320

doc/%_layout.png: build/layout/%.gds scripts/render_layout.py
	python3 scripts/render_layout.py $< $@ --width $(picture_width)

# the column periphery and the sense and write block, drawn in the core's frame
layout: build/layout/col_periphery.gds build/layout/sense_write.gds

build/layout/%.gds: layout/%.tcl layout/shapes.tcl layout/edges.txt
	@mkdir -p build/layout build/home
	@rm -f $@
	HOME=$(CURDIR)/build/home $(layout_magic) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$@: Magic wrote no GDS"; exit 1; }
