# ============================================================================
# Makefile  Sizing, netlists and layouts of the Dawnlog blocks
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
JOBS     ?= 2
export PDK_ROOT PDK

PYTHON_BASE ?= $(shell command -v python3.11 || ls /root/.pyenv/versions/3.11*/bin/python3.11 2>/dev/null | head -n 1 || command -v python3)
VENV     = .venv
PYTHON   = $(VENV)/bin/python
DAWNLOG  = $(VENV)/bin/dawnlog
MAGIC    = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
SIZES    = build/logpixel/sizes.tcl
CELLS    = log_pixel scds_column column_bias pixel_column
GDS      = $(foreach cell,$(CELLS),build/gds/$(cell).gds)

.PHONY: all build cells layouts test characterise fingers mismatch noise crossings tolerance fpn \
        fpn_groups clean

all: build layouts

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/stamp: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Sizing and netlists
# ----------------------------------------------------------------------------

build: $(SIZES)

$(SIZES): designs/logpixel.toml dawnlog/*.py dawnlog/data/devices.toml $(VENV)/stamp
	$(DAWNLOG) build designs/logpixel.toml

# Committed schematics and benches, held equal to the built ones by sign-off
cells: $(SIZES)
	cp build/cells/*.spice cells/
	cp build/benches/*.sp benches/

characterise: $(VENV)/stamp
	OPENBLAS_NUM_THREADS=1 $(DAWNLOG) characterise designs/logpixel.toml \
	    --limits signoff/linebuf.limits.toml --jobs $(JOBS)

# Only the block's multi-finger devices, each at its own finger count, when
# a size changes; the rest of the table stays as it is
fingers: $(VENV)/stamp
	OPENBLAS_NUM_THREADS=1 $(DAWNLOG) characterise designs/logpixel.toml --fingers \
	    --limits signoff/linebuf.limits.toml --jobs $(JOBS)

# Mismatch laws alone, from the committed schematics, and the separate
# 40-instance run; report in build/characterise/mismatch/report.txt
mismatch: $(VENV)/stamp
	OPENBLAS_NUM_THREADS=1 $(DAWNLOG) characterise designs/logpixel.toml \
	    --mismatch-only --jobs $(JOBS)

# Slope testbench on the extracted column at the locked and crossing corners,
# outside CI, beside its prediction in build/crossings/report.txt
crossings: all
	$(PYTHON) -m dawnlog.crossings --jobs $(JOBS)

# Shot noise of one pixel at every corner, reported in build/noise/report.txt
noise: $(SIZES)
	$(DAWNLOG) noise designs/logpixel.toml --jobs $(JOBS)

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts: $(GDS)

# Magic reports an error in a script and still exits 0, so the GDS is
# removed first and its absence afterwards fails the build
define magic_layout
	mkdir -p build/magic build/gds
	rm -f $@
	cd build/magic && SIZES=../logpixel/sizes.tcl $(MAGIC) ../../layout/$(1).tcl
	test -s $@ || { echo "Magic did not write $@" >&2; exit 1; }
endef

build/gds/log_pixel.gds: layout/log_pixel.tcl layout/common.tcl $(SIZES)
	$(call magic_layout,log_pixel)

build/gds/scds_column.gds: layout/scds_column.tcl layout/common.tcl layout/guard_ring.tcl $(SIZES)
	$(call magic_layout,scds_column)

build/gds/column_bias.gds: layout/column_bias.tcl layout/common.tcl layout/guard_ring.tcl $(SIZES)
	$(call magic_layout,column_bias)

build/gds/pixel_column.gds: layout/pixel_column.tcl layout/common.tcl build/gds/log_pixel.gds build/gds/scds_column.gds
	$(call magic_layout,pixel_column)

# ----------------------------------------------------------------------------
# Solver tolerance study
# ----------------------------------------------------------------------------

# The readout and slope testbenches on the extracted column at their own
# tolerance and one tenfold tighter, outside CI; report in build/tolerance
TOLERANCES        = 1e-4 1e-5
TOLERANCE_CORNERS = tt fs ff_hot
TOLERANCE_RUNS    = $(foreach reltol,$(TOLERANCES),$(foreach corner,$(TOLERANCE_CORNERS),\
                        $(foreach bench,readout slope,$(reltol):$(corner):$(bench))))

tolerance: all
	rm -rf build/tolerance
	mkdir -p build/tolerance
	for reltol in $(TOLERANCES); do for bench in readout slope; do \
	    sed 's/^\.options reltol=.*/.options reltol='$$reltol'/' build/benches/$$bench.sp \
	        > build/tolerance/$${bench}_$$reltol.sp; \
	done; done
	# signoff sim exits non-zero on a missed row, which is still a figure here,
	# so a run counts as failed only where its figure is missing
	echo $(TOLERANCE_RUNS) | tr ' ' '\n' | tr ':' ' ' | xargs -P $(JOBS) -n 3 sh -c \
	    'signoff sim studies/logpixel_tolerance.toml $$2 --corner $$1 -D reltol=$$0 \
	        --out build/tolerance/$$0-$$1-$$2 > build/tolerance/$$0-$$1-$$2.txt || true'
	for run in $(TOLERANCE_RUNS); do \
	    folder=build/tolerance/$$(echo $$run | tr ':' '-'); \
	    grep -E "^(settling|log_slope_error)," $$folder/spec/values.csv > $$folder.csv || \
	        { echo "no figure in $$folder" >&2; exit 1; }; \
	    sed "s/^/reltol $${run%%:*}, /" $$folder.csv; \
	done > build/tolerance/report.txt
	cat build/tolerance/report.txt

# ----------------------------------------------------------------------------
# FPN testbench
# ----------------------------------------------------------------------------

# Forty columns with the kit's mismatch, two seeds at tt, ss_cold and ff_hot on
# the schematic, outside CI; figures in build/fpn/report.txt
FPN_CORNERS = tt ss_cold ff_hot

fpn: all
	rm -rf build/fpn
	mkdir -p build/fpn
	echo $(FPN_CORNERS) | tr ' ' '\n' | xargs -P $(JOBS) -I CORNER sh -c \
	    'signoff sim studies/logpixel_fpn.toml fpn --corner CORNER --schematic --samples 2 \
	        --out build/fpn/CORNER > build/fpn/CORNER.txt || true'
	for corner in $(FPN_CORNERS); do \
	    grep -E "^fpn_ratio," build/fpn/$$corner/spec/values.csv > build/fpn/$$corner.csv || \
	        { echo "no figure in build/fpn/$$corner" >&2; exit 1; }; \
	    cat build/fpn/$$corner.csv; \
	done > build/fpn/report.txt
	cat build/fpn/report.txt

# Each FPN term against 40-column runs on the schematic at tt with that
# group's mismatch silenced, outside CI; figures in build/fpn_groups/report.txt
fpn_groups: all
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m dawnlog.fpn_groups designs/logpixel.toml \
	    --jobs $(JOBS) --out build/fpn_groups

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The suite and sign-off run side by side, since the suite keeps to one core
# for most of its time; sign-off's output comes last, so its last line ends
test: all
	$(PYTHON) -m pytest -q > build/pytest.txt 2>&1 & suite=$$!; \
	signoff run signoff/logpixel.toml > build/signoff.txt 2>&1; signoff=$$?; \
	wait $$suite; tests=$$?; \
	cat build/pytest.txt build/signoff.txt; \
	test $$tests -eq 0 && test $$signoff -eq 0

clean:
	rm -rf build
