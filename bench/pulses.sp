* pulse widths and edges of the clock chain

* include the clock chain
.include $ROOT/design/clkgen.spice

* Set CKP's duty to 49.5 %, the input duty error the calibration must absorb.
.param tck=833.333p tlo={4*tck}
.param tr=50p
.param ckpw={0.495*tck-tr}

* supply clkgen on its own
VDUT vdut 0 pwl(0 0 1n {vdd})
VAUX vaux 0 pwl(0 0 1n {vdd})

* drive CKP and CKN
VCKP ckps 0 pulse(0 {vdd} 2n {tr} {tr} {ckpw} {tck})
VCKN ckns 0 pulse({vdd} 0 2n {tr} {tr} {ckpw} {tck})
RCKP ckps ckp 100
RCKN ckns ckn 100

* release reset at 6.1 ns
VRST rsts 0 pwl(0 0 6.1n 0 6.15n {vdd})
XBR rsts 0 0 vaux vaux rst_n sky130_fd_sc_hd__buf_2

* set every code to 8
VTH th 0 {vdd}
XBT0 0 0 0 vaux vaux t0 sky130_fd_sc_hd__buf_2
XBT1 0 0 0 vaux vaux t1 sky130_fd_sc_hd__buf_2
XBT2 0 0 0 vaux vaux t2 sky130_fd_sc_hd__buf_2
XBT3 th 0 0 vaux vaux t3 sky130_fd_sc_hd__buf_2
XBT4 0 0 0 vaux vaux t4 sky130_fd_sc_hd__buf_2
XBT5 0 0 0 vaux vaux t5 sky130_fd_sc_hd__buf_2
XBT6 0 0 0 vaux vaux t6 sky130_fd_sc_hd__buf_2
XBT7 th 0 0 vaux vaux t7 sky130_fd_sc_hd__buf_2
XBT8 0 0 0 vaux vaux t8 sky130_fd_sc_hd__buf_2
XBT9 0 0 0 vaux vaux t9 sky130_fd_sc_hd__buf_2
XBT10 0 0 0 vaux vaux t10 sky130_fd_sc_hd__buf_2
XBT11 th 0 0 vaux vaux t11 sky130_fd_sc_hd__buf_2
XBT12 0 0 0 vaux vaux t12 sky130_fd_sc_hd__buf_2
XBT13 0 0 0 vaux vaux t13 sky130_fd_sc_hd__buf_2
XBT14 0 0 0 vaux vaux t14 sky130_fd_sc_hd__buf_2
XBT15 th 0 0 vaux vaux t15 sky130_fd_sc_hd__buf_2
XBT16 0 0 0 vaux vaux t16 sky130_fd_sc_hd__buf_2
XBT17 0 0 0 vaux vaux t17 sky130_fd_sc_hd__buf_2
XBT18 0 0 0 vaux vaux t18 sky130_fd_sc_hd__buf_2
XBT19 th 0 0 vaux vaux t19 sky130_fd_sc_hd__buf_2
XBT20 0 0 0 vaux vaux t20 sky130_fd_sc_hd__buf_2
XBT21 0 0 0 vaux vaux t21 sky130_fd_sc_hd__buf_2
XBT22 0 0 0 vaux vaux t22 sky130_fd_sc_hd__buf_2
XBT23 th 0 0 vaux vaux t23 sky130_fd_sc_hd__buf_2
XBT24 0 0 0 vaux vaux t24 sky130_fd_sc_hd__buf_2
XBT25 0 0 0 vaux vaux t25 sky130_fd_sc_hd__buf_2
XBT26 0 0 0 vaux vaux t26 sky130_fd_sc_hd__buf_2
XBT27 th 0 0 vaux vaux t27 sky130_fd_sc_hd__buf_2
XBT28 0 0 0 vaux vaux t28 sky130_fd_sc_hd__buf_2
XBT29 0 0 0 vaux vaux t29 sky130_fd_sc_hd__buf_2
XBT30 0 0 0 vaux vaux t30 sky130_fd_sc_hd__buf_2
XBT31 th 0 0 vaux vaux t31 sky130_fd_sc_hd__buf_2

* place the clock chain
XDUT ckp ckn rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ p0 p1 p2 p3 p4 p5 p6 p7 clk run vdut 0 clkgen

* load CLK as ten flops
CCLK clk 0 20f

* load lines with the core
VCM rfc 0 0.5
RSP rfc rfp 50
RSN rfc rfn 50
XCORE rfp rfn p0 p1 p2 p3 p4 p5 p6 p7 ifip ifin ifqp ifqn 0 core

* add the ADC loads
XCI1 ifip ifin sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCI2 ifin ifip sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCQ1 ifqp ifqn sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCQ2 ifqn ifqp sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1

* add est. wire and tap
CW0 p0 0 18f
CW1 p1 0 18f
CW2 p2 0 18f
CW3 p3 0 18f
CW4 p4 0 18f
CW5 p5 0 18f
CW6 p6 0 18f
CW7 p7 0 18f

* save lines, phase lines and supply
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(run) v(vdut) i(VDUT)
.save v(xdut.l0) v(xdut.l1) v(xdut.l2) v(xdut.l3) v(xdut.l4) v(xdut.l5) v(xdut.l6) v(xdut.l7)

.control
* simulate start-up and the window
tran 10p 40n

* set the thresholds
let vd = v(vdut)[length(v(vdut))-1]
let vh = 0.5*vd
let v10 = 0.1*vd
let v90 = 0.9*vd

* Open the window at 24 ns, after RUN, which rises about four LO cycles after the release.
let t0 = 24n
let tlo = 4*833.333e-12
let ok = 1

