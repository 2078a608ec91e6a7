# cattail-mixer build, test and sign-off

SIGNOFF ?= signoff
PYTHON  ?= python3
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := signoff/cattail.toml signoff/core.toml

.PHONY: test deps whole signoff layout layout-plot rtl sweep-corners sweep-cload sweep-d10 sweep-crossings sweep-mismatch clean

# install the pinned Python packages once
deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	mkdir -p build && touch $@

# measurement code and logic tests
test: build/.deps
	$(PYTHON) -m pytest -q tests

# whole circuit from reset at typical
whole:
	$(SIGNOFF) sim signoff/cattail.toml whole --corner tt --samples 0

# the drawn switching core
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl

# the layout picture in doc/, drawn from the GDS by KLayout
layout-plot: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core-layout.png

# every check of every configuration
signoff: layout
	@status=0; for c in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$c"; \
	  $(SIGNOFF) run $$c || status=1; \
	done; exit $$status

rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# every mixer bench but whole at the four corners, recorded in doc/sweeps/
sweep-corners: layout
	mkdir -p doc/sweeps
	for b in hrr conv ifbw im3 startup pulses trim ddet cmp; do \
	  for c in tt ss_cold ss_hot ff_hot; do \
	    echo "sweep-corners: $$b at $$c" >&2; \
	    $(SIGNOFF) sim signoff/cattail.toml $$b --corner $$c 2>&1 | grep -v '^Not a sign-off' ; \
	  done ; \
	done | tee doc/sweeps/corners.txt

# HRR at the nominal and twice the IF load (design review R3), recorded in doc/sweeps/
sweep-cload: layout
	mkdir -p doc/sweeps
	for c in tt ss_hot; do \
	  echo "sweep-cload: hrr at $$c" >&2; \
	  $(SIGNOFF) sim signoff/cattail.toml hrr --corner $$c --at cload=1,2 2>&1 | grep -v '^Not a sign-off' ; \
	done | tee doc/sweeps/cload.txt

# the causes of the core's HRR5 below HRR3 (design review D10), recorded in doc/sweeps/
sweep-d10: layout
	mkdir -p doc/sweeps
	echo "# made by make sweep-d10 (signoff sim signoff/d10.toml d10 --corner C) on commit $$(git rev-parse --short HEAD)" > doc/sweeps/d10.txt
	for c in tt ss_cold ss_hot ff_hot; do \
	  echo "sweep-d10: d10 at $$c" >&2; \
	  $(SIGNOFF) sim signoff/d10.toml d10 --corner $$c --out build/sweeps/d10-$$c 2>&1 | grep -v '^Not a sign-off' ; \
	  grep -E '^(hrr|delay|node_ratio)' build/sweeps/d10-$$c/spec/d10/$$c/command.log | sed "s/^/$$c: /" ; \
	done | tee -a doc/sweeps/d10.txt

# each block's short benches at the crossing corners of signoff/crossings.toml, outside CI
# Run with make -j3: each corner is its own target.
CROSSINGS := ff_hot_low ff_rc_high ss_rc_low
CROSSING_BENCHES := hrr conv ifbw im3 startup pulses trim ddet cmp

sweep-crossings: $(foreach c,$(CROSSINGS),build/sweeps/crossings-$(c).txt)
	mkdir -p doc/sweeps
	echo "# made by make sweep-crossings (signoff sim signoff/crossings.toml BENCH --corner C)" > doc/sweeps/crossings.txt
	cat $^ >> doc/sweeps/crossings.txt

build/sweeps/crossings-%.txt: build/layout/core.gds
	mkdir -p build/sweeps
	for b in $(CROSSING_BENCHES); do \
	  echo "sweep-crossings: $$b at $*" >&2; \
	  $(SIGNOFF) sim signoff/crossings.toml $$b --corner $* --out build/sweeps/run-$* 2>&1 | grep -v '^Not a sign-off' ; \
	done > $@

# Bench whole, the full transistor calibration, and the trim search on the same 20 mismatch
# samples at 1.62 V, recorded side by side in doc/sweeps/. Both carry whole's planted skew
# (plant=1), so that their codes compare line by line. It takes hours: not part of CI.
# SWEEP_SAMPLES runs the first samples alone; the record lists the rest as not run.
SWEEP_SAMPLES ?= 20
SWEEP_JOBS ?= 2

sweep-mismatch: layout
	mkdir -p doc/sweeps
	-$(SIGNOFF) sim signoff/sweep-mismatch.toml whole mismatch --corner tt --samples $(SWEEP_SAMPLES) \
	  --at vdd=1.62 --at plant=1 -j $(SWEEP_JOBS)
	$(PYTHON) bench/sweep_mismatch.py make sweep-mismatch SWEEP_SAMPLES=$(SWEEP_SAMPLES) SWEEP_JOBS=$(SWEEP_JOBS)

clean:
	rm -rf build
