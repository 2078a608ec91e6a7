ifbw: IF 3-dB bandwidth of cattail into 0.15 pF differential
* Measures the IF response against IF frequency in one transient: fourteen RF tones at f_LO + f_k,
* f_k = 10, 50, 90, ... 530 MHz (a 40 MHz grid offset by 10 MHz, so no tone sits on a multiple
* of f_LO), each 0.02 V differential with scattered phases: small signal, so the third-order
* products that fall on the grid stay far below the tones (the im3 bench measures them at a
* level 30 times higher). Each gain is |z(+f_k)| over the RF pins'
* differential amplitude at f_LO + f_k, normalised to 10 MHz; bw_mhz is the first -3 dB crossing
* (row if_bw). One 100 ns record covers every tone coherently (10 MHz grid).

* ---- includes
.include $ROOT/design/clkgen.spice
.include $ROOT/design/cattail.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/codes.spice

* ---- parameters
.param flo=300e6 arf=0.02 t0=40n trec=100n

* ---- sources
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : -1
BRF rfs 0 V = arf * ( sin(2*pi*(flo+10e6)*time) + sin(2*pi*(flo+50e6)*time+0.3)
+ + sin(2*pi*(flo+90e6)*time+1.1) + sin(2*pi*(flo+130e6)*time+2.3) + sin(2*pi*(flo+170e6)*time+0.7)
+ + sin(2*pi*(flo+210e6)*time+1.9) + sin(2*pi*(flo+250e6)*time+2.9) + sin(2*pi*(flo+290e6)*time+0.1)
+ + sin(2*pi*(flo+330e6)*time+1.4) + sin(2*pi*(flo+370e6)*time+2.6) + sin(2*pi*(flo+410e6)*time+0.5)
+ + sin(2*pi*(flo+450e6)*time+1.7) + sin(2*pi*(flo+490e6)*time+2.2) + sin(2*pi*(flo+530e6)*time+0.9) )

* ---- control
.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
tran 10p 145n
write ifbw.raw v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
.endc
.end
