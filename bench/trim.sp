* phase buffer delay against its trim code

* include the phase buffer
.include $ROOT/design/phbuf.spice

* start at mid-code 8
.param b0=0 b1=0 b2=0 b3=1
.param tlo=3.33333n tr=50p

* supply the bench
VDD vdd 0 {vdd}

* drive the 300 MHz input
VIN ins 0 pulse(0 {vdd} 1n {tr} {tr} {tlo/2-tr} {tlo})

* buffer the code bits
VB0 tb0 0 {vdd*b0}
VB1 tb1 0 {vdd*b1}
VB2 tb2 0 {vdd*b2}
VB3 tb3 0 {vdd*b3}
XBT0 tb0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
XBT1 tb1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
XBT2 tb2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
XBT3 tb3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2

* Drive the buffer from an inverter the size of a c2dff output, so that the line sees a
* counter's edge.
XIP a ins vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN a ins 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* place the phase buffer
XB a y t0 t1 t2 t3 vdd 0 phbuf

* add est. line wire
CWL y 0 5f

* add the two pgates
XG1 y ot vdd g1 vdd 0 pgate
XG2 ot y vdd g2 vdd 0 pgate

* drive 90 fF per swdrv
XD1 g1 p1 vdd 0 swdrv
XD2 g2 p2 vdd 0 swdrv
CP1 p1 0 90f
CP2 p2 0 90f

* hold the partner input high
VOT ot 0 {vdd}

* add clock and monitor taps
XTC y 0 0 vdd vdd tapc sky130_fd_sc_hd__clkbuf_2
XTM y 0 0 vdd vdd tapm sky130_fd_sc_hd__buf_1

* save input, line and pulse gates
.save v(a) v(y) v(p1) v(p2) v(vdd)

.control
* clear the delays
let d = vector(16)
let dstart = vector(16)
let dend = vector(16)
let ok = 1
let code = 0

* Step the code by alterparam and reset, so that every code runs on the same sample.
while code < 16
  * split the code into bits
  let c0 = code - 2*floor(code/2)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c3 = floor(code/8)

  * set the code and run
  alterparam b0 = $&c0
  alterparam b1 = $&c1
  alterparam b2 = $&c2
  alterparam b3 = $&c3
  reset
  tran 1p 7n

  * set the threshold
  let vh = 0.5*v(vdd)[0]

  * Preset both delays to -1, since a failed measure keeps its old value.
  let dr = -1
  let df = -1

  * measure the second cycle's edges
  meas tran df trig v(a) val=$&vh fall=1 td=4.2n targ v(y) val=$&vh fall=1 td=4.2n
  meas tran dr trig v(a) val=$&vh rise=1 td=4.2n targ v(y) val=$&vh rise=1 td=4.2n

  * fail a missing delay
  if dr <= 0
    let ok = 0
  end
  if df <= 0
    let ok = 0
  end

  * Average the rising and falling delays, since the trim moves both.
  let d[code] = 0.5*(dr + df)*1e12

  * Time the pulse edges the line makes at the switch gates. Its rise starts a pulse
  * through pgate's A input and its fall ends another through the B input, and the two
  * paths turn the trim's slower edge into delay unlike.
  let ds = -1
  let de = -1
  meas tran ds trig v(a) val=$&vh rise=1 td=4.2n targ v(p1) val=$&vh rise=1 td=4.2n
  meas tran de trig v(a) val=$&vh fall=1 td=4.2n targ v(p2) val=$&vh fall=1 td=4.2n
  if ds <= 0
    let ok = 0
  end
  if de <= 0
    let ok = 0
  end
  let dstart[code] = ds*1e12
  let dend[code] = de*1e12
  let dc = d[code]
  echo dcode_ps_$&code = $&dc

  * step to the next code
  let code = code + 1
end

* find the step extremes
let steps = d[1,15] - d[0,14]
let lsbmin = vecmin(steps)
let lsbmax = vecmax(steps)

* take the mean step
let range = d[15] - d[0]
let lsb = range/15

* Compare the ranges of the pulse start and end, since a trim that moves one more than
* the other changes the sum of the widths and so the mean the search aims at.
let range_start = dstart[15] - dstart[0]
let range_end = dend[15] - dend[0]
let edge_ratio = range_end/range_start

* check every step is positive
let mono = 1
if lsbmin <= 0
  let mono = 0
end

* print only when complete
if ok = 0
  echo "trim: a delay measure found nothing; no figure is printed"
else
  echo lsb_ps = $&lsb
  echo lsb_min_ps = $&lsbmin
  echo lsb_max_ps = $&lsbmax
  echo range_ps = $&range
  echo monotonic = $&mono
  echo range_start_ps = $&range_start
  echo range_end_ps = $&range_end
  echo edge_ratio = $&edge_ratio
end
.endc
.end
