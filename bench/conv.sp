conv: conversion loss at 10 MHz IF

* ---- includes
.include $ROOT/design/clkgen.spice
.include $ROOT/design/cattail.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/codes.spice

* ---- parameters
.param flo=300e6 fif=10e6 arf=0.2 t0=30n trec=100n cload=1

* ---- record index and RF
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : -1
BRF rfs 0 V = arf * sin(2*pi*(flo+fif)*time)

.control
option klu
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
tran 10p 131n
write conv.raw v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
.endc
.end
