hrr: third- and fifth-harmonic rejection of cattail at the reset trim codes
* Measures HRR3 and HRR5 at 10 MHz IF with every trim at mid-code (before calibration): the
* rejection that the resistor weights and the untrimmed clock chain give on their own (row
* hrr5_raw; HRR3 here is the raw figure, the calibrated one comes from the whole bench).
* Stimulus (architecture, "Benches"): RF at f_LO + 10 MHz, then 3 f_LO + 10 MHz, then
* 5 f_LO + 10 MHz, equal amplitude (0.2 V differential, small signal), one after another in one
* transient so the clock chain starts once; each record is 100 ns (one IF period, coherent for
* every product on the 10 MHz grid) after a 10 ns guard. Node seg names the record (-1: guard).
* HRR = |z| of the wanted record at +10 MHz over the larger of |z| at +-10 MHz of the harmonic
* record, z = I + jQ; the wanted tone must sit at +10 MHz, else the measurement fails (post.py).

* ---- includes
.include $ROOT/design/clkgen.spice
.include $ROOT/design/cattail.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/codes.spice

* ---- parameters
.param flo=300e6 fif=10e6 arf=0.2 t0=40n trec=100n tg=10n

* ---- sources: the three RF records
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : (time < t0+trec+tg) ? -1 :
+ (time < t0+2*trec+tg) ? 1 : (time < t0+2*trec+2*tg) ? -1 : (time < t0+3*trec+2*tg) ? 2 : -1
BRF rfs 0 V = arf * ( (time < t0+trec+tg/2) ? sin(2*pi*(flo+fif)*time) :
+ (time < t0+2*trec+1.5*tg) ? sin(2*pi*(3*flo+fif)*time) : sin(2*pi*(5*flo+fif)*time) )

* ---- control
.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
tran 10p 370n
write hrr.raw v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(seg)
.endc
.end
