# odira_core, odira_vi and odira_lobuf drawn by their KLayout scripts, and pictures of them for the documents

KLAYOUT ?= klayout
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := odira_core odira_vi odira_lobuf

.PHONY: layout layout-picture extracted

# The kit's PyCell library writes each preprocessed module to a fixed name in the
# temporary folder and deletes it after import, so two KLayout runs that share that
# folder (fault copies built side by side) can delete each other's file. Each tree
# therefore gives KLayout, and the extraction it calls, a temporary folder of its own.
LAYOUT_TMP := $(CURDIR)/build/tmp
layout layout-picture extracted: export TMPDIR := $(LAYOUT_TMP)

# the scripts are quick, so they run every time and a planted fault always reaches the GDS
layout:
	mkdir -p $(LAYOUT_TMP)
	for cell in $(DRAWN); do $(KLAYOUT) -zz -r layout/$$cell.py || exit 1; done

layout-picture: layout
	$(KLAYOUT) -zz -rd gds=build/layout/odira_core.gds -rd png=doc/odira_core_layout.png -r layout/picture.py
	$(KLAYOUT) -zz -rd gds=build/layout/odira_vi.gds -rd png=doc/odira_vi_layout.png -rd pixels=800 -r layout/picture.py
	$(KLAYOUT) -zz -rd gds=build/layout/odira_lobuf.gds -rd png=doc/odira_lobuf_layout.png -rd pixels=500 -r layout/picture.py

# the macro's benches simulate the drawn blocks from their extractions with the fingers merged back
extracted: layout
	for cell in $(DRAWN); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell && \
	  $(PYTHON) layout/merge_parallel.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done
