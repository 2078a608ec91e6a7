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
* Load on each P line: four core switch gates and two equal dummies (nfet 4 x 0.15 um,
* source/drain/bulk at VSS) plus 20 fF (estimate: 15 fF wire, 5 fF detector tap).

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

* ---- loads: next stage of each P line ----
.subckt pload P VSS
XL1 VSS P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 VSS P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 VSS P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 VSS P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 VSS P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 VSS P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* est. wire 15 fF + detector tap 5 fF
CW P VSS 20f
.ends pload
XL0 p0 0 pload
XL1 p1 0 pload
XL2 p2 0 pload
XL3 p3 0 pload
XL4 p4 0 pload
XL5 p5 0 pload
XL6 p6 0 pload
XL7 p7 0 pload

* ---- probes ----
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(run) i(VDUT)

* ---- control ----
.control
tran 10p 42n
let vh = 0.5*vdd
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let t0 = 28.5n
* first rise of P0 after t0, then each next line's first rise after the previous one
meas tran tr0 when v(p0)=vh rise=1 td=$&t0
let tprev = tr0
let wmin = 1
let wmax = -1
let gmin = 1
let gmax = -1
let gvmin = 1
let emax = 0
let ok = 1
foreach k 0 1 2 3 4 5 6 7
  let kn = $k + 1
  if kn = 8
    let kn = 0
  end
  meas tran trk when v(p$k)=vh rise=1 td=$&tprev
  meas tran tfk when v(p$k)=vh fall=1 td=$&trk
  meas tran tfvk when v(p$k)=0.4 fall=1 td=$&trk
  meas tran trn when v(p$&kn)=vh rise=1 td=$&trk
  meas tran trvn when v(p$&kn)=0.4 rise=1 td=$&trk
  meas tran er trig v(p$k) val=$&v10 rise=1 td=$&tprev targ v(p$k) val=$&v90 rise=1 td=$&tprev
  meas tran ef trig v(p$k) val=$&v90 fall=1 td=$&trk targ v(p$k) val=$&v10 fall=1 td=$&trk
  let w = (tfk - trk)*1e12
  let g = (trn - tfk)*1e12
  let gv = (trvn - tfvk)*1e12
  echo "w$k""_ps = $&w"
  echo "gap$k""_ps = $&g"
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
* a pulse train out of order shows as a gap far from the 5-25 ps window
let edge = emax*1e12
echo "wmin_ps = $&wmin"
echo "wmax_ps = $&wmax"
echo "edge_ps = $&edge"
echo "gap_min_ps = $&gmin"
echo "gap_max_ps = $&gmax"
echo "gapvt_min_ps = $&gvmin"
* power: four whole LO cycles from the first P0 rise at or after t0
let tp1 = tr0 + 4*3.333333e-9
meas tran iavg avg i(VDUT) from=$&tr0 to=$&tp1
let pw = -iavg*vdd*1e3
echo "power_mw = $&pw"
.endc
.end
