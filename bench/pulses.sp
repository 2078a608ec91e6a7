pulses: widths, edges, gaps and supply power of the clock chain (clkgen)
* What: clkgen from supply ramp and reset release, then after start-up over two LO
* cycles: the width of each pulse line P0..P7 (w0_ps..w7_ps, at vdd/2), the worst 10-90 %
* edge at the switch gates (edge_ps), the smallest and largest gap between adjacent pulses
* at vdd/2 (gap_min_ps, gap_max_ps; an overlap counts as a negative gap), the same gaps
* at 0.4 V near the switch threshold (gapvt_min_ps), and clkgen's supply power averaged
* over four whole LO cycles (power_mw).
* Why: the core needs eight 12.5 % pulses that never overlap (one switch on at a time),
* with a 5-25 ps gap and edges <= 60 ps at ss_cold; the clock chain's power is budgeted.
* Stimulus: CKP/CKN 1.2 GHz, 0..vdd, 50 ps edges, 100 ohm per side, CKP duty 49.5 %;
* RST_N and the trim inputs through kit buffers (all lines at mid-code 8 = 1000b).
* Load on each P line: the switching core itself (its four switches and dummies per line,
* about 38 um of nfet gate; RF at the common mode through 50 ohm, 0.15 pF differential IF
* loads) plus 18 fF (estimate: 15 fF wire as in cattail, 3 fF detector tap): 80-90 fF a line.
* Window: reset is released at 6.1 ns and RUN rises about four LO cycles later; figures are
* taken from the first P0 rise after 24 ns (RUN checked high by then), the eight pulses of
* one LO cycle plus the next P0 rise; power over four whole LO cycles from that P0 rise.
* A measure that finds nothing prints a failure figure (widths, gaps 0 or -1e3, edge 1e3,
* power 1e3), never a pass.

* ---- includes ----
.include $ROOT/design/clkgen.spice

* ---- parameters ----
.param tck=833.333p tlo={4*tck}
.param tr=50p
.param ckpw={0.495*tck-tr}

* ---- sources ----
* clkgen's own supply (measured) and the stimulus buffers' supply
VDUT vdut 0 pwl(0 0 1n {vdd})
VAUX vaux 0 pwl(0 0 1n {vdd})
VCKP ckps 0 pulse(0 {vdd} 2n {tr} {tr} {ckpw} {tck})
VCKN ckns 0 pulse({vdd} 0 2n {tr} {tr} {ckpw} {tck})
RCKP ckps ckp 100
RCKN ckns ckn 100
* reset released at 6.1 ns, through a kit buffer
VRST rsts 0 pwl(0 0 6.1n 0 6.15n {vdd})
XBR rsts 0 0 vaux vaux rst_n sky130_fd_sc_hd__buf_2
* trim codes: mid-code 8 on every line (T(4m+3) high), each input from a kit buf_2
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

* ---- DUT ----
XDUT ckp ckn rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ p0 p1 p2 p3 p4 p5 p6 p7 clk run vdut 0 clkgen
* logic clock-pin load on CLK: about ten flop clock pins (est. 20 fF with wire)
CCLK clk 0 20f

* ---- loads: the real core on the P lines ----
* the switching core itself (four switches and the dummies on each line), RF pins from 50 ohm
* at the 0.5 V common mode, 0.15 pF differential on each IF pair (two MIMs in anti-parallel)
VCM rfc 0 0.5
RSP rfc rfp 50
RSN rfc rfn 50
XCORE rfp rfn p0 p1 p2 p3 p4 p5 p6 p7 ifip ifin ifqp ifqn 0 core
XCI1 ifip ifin sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCI2 ifin ifip sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCQ1 ifqp ifqn sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCQ2 ifqn ifqp sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
* est. wire: each line across the switch array to the detector tap (as in cattail), and the
* detector's own tap (two resistor heads and one NAND2 input, about 3 fF)
CW0 p0 0 18f
CW1 p1 0 18f
CW2 p2 0 18f
CW3 p3 0 18f
CW4 p4 0 18f
CW5 p5 0 18f
CW6 p6 0 18f
CW7 p7 0 18f

* ---- probes ----
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(run) v(vdut) i(VDUT)

* ---- control ----
.control
tran 10p 40n
let vd = v(vdut)[length(v(vdut))-1]
let vh = 0.5*vd
let v10 = 0.1*vd
let v90 = 0.9*vd
let t0 = 24n
let tlo = 4*833.333e-12
let ok = 1
* RUN must be high before the window opens
let trun = -1
meas tran trun when v(run)=$&vh rise=1
if trun < 0
  let ok = 0
end
if trun > t0
  let ok = 0
end
* first rise of P0 at or after t0, then each line's first rise after the previous line's
let tr0 = -1
meas tran tr0 when v(p0)=$&vh rise=1 td=$&t0
if tr0 < 0
  let ok = 0
  let tr0 = t0
end
let tprev = tr0 - 50p
let wmin = 1e9
let wmax = -1e9
let gmin = 1e9
let gmax = -1e9
let gvmin = 1e9
let emax = 0
foreach k 0 1 2 3 4 5 6 7
  let kn = $k + 1
  if kn = 8
    let kn = 0
  end
  let trk = -1
  let tfk = -1
  let tfvk = -1
  let trn = -1
  let trvn = -1
  let er = 1
  let ef = 1
  meas tran trk when v(p$k)=$&vh rise=1 td=$&tprev
  if trk < 0
    let ok = 0
    let trk = tprev + 417p
  end
  let tbk = trk - 50p
  meas tran tfk when v(p$k)=$&vh fall=1 td=$&trk
  meas tran tfvk when v(p$k)=0.4 fall=1 td=$&trk
  meas tran trn when v(p$&kn)=$&vh rise=1 td=$&trk
  meas tran trvn when v(p$&kn)=0.4 rise=1 td=$&tbk
  meas tran er trig v(p$k) val=$&v10 rise=1 td=$&tbk targ v(p$k) val=$&v90 rise=1 td=$&tbk
  meas tran ef trig v(p$k) val=$&v90 fall=1 td=$&trk targ v(p$k) val=$&v10 fall=1 td=$&trk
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
  * order: line k+1 rises after line k, within one slot plus 100 ps
  if trk - tprev > 517p
    let ok = 0
  end
  let w = (tfk - trk)*1e12
  let g = (trn - tfk)*1e12
  let gv = (trvn - tfvk)*1e12
  echo w{$k}_ps = $&w
  echo gap{$k}_ps = $&g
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
  let tprev = trk
end
let edge = emax*1e12
* power: four whole LO cycles from the first P0 rise of the window
let tp1 = tr0 + 4*tlo
let iavg = 1
meas tran iavg avg i(VDUT) from=$&tr0 to=$&tp1
let pw = -iavg*vd*1e3
if iavg > 0
  let ok = 0
end
if ok = 0
  echo "pulses: a line did not start, fell out of order or a measure found nothing"
  let gmin = -1e3
  let gvmin = -1e3
  let edge = 1e3
  let pw = 1e3
end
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
.endc
.end
