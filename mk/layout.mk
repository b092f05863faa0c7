# Gilbert core layout

VENV ?= build/venv
LAYOUT_PYTHON ?= $(VENV)/bin/python
LAYOUT_GDS := build/gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_PARTS := $(addprefix $(LAYOUT_GDS)/,rppd_re.gds rppd_rq.gds rppd_load.gds cmim_ce.gds nmos_tail.gds)

.PHONY: layout layout-png

# Draw the core from the kit's npn13G2 cell and the PCells below, and print the trunk squares
layout: $(LAYOUT_PARTS) layout/gilbert.py | $(VENV)/.installed
	$(LAYOUT_PYTHON) layout/gilbert.py --parts $(LAYOUT_GDS) --out $(LAYOUT_GDS)/gilbert.gds

# Draw each PCell in its own KLayout run, one after another, because the kit's PCells are not safe in parallel
$(LAYOUT_PARTS) &: layout/pcell.py mk/layout.mk
	mkdir -p $(LAYOUT_GDS)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd pcell=rppd -rd cell=rppd_re -rd "values=w=16u;l=1.055u;b=0" \
		-rd path=$(LAYOUT_GDS)/rppd_re.gds -r layout/pcell.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd pcell=rppd -rd cell=rppd_rq -rd "values=w=16u;l=1.06u;b=0" \
		-rd path=$(LAYOUT_GDS)/rppd_rq.gds -r layout/pcell.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd pcell=rppd -rd cell=rppd_load -rd "values=w=8u;l=7.42u;b=0" \
		-rd path=$(LAYOUT_GDS)/rppd_load.gds -r layout/pcell.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd pcell=cmim -rd cell=cmim_ce -rd "values=w=23.5u;l=23.5u" \
		-rd path=$(LAYOUT_GDS)/cmim_ce.gds -r layout/pcell.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -rd pcell=nmosHV -rd cell=nmos_tail -rd "values=w=1400u;l=0.5u;ng=28" \
		-rd path=$(LAYOUT_GDS)/nmos_tail.gds -r layout/pcell.py

# Picture of the layout for the docs
layout-png: layout layout/render.py
	$(LAYOUT_PYTHON) layout/render.py $(LAYOUT_GDS)/gilbert.gds doc/layout.png
