# KHUB build and checks
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/khub.toml
SWEEPS := benches/sweeps.toml
JOBS ?= 2
RUN ?= build/signoff/khub
GM_RUN ?= build/signoff/khub_gm

.PHONY: all gmid model layout layout-png test signoff sim-tt datasheet crossings cmstep gm-mismatch linearity ecg trim-step clean

all: gmid model layout

# gm/ID tables for sizing, at the three sign-off corners
gmid: build/gmid/.done
build/gmid/.done: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build/gmid
	touch $@

# Verilog-A model of khub_gm, loaded by the benches through [spice] osdi
model: build/model/khub_gm.osdi
build/model/khub_gm.osdi: model/khub_gm.va
	mkdir -p build/model
	openvaf model/khub_gm.va -o $@

# Every layout/khub*.tcl draws one block into build/layout/BLOCK.gds.
# Magic exits 0 even when the script stops on an error, so the GDS is removed
# first and must exist afterwards.
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/khub*.tcl))

layout:
	mkdir -p build/layout
	for cell in $(LAYOUTS); do \
		rm -f build/layout/$$cell.gds; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
		grep "^$$cell:" build/layout/$$cell.log || exit 1; \
	done

layout-png: layout
	for cell in $(LAYOUTS); do \
		$(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# doc/datasheet.md tables and plots from the last whole run of $(CONFIG)
datasheet:
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) scripts/datasheet.py --run $(RUN) --gm-run $(GM_RUN)
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) --out doc

# every bench once at typical, for a quick look while designing
sim-tt:
	for bench in ac trim model model_fc thd thd_codes tran cmloop lsloop startup startup_late cm_gain cm_50hz gm_dc gm_headroom gm_cm bias_dc noise_top; do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# The targets below run outside CI, on the corners and rows of $(SWEEPS).

# crossings that the sign-off corners do not pair, with each block's shortest bench
crossings:
	signoff sim $(SWEEPS) ac trim gm_dc gm_headroom bias_dc \
		--corner slow_hot,fast_cold,fast_low_supply --samples 0 -j $(JOBS) \
		--out build/signoff/crossings

# common-mode current steps against the loop-gain bench
cmstep:
	signoff sim $(SWEEPS) cmloop cmstep --corner fast -j $(JOBS) --out build/signoff/cmstep

# THD against amplitude and DC offset, and overload recovery, at tt and slow, for the datasheet
linearity: model
	signoff sim $(SWEEPS) linearity --corner tt,slow --samples 0 -j $(JOBS) --out build/signoff/linearity
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/linearity_plot.py build/signoff/linearity/spec/linearity --out doc

# Gm spread of one khub_gm over 300 mismatch samples
# The spread is computed even when a row of gm_dc misses (cell_hd3 is pending), and the
# target then still exits with signoff's status.
gm-mismatch:
	signoff sim $(SWEEPS) gm_dc --corner tt --samples 300 -j $(JOBS) --out build/signoff/gm_mismatch; \
	status=$$?; \
	$(PYTHON) scripts/gm_spread.py build/signoff/gm_mismatch/spec/values.csv --samples 300 || exit 1; \
	exit $$status

# A minute of synthetic ECG through the model filter at each corner's trimmed code,
# and doc/ecg_record.png from the tt record
ecg: model
	signoff sim $(SWEEPS) ecg --corner tt,slow,fast --samples 0 -j $(JOBS) --out build/signoff/ecg
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/ecg_plot.py build/signoff/ecg/spec/ecg/tt doc/ecg_record.png

# trim code changed while running under a 20 Hz tone, 011 to 111 and then 111 to 000
trim-step: model
	signoff sim $(SWEEPS) trim_step --corner tt,fast --samples 0 -j $(JOBS) --out build/signoff/trim_step

clean:
	rm -rf build
