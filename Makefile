# cattail-mixer: build, test and sign-off entry points (run from the project root).
#   make test      measurement code, model and logic tests (pytest)
#   make whole     the whole circuit from reset at typical, calibrating and down-converting
#                  (signoff/local.toml: time-outs multiplied; about an hour on one thread)
#   make signoff   every check of signoff/cattail.toml (the last line is the verdict)
#   make sweep-*   longer runs whose results are recorded in docs/sweeps/
SIGNOFF ?= signoff
CONFIG  := signoff/cattail.toml
PYTHON  ?= python3

.PHONY: test whole signoff rtl sweep-corners sweep-load clean

test:
	$(PYTHON) -m pytest -q tests

whole:
	$(SIGNOFF) sim signoff/local.toml whole --corner tt --samples 0

signoff:
	$(SIGNOFF) run $(CONFIG)

rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

# Every mixer bench but whole at the four corners, on the schematic; recorded in docs/sweeps/.
sweep-corners:
	mkdir -p docs/sweeps
	for b in hrr conv ifbw im3 startup pulses trim ddet cmp; do \
	  for c in tt ss_cold ss_hot ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) $$b --corner $$c 2>&1 | grep -v '^Not a sign-off' ; \
	  done ; \
	done | tee docs/sweeps/corners.txt

clean:
	rm -rf build
