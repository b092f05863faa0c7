# Gilbert core layout

VENV ?= build/venv
LAYOUT_PYTHON ?= $(VENV)/bin/python
LAYOUT_GDS := build/gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PARTS := $(addprefix $(LAYOUT_GDS)/,$(addsuffix .gds,$(shell python3 layout/parts.py --names)))

.PHONY: layout layout-png

# Draw the core from the kit's npn13G2 cell and the PCells below, solve its metal, and check the space
# beside its wide metal, which the kit's deck does not find (layout/spaces.py)
layout: $(LAYOUT_PARTS) layout/gilbert.py layout/metal.py layout/parts.py layout/spaces.py | $(VENV)/.installed
	OPENBLAS_NUM_THREADS=1 $(LAYOUT_PYTHON) layout/gilbert.py --parts $(LAYOUT_GDS) --out $(LAYOUT_GDS)/gilbert.gds
	klayout -b -r layout/spaces.py -rd gds=$(LAYOUT_GDS)/gilbert.gds -rd cell=gilbert

# Draw each PCell of layout/parts.py in its own KLayout run, one after another, because the kit's PCells
# are not safe in parallel
$(LAYOUT_PARTS) &: layout/pcell.py layout/parts.py mk/layout.mk
	mkdir -p $(LAYOUT_GDS)
	python3 layout/parts.py | while read cell pcell values; do \
		KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd pcell=$$pcell -rd cell=$$cell -rd "values=$$values" \
			-rd path=$(LAYOUT_GDS)/$$cell.gds -r layout/pcell.py || exit 1; \
	done

# Picture of the layout for the docs
layout-png: layout layout/render.py
	$(LAYOUT_PYTHON) layout/render.py $(LAYOUT_GDS)/gilbert.gds doc/layout.png
