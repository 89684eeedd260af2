# ============================================================================
# Makefile  Sizing, netlists and layouts of the Dawnlog blocks
# ============================================================================

PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
PDK     ?= sky130A
MAGIC    = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
SIZES    = build/logpixel/sizes.tcl

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

build/gds/log_pixel.gds: layout/log_pixel.tcl layout/common.tcl $(SIZES)
	mkdir -p build/magic build/gds
	cd build/magic && SIZES=../logpixel/sizes.tcl $(MAGIC) ../../layout/log_pixel.tcl

build/gds/scds_column.gds: layout/scds_column.tcl layout/common.tcl $(SIZES)
	mkdir -p build/magic build/gds
	cd build/magic && SIZES=../logpixel/sizes.tcl $(MAGIC) ../../layout/scds_column.tcl

build/gds/pixel_column.gds: layout/pixel_column.tcl build/gds/log_pixel.gds build/gds/scds_column.gds
	mkdir -p build/magic build/gds
	cd build/magic && SIZES=../logpixel/sizes.tcl $(MAGIC) ../../layout/pixel_column.tcl
