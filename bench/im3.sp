im3: two-tone intermodulation at 0.1 Vpp per tone at the IF

* ---- includes
.include $ROOT/design/clkgen.spice
.include $ROOT/design/cattail.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/codes.spice

* ---- parameters
* Set each tone for 0.05 V amplitude at the I output with a gain of 0.062 at 30 MHz IF, 3 % under
* the lowest of the four corners (ss_hot, 0.0640), so every corner reaches at least 0.1 Vpp per tone.
* post.py prints the level reached and refuses a record below it.
.param flo=300e6 f1=30e6 f2=50e6 arf={0.05/0.062} t0=30n trec=100n cload=1

* ---- record index and RF
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : -1
BRF rfs 0 V = arf * ( sin(2*pi*(flo+f1)*time) + sin(2*pi*(flo+f2)*time+0.7) )

.control
option klu
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(seg)
+ v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
+ v(xdut.xcore.nip0) v(xdut.xcore.nip1) v(xdut.xcore.nip2) v(xdut.xcore.nip3) v(xdut.xcore.nip4) v(xdut.xcore.nip5) v(xdut.xcore.nip6) v(xdut.xcore.nip7)
+ v(xdut.xcore.nin0) v(xdut.xcore.nin1) v(xdut.xcore.nin2) v(xdut.xcore.nin3) v(xdut.xcore.nin4) v(xdut.xcore.nin5) v(xdut.xcore.nin6) v(xdut.xcore.nin7)
+ v(xdut.xcore.nqp0) v(xdut.xcore.nqp1) v(xdut.xcore.nqp2) v(xdut.xcore.nqp3) v(xdut.xcore.nqp4) v(xdut.xcore.nqp5) v(xdut.xcore.nqp6) v(xdut.xcore.nqp7)
+ v(xdut.xcore.nqn0) v(xdut.xcore.nqn1) v(xdut.xcore.nqn2) v(xdut.xcore.nqn3) v(xdut.xcore.nqn4) v(xdut.xcore.nqn5) v(xdut.xcore.nqn6) v(xdut.xcore.nqn7)
tran 10p 131n
write im3.raw all
.endc
.end