* check RUN before the window
let trun = -1
meas tran trun when v(run)=$&vh rise=1
if trun < 0
  let ok = 0
end
if trun > t0
  let ok = 0
end

* find the window's P0 rise
let tr0 = -1
meas tran tr0 when v(p0)=$&vh rise=1 td=$&t0
if tr0 < 0
  let ok = 0
  let tr0 = t0
end

* Start the walk 50 ps early, so that it finds that P0 rise again.
let tprev = tr0 - 50p

* clear the extremes
let wmin = 1e9
let wmax = -1e9
let gmin = 1e9
let gmax = -1e9
let gvmin = 1e9
let emax = 0

* walk the eight lines
foreach k 0 1 2 3 4 5 6 7
  * name the next line
  let kn = $k + 1
  if kn = 8
    let kn = 0
  end

  * Preset each measure to a failing value, since a failed measure keeps its old value.
  let trk = -1
  let tfk = -1
  let tfvk = -1
  let trn = -1
  let trvn = -1
  let er = 1
  let ef = 1

  * Find this line's rise after the previous one, or step one slot on so that the walk goes on.
  meas tran trk when v(p$k)=$&vh rise=1 td=$&tprev
  if trk < 0
    let ok = 0
    let trk = tprev + 417p
  end

  * Measure the fall and the next rise at vdd/2, then at 0.4 V near the switches' threshold.
  let tbk = trk - 50p
  meas tran tfk when v(p$k)=$&vh fall=1 td=$&trk
  meas tran tfvk when v(p$k)=0.4 fall=1 td=$&trk
  meas tran trn when v(p$&kn)=$&vh rise=1 td=$&trk
  meas tran trvn when v(p$&kn)=0.4 rise=1 td=$&tbk

  * measure both 10-90 % edges
  meas tran er trig v(p$k) val=$&v10 rise=1 td=$&tbk targ v(p$k) val=$&v90 rise=1 td=$&tbk
  meas tran ef trig v(p$k) val=$&v90 fall=1 td=$&trk targ v(p$k) val=$&v10 fall=1 td=$&trk

  * fail a missing edge
  if tfk < 0
    let ok = 0
  end
  if tfvk < 0
    let ok = 0
  end
  if trn < 0
    let ok = 0
  end
  if trvn < 0
    let ok = 0
  end

  * fail a rise 100 ps late
  if trk - tprev > 517p
    let ok = 0
  end

  * print width and gap
  let w = (tfk - trk)*1e12
  let g = (trn - tfk)*1e12
  let gv = (trvn - tfvk)*1e12
  echo w{$k}_ps = $&w
  echo gap{$k}_ps = $&g

  * track the extremes
  if w < wmin
    let wmin = w
  end
  if w > wmax
    let wmax = w
  end
  if g < gmin
    let gmin = g
  end
  if g > gmax
    let gmax = g
  end
  if gv < gvmin
    let gvmin = gv
  end
  if er > emax
    let emax = er
  end
  if ef > emax
    let emax = ef
  end

  * step to the next line
  let tprev = trk
end

* take the worst edge
let edge = emax*1e12

* average current over four cycles
let tp1 = tr0 + 4*tlo

* Preset the current to +1 A, which the supply never gives, so that a failed measure fails.
let iavg = 1
meas tran iavg avg i(VDUT) from=$&tr0 to=$&tp1
let pw = -iavg*vd*1e3
if iavg > 0
  let ok = 0
end

* clear the duty sums
let dsuma = 0
let dsumb = 0

* measure each phase line's duty
* Take the first rise after the window opens and the fall after it, at vdd/2. Counter A
* drives the even lines and counter B the odd ones.
foreach k 0 1 2 3 4 5 6 7
  * Preset both measures to a failing value, since a failed measure keeps its old value.
  let tlr = -1
  let tlf = -1
  meas tran tlr when v(xdut.l$k)=$&vh rise=1 td=$&t0

  * Look for the fall after the rise, or after the window's start if the rise is missing.
  let tdl = tlr
  if tlr < 0
    let tdl = t0
  end
  meas tran tlf when v(xdut.l$k)=$&vh fall=1 td=$&tdl

  * fail a missing edge
  let dk = (tlf - tlr)*1e12
  if tlr < 0
    let ok = 0
    let dk = -1e3
  end
  if tlf < 0
    let ok = 0
    let dk = -1e3
  end
  echo duty{$k}_ps = $&dk

  * add to the counter's sum
  if $k - 2*floor($k/2) = 0
    let dsuma = dsuma + dk
  else
    let dsumb = dsumb + dk
  end
end

* take B's mean duty against A's
let dab = (dsumb - dsuma)/4

* Print failing figures after any failure, so that a broken run never passes.
if ok = 0
  echo "pulses: a line did not start, fell out of order or a measure found nothing"
  let wmin = 0
  let wmax = 1e3
  let gmin = -1e3
  let gmax = 1e3
  let gvmin = -1e3
  let edge = 1e3
  let pw = 1e3
  let dab = 1e3
end

* print the figures
let trun_ns = trun*1e9
echo run_rise_ns = $&trun_ns
echo pulses_ok = $&ok
echo wmin_ps = $&wmin
echo wmax_ps = $&wmax
echo edge_ps = $&edge
echo gap_min_ps = $&gmin
echo gap_max_ps = $&gmax
echo gapvt_min_ps = $&gvmin
echo power_mw = $&pw
echo duty_ab_ps = $&dab
let dabsize = abs(dab)
echo duty_ab_size_ps = $&dabsize
.endc
.end
