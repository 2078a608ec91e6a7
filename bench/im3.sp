im3: two-tone third-order intermodulation of cattail at 0.1 Vpp differential per tone at the IF
* Measures IM3 with two RF tones 20 MHz apart, at f_LO + 30 MHz and f_LO + 50 MHz, set so that
* each tone reaches 0.1 Vpp differential (0.05 V amplitude) at the I output: the level at which
* the specification holds IM3 (row im3). The RF level is set from the measured gain: a first
* transient with one small tone (0.2 V differential) gives the gain at 30 MHz IF; the second runs
* the two tones at 0.05 V / gain each. IM3 = the larger product (2f1-f2 at 10 MHz, 2f2-f1 at
* 70 MHz) over its nearer tone, in z = I + jQ, from a 100 ns record (post.py). The deck also
* saves every branch node and pulse line: the lowest voltage of a live branch node (its switch
* off for at least 150 ps, past the node's recovery) is printed as node_min_v (R2: it must stay
* >= +0.1 V so that no off switch conducts or forward-biases its drain), and the lowest of any
* node at any time as feedthrough_min_v (the gate's turn-off kick, about 40 ps long).

* ---- includes
.include $ROOT/design/clkgen.spice
.include $ROOT/design/cattail.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/codes.spice

* ---- parameters
.param flo=300e6 f1=30e6 f2=50e6 arf=0.2 two=0 t0=40n trec=100n

* ---- sources
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : -1
BRF rfs 0 V = arf * ( sin(2*pi*(flo+f1)*time) + two*sin(2*pi*(flo+f2)*time+0.7) )

* ---- control
.control
* the gain at 30 MHz IF, from one small tone (I channel, the 100 ns record from t0)
tran 10p 141n
linearize v(ifip) v(ifin)
let n0 = 4000
let n1 = 13999
let tw = time[n0,n1]
let vi = v(ifip)[n0,n1] - v(ifin)[n0,n1]
let ci = mean(vi*cos(2*pi*30e6*tw))
let si = mean(vi*sin(2*pi*30e6*tw))
let gain = 2*sqrt(ci*ci + si*si)/0.2
let arf2 = 0.05/gain
echo "gain_30mhz = $&gain"
echo "arf_v = $&arf2"
alterparam arf = $&arf2
alterparam two = 1
reset
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(seg)
+ v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
+ v(xdut.xcore.nip0) v(xdut.xcore.nip1) v(xdut.xcore.nip2) v(xdut.xcore.nip3) v(xdut.xcore.nip4) v(xdut.xcore.nip5) v(xdut.xcore.nip6) v(xdut.xcore.nip7)
+ v(xdut.xcore.nin0) v(xdut.xcore.nin1) v(xdut.xcore.nin2) v(xdut.xcore.nin3) v(xdut.xcore.nin4) v(xdut.xcore.nin5) v(xdut.xcore.nin6) v(xdut.xcore.nin7)
+ v(xdut.xcore.nqp0) v(xdut.xcore.nqp1) v(xdut.xcore.nqp2) v(xdut.xcore.nqp3) v(xdut.xcore.nqp4) v(xdut.xcore.nqp5) v(xdut.xcore.nqp6) v(xdut.xcore.nqp7)
+ v(xdut.xcore.nqn0) v(xdut.xcore.nqn1) v(xdut.xcore.nqn2) v(xdut.xcore.nqn3) v(xdut.xcore.nqn4) v(xdut.xcore.nqn5) v(xdut.xcore.nqn6) v(xdut.xcore.nqn7)
tran 10p 141n
write im3.raw all
.endc
.end
