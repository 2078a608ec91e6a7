conv: conversion loss of cattail, RF differential to IF differential, at 10 MHz IF
* Measures the loss from the RF pins (differential) to the I and Q outputs (differential, each
* into 0.15 pF differential), at the reset trim codes; the worse of I and Q is printed (row
* conv_loss). The ideal staircase loses 22.65 dB (architecture, "The core"); the switches' on
* resistance, the node capacitances and the load add to it.
* Stimulus: RF at f_LO + 10 MHz, 0.2 V differential (small signal), one 100 ns record (coherent
* on the 10 MHz grid) after the clock chain has started; node seg names the record (-1: guard).

* ---- includes
.include $ROOT/design/clkgen.spice
.include $ROOT/design/cattail.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/codes.spice

* ---- parameters
.param flo=300e6 fif=10e6 arf=0.2 t0=40n trec=100n

* ---- sources
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : -1
BRF rfs 0 V = arf * sin(2*pi*(flo+fif)*time)

* ---- control
.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
tran 10p 145n
write conv.raw v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
.endc
.end
