# kosa-rms: build, run the converter at typical, and run every check

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/rtl.mk

.PHONY: all converter test unit layout rules signoff crossings flow maps clean

GDS := build/gds/kosa_sqdiv.gds build/gds/kosa_lpf.gds build/gds/kosa_trim.gds

all: rtl layout

# drawn blocks, from the kit's PCells
layout: $(GDS)

$(GDS) &: layout/kosa_layout.py
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kosa_layout.py

# LU.b and the wide-metal spacing, measured on the drawn blocks
rules: layout
	@mkdir -p build
	python3 layout/rules.py $(GDS) > build/rules.txt || { cat build/rules.txt; exit 1; }
	@cat build/rules.txt
	@grep -qx 'lu_b_violations = 0' build/rules.txt
	@grep -qx 'wide_space_violations = 0' build/rules.txt

# calibration, then a 100 nA peak 100 kHz sine, at typical
converter: rtl layout
	signoff sim benches/typical.toml typical --corner typ

# measurement code, the rule measurement, then the whole sign-off on each configuration
test: unit rules signoff

unit:
	python3 -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || true; \
	exit $$status

# single bench at one corner while designing, e.g. make sim BENCH=ripple CORNER=typ
BENCH ?= accuracy
CORNER ?= typ
sim: rtl layout
	signoff sim signoff/kosa_rms.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings, outside CI; results go in doc/crossings.rst
CROSSINGS := ff_low ss_bcs ff_wcs
CROSSING_BENCHES := rectifier stability headroom sqdiv_block lpf_block trim_block trip decide switch leakage ripple
crossings: rtl layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner 2>&1 | head -1 | tee -a build/crossings/results.txt; \
	done; done

# model error maps at each corner into doc/, running the model bench where its parameters are missing
maps: rtl layout
	@for corner in typ slow_cold fast_hot; do \
	  test -f $(or $(MAPS_DIR),build/maps)/$$corner/spec/model/$$corner/model_params.txt || \
	  signoff sim $(or $(MODEL_CONFIG),signoff/kosa_rms.toml) model --corner $$corner \
	    --out $(or $(MAPS_DIR),build/maps)/$$corner || exit 1; \
	done
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install matplotlib
	python3 benches/maps.py $(or $(MAPS_DIR),build/maps) doc

# calibration logic through the stock OpenROAD flow on sg13g2_stdcell
flow:
	bash flow/run.sh build/flow

clean:
	rm -rf build
