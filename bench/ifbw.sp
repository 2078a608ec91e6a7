ifbw: IF bandwidth into 0.15 pF differential

* ---- includes
.include $ROOT/design/clkgen.spice
.include $ROOT/design/cattail.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/codes.spice

* ---- parameters
* Fourteen tones at f_LO + 10, 50, ... 530 MHz, off every multiple of f_LO, each small enough
* that the third-order products on the grid stay far below the tones.
.param flo=300e6 arf=0.02 t0=30n trec=100n cload=1

* ---- record index and RF
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : -1
BRF rfs 0 V = arf * ( sin(2*pi*(flo+10e6)*time) + sin(2*pi*(flo+50e6)*time+0.3)
+ + sin(2*pi*(flo+90e6)*time+1.1) + sin(2*pi*(flo+130e6)*time+2.3) + sin(2*pi*(flo+170e6)*time+0.7)
+ + sin(2*pi*(flo+210e6)*time+1.9) + sin(2*pi*(flo+250e6)*time+2.9) + sin(2*pi*(flo+290e6)*time+0.1)
+ + sin(2*pi*(flo+330e6)*time+1.4) + sin(2*pi*(flo+370e6)*time+2.6) + sin(2*pi*(flo+410e6)*time+0.5)
+ + sin(2*pi*(flo+450e6)*time+1.7) + sin(2*pi*(flo+490e6)*time+2.2) + sin(2*pi*(flo+530e6)*time+0.9) )

.control
option klu
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
tran 10p 131n
write ifbw.raw v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
.endc
.end
