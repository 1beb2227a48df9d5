# kosa-rms: build, run the converter at typical, and run every check

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/rtl.mk

.PHONY: all converter test unit signoff clean

all: rtl

# calibration, then a 100 nA peak 100 kHz sine, at typical
converter: rtl
	signoff sim benches/typical.toml typical --corner typ

# measurement code, then the whole sign-off on each configuration
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || true; \
	exit $$status

# single bench at one corner while designing, e.g. make sim BENCH=ripple CORNER=typ
BENCH ?= accuracy
CORNER ?= typ
sim: rtl
	signoff sim signoff/kosa_rms.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
