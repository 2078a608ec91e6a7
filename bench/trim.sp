trim: line delay of one phbuf against its 4-bit trim code 0..15
* What: the delay of one LO line (phbuf input to line, at vdd/2, the mean of the rising and
* the falling edge, since the trim moves both) at every code 0..15; prints lsb_ps (mean
* step, (d15 - d0)/15), lsb_min_ps and lsb_max_ps (smallest and largest step between
* adjacent codes), range_ps (code 0 to 15), monotonic (1 if every step is positive), the
* delay at every code (dcode_ps_0 .. dcode_ps_15).
* Why: the search needs 4 bits, -8..+7 LSB about mid-code, LSB >= 3.6 ps at ff_hot, about
* 5 ps at tt, <= 10 ps at ss_cold, monotonic (design review R5).
* Stimulus: a 300 MHz 50 % square wave, 50 ps edges, through an inverter of a c2dff output's
* size (p 2, n 1 um), so the line sees a counter's edge. The line carries what every line
* carries in clkgen: 5 fF est. wire, two pgate inputs (each pgate driving its swdrv into
* 90 fF), one clkbuf_2 and one buf_1 tap. T0..T3 come from kit buf_2 buffers fed by DC
* levels; the code is stepped by alterparam and reset, one 7 ns transient a code.

* ---- includes ----
.include $ROOT/design/phbuf.spice

* ---- parameters ----
.param b0=0 b1=0 b2=0 b3=1
.param tlo=3.33333n tr=50p

* ---- sources ----
VDD vdd 0 {vdd}
VIN ins 0 pulse(0 {vdd} 1n {tr} {tr} {tlo/2-tr} {tlo})
VB0 tb0 0 {vdd*b0}
VB1 tb1 0 {vdd*b1}
VB2 tb2 0 {vdd*b2}
VB3 tb3 0 {vdd*b3}
XBT0 tb0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
XBT1 tb1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
XBT2 tb2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
XBT3 tb3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
* counter-output-sized driver: a = not ins
XIP a ins vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN a ins 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- DUT ----
XB a y t0 t1 t2 t3 vdd 0 phbuf

* ---- loads (as on every line in clkgen) ----
* est. wire: the line, about 100 um to its two pgates and taps
CWL y 0 5f
XG1 y ot vdd g1 vdd 0 pgate
XG2 ot y vdd g2 vdd 0 pgate
XD1 g1 p1 vdd 0 swdrv
XD2 g2 p2 vdd 0 swdrv
CP1 p1 0 90f
CP2 p2 0 90f
VOT ot 0 {vdd}
XTC y 0 0 vdd vdd tapc sky130_fd_sc_hd__clkbuf_2
XTM y 0 0 vdd vdd tapm sky130_fd_sc_hd__buf_1

* ---- probes ----
.save v(a) v(y) v(vdd)

* ---- control ----
.control
let d = vector(16)
let ok = 1
let code = 0
while code < 16
  let c0 = code - 2*floor(code/2)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c3 = floor(code/8)
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  reset
  tran 1p 7n
  let vh = 0.5*v(vdd)[0]
  * second LO cycle: input edges at 1n + tlo (a falls: ins rises) and 1n + 1.5 tlo
  let dr = -1
  let df = -1
  meas tran df trig v(a) val=$&vh fall=1 td=4.2n targ v(y) val=$&vh fall=1 td=4.2n
  meas tran dr trig v(a) val=$&vh rise=1 td=4.2n targ v(y) val=$&vh rise=1 td=4.2n
  if dr <= 0
    let ok = 0
  end
  if df <= 0
    let ok = 0
  end
  let d[code] = 0.5*(dr + df)*1e12
  let dc = d[code]
  echo dcode_ps_$&code = $&dc
  let code = code + 1
end
* figures
let steps = d[1,15] - d[0,14]
let lsbmin = vecmin(steps)
let lsbmax = vecmax(steps)
let range = d[15] - d[0]
let lsb = range/15
let mono = 1
if lsbmin <= 0
  let mono = 0
end
if ok = 0
  echo "trim: a delay measure found nothing; no figure is printed"
else
  echo lsb_ps = $&lsb
  echo lsb_min_ps = $&lsbmin
  echo lsb_max_ps = $&lsbmax
  echo range_ps = $&range
  echo monotonic = $&mono
end
.endc
.end
