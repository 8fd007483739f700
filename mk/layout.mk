# odira_core and odira_lobuf drawn by their KLayout scripts, and pictures of them for the documents

KLAYOUT ?= klayout
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-picture extracted

# the script is quick, so it runs every time and a planted fault always reaches the GDS
layout:
	$(KLAYOUT) -zz -r layout/odira_core.py
	$(KLAYOUT) -zz -r layout/odira_lobuf.py

layout-picture: layout
	$(KLAYOUT) -zz -rd gds=build/layout/odira_core.gds -rd png=doc/odira_core_layout.png -r layout/picture.py
	$(KLAYOUT) -zz -rd gds=build/layout/odira_lobuf.gds -rd png=doc/odira_lobuf_layout.png -rd pixels=500 -r layout/picture.py

# the macro's benches simulate the drawn blocks from their extractions with the fingers merged back
extracted: layout
	$(SIGNOFF) extract signoff/odira_core.toml odira_core
	$(PYTHON) layout/merge_parallel.py build/extracted/odira_core.spice build/extracted/odira_core_merged.spice
	$(SIGNOFF) extract signoff/odira_lobuf.toml odira_lobuf
	$(PYTHON) layout/merge_parallel.py build/extracted/odira_lobuf.spice build/extracted/odira_lobuf_merged.spice
