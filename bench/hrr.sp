hrr: harmonic rejection at the reset trim codes

* ---- includes
.include $ROOT/design/clkgen.spice
.include $ROOT/design/cattail.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/codes.spice

* ---- parameters
* Record 0 holds the wanted tones at 10 and 20 MHz IF, record 1 the third harmonic's tone at
* 10 MHz and the fifth's at 20 MHz IF, so the two harmonics land in distinct bins of one record.
.param flo=300e6 arf=0.2 t0=30n trec=100n tg=10n cload=1

* ---- record index and RF
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : (time < t0+trec+tg) ? -1 :
+ (time < t0+2*trec+tg) ? 1 : -1
BRF rfs 0 V = arf * ( (time < t0+trec+tg/2) ?
+ sin(2*pi*(flo+10e6)*time) + sin(2*pi*(flo+20e6)*time+0.9) :
+ sin(2*pi*(3*flo+10e6)*time) + sin(2*pi*(5*flo+20e6)*time+0.9) )

.control
option klu
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
* Cap the step at 20 ps: at tt it read within 0.3 dB of a 5 ps run, where 10 ps read 6.5 dB low.
tran 20p 241n
write hrr.raw v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
.endc
.end
