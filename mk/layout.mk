# bgr layout: the four leaves of bgr drawn in Magic by one script. Included by the top Makefile;
# run from the repository root.
#   make layout      build/layout/bgr_mirror.gds, bgr_core.gds, bgr_startup.gds, bgr_opamp.gds
#   make layout-png  docs/bgr_layout.png, the four leaves side by side (KLayout's Python module)
# The GDS is checked by `signoff run signoff/bgr.toml` (DRC, LVS, extraction, the VREF row).

PDK_ROOT   ?= /opt/pdk
MAGIC      ?= magic
PYTHON_EXE ?= python3
LAYOUT_GDS := $(foreach c,mirror core startup opamp,build/layout/bgr_$(c).gds)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# One Magic run draws all four; it reads the netlists (the core checks its unit counts). If a
# leaf fails, no GDS is kept, so that the set is never half old.
$(LAYOUT_GDS) &: layout/bgr.tcl layout/mirror.tcl layout/core.tcl layout/startup.tcl layout/opamp.tcl \
                 cells/bgr_core.spice cells/bgr_startup.spice cells/bgr_opamp.spice
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/bgr.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { grep -E '^(bgr_[a-z]+: |layout/bgr.tcl: )' build/layout/magic.log; rm -f $(LAYOUT_GDS); exit 1; }
	@grep -E '^bgr_[a-z]+: ' build/layout/magic.log

layout-png: $(LAYOUT_GDS) layout/bgr_png.py
	$(PYTHON_EXE) layout/bgr_png.py $(LAYOUT_GDS) docs/bgr_layout.png
