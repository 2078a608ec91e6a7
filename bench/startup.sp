startup: time from reset release, a stopped clock or a runt edge to eight ordered pulses
* What: clkgen from a supply ramp, with the core on its P lines, in eight cases:
*   ph0..ph5  reset released at six phases of the 1.2 GHz clock, T/6 = 139 ps apart over one
*             whole period, so one release lands within 70 ps of any critical instant (the
*             CKB edge at which the retimer samples it among them);
*   stop      after a release and a clean start, the clock is held (CKP high, CKN low) for
*             20 ns, then runs on;
*   runt      after that, one runt: in the CKP low phase CKP rises to 0.6 vdd and CKN falls
*             to 0.4 vdd and back, a 120 ps triangle (a partial edge that may clock one
*             counter and not the other).
* For each case: the time from the event (release, restart, runt) to the first P0 rise of
* the final run of whole LO cycles in which P0..P7 rise in the order 0,1,...,7 (each 200 to
* 650 ps after the previous one) and each pulse falls before the next one rises (at vdd/2);
* that run must reach the end of the case's window and hold at least three cycles. Printed
* as ready_<case>_ns, and ready_ns = the worst case. A case that never gets there prints
* 1e6 (failure), as does any measure that finds nothing.
* Why: the specification's start-up row (<= 100 ns, budget 50 ns) and design review R8.
* Stimulus: CKP/CKN 0..vdd, 50 ps edges, 100 ohm per side, CKP duty 49.5 %, CKN its
* complement, made by a behavioural source from time so that the clock can be held and a
* runt added (stimulus only). RST_N through a kit buf_2. Trim inputs at mid-code 8 through
* kit buf_2s. Loads as in bench/pulses.sp: the core, its RF at 0.5 V through 50 ohm, the IF
* MIM loads, 18 fF est. wire and detector tap a line, 20 fF on CLK.
* Windows: ph cases 30 ns after the release; stop 24 ns after the restart; runt 30 ns after
* the runt. tran 10p (10 ps step cap).

* ---- includes ----
.include $ROOT/design/clkgen.spice

* ---- parameters ----
.param tck=833.333p tr=50p duty=0.495
* reset release, clock hold (start, length), runt (time, height as a fraction of vdd)
.param trel=6.1n thold=1 tgap=0 trunt=1 arunt=0 wrunt=120p

* ---- sources ----
VDUT vdut 0 pwl(0 0 1n {vdd})
VAUX vaux 0 pwl(0 0 1n {vdd})
* clock time: runs with time, stands still from thold for tgap, then runs on
BTW tw 0 V = time < thold ? time : (time < thold+tgap ? thold : time-tgap)
* CKP in (0..1): 50 ps ramps, high for duty*tck between the ramps' midpoints; plus the runt
BCK ck1 0 V = max(0, min(1, min((v(tw)-2n-tck*floor((v(tw)-2n)/tck))/tr,
+ (duty*tck+tr-(v(tw)-2n-tck*floor((v(tw)-2n)/tck)))/tr)))
+ + arunt*max(0, 1-abs(time-trunt)/(wrunt/2))
BCKP ckps 0 V = {vdd}*min(1, v(ck1))
BCKN ckns 0 V = {vdd}*(1-min(1, v(ck1)))
RCKP ckps ckp 100
RCKN ckns ckn 100
VRST rsts 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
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
VCM rfc 0 0.5
RSP rfc rfp 50
RSN rfc rfn 50
XCORE rfp rfn p0 p1 p2 p3 p4 p5 p6 p7 ifip ifin ifqp ifqn 0 core
XCI1 ifip ifin sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCI2 ifin ifip sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCQ1 ifqp ifqn sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCQ2 ifqn ifqp sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
* est. wire: 15 fF a line across the switch array (as in cattail) plus 3 fF detector tap
CW0 p0 0 18f
CW1 p1 0 18f
CW2 p2 0 18f
CW3 p3 0 18f
CW4 p4 0 18f
CW5 p5 0 18f
CW6 p6 0 18f
CW7 p7 0 18f

* ---- probes ----
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vdut) v(ckps)

* ---- control ----
.control
* cases (windows) 0..5: phases; 6: stop; 7: runt. Runs 0..5 hold one window each, run 6
* holds windows 6 and 7 (stop from the restart to 1 ns before the runt, about 24 ns). Vectors made here live in the constants plot and outlast the runs.
let tck = 833.333e-12
let nwin = 8
let tev = vector(8)
let twe = vector(8)
let res = vector(8)
let irun = 0
while irun < 7
  if irun < 6
    let trel = 6.1e-9 + irun*tck/6
    let thold = 1
    let tgap = 0
    let trunt = 1
    let arunt = 0
    let tev[irun] = trel
    let twe[irun] = trel + 30e-9
    let tsim = twe[irun]
    let w0 = irun
    let w1 = irun
  else
    * hold with CKP high (a quarter period after a CKP rise), 20 ns; the runt in the middle
    * of a CKP low phase (0.78 of a period after a CKP rise, in clock time)
    let trel = 6.1e-9
    let thold = 2e-9 + 26*tck + 0.25*tck
    let tgap = 20e-9
    let trunt = 2e-9 + 55*tck + 0.78*tck + tgap
    let arunt = 0.6
    let tev[6] = thold + tgap
    let twe[6] = trunt - 1e-9
    let tev[7] = trunt
    let twe[7] = trunt + 30e-9
    let tsim = twe[7]
    let w0 = 6
    let w1 = 7
  end
  alterparam trel = $&trel
  alterparam thold = $&thold
  alterparam tgap = $&tgap
  alterparam trunt = $&trunt
  alterparam arunt = $&arunt
  reset
  tran 10p $&tsim
  let vh = 0.5*v(vdut)[length(v(vdut))-1]
  let w = w0
  while w <= w1
    let te = tev[w]
    let tend = twe[w]
    * walk whole LO cycles from the first P0 rise after the event
    let ready = -1
    let ngood = 0
    let tnext = te
    let more = 1
    while more > 0
      let t0 = -1
      meas tran t0 when v(p0)=$&vh rise=1 td=$&tnext
      if t0 < 0
        let more = 0
      end
      if t0 > tend
        let more = 0
      end
      if more > 0
        let good = 1
        let tprev = t0
        foreach k 1 2 3 4 5 6 7 0
          let kp = $k - 1
          if kp < 0
            let kp = 7
          end
          let trk = -1
          let tfp = -1
          meas tran trk when v(p$k)=$&vh rise=1 td=$&tprev
          meas tran tfp when v(p$&kp)=$&vh fall=1 td=$&tprev
          if trk < 0
            let good = 0
            let more = 0
            let trk = tprev
          end
          if tfp < 0
            let good = 0
          end
          * order: the next line rises 200..650 ps after this one
          if trk - tprev < 200e-12
            let good = 0
          end
          if trk - tprev > 650e-12
            let good = 0
          end
          * no overlap: this line falls before the next one rises
          if tfp > trk
            let good = 0
          end
          let tprev = trk
        end
        * a cycle whose closing P0 rise lies beyond the window is not counted
        if tprev > tend
          let more = 0
        end
        if more > 0
          if good > 0
            if ready < 0
              let ready = t0
            end
            let ngood = ngood + 1
          else
            let ready = -1
            let ngood = 0
          end
        end
        let tnext = t0 + 100e-12
      end
    end
    if ready < 0
      let res[w] = 1e6
    else
      if ngood < 3
        let res[w] = 1e6
      else
        let res[w] = (ready - te)*1e9
      end
    end
    let w = w + 1
  end
  let irun = irun + 1
end
let r = res[0]
echo ready_ph0_ns = $&r
let r = res[1]
echo ready_ph1_ns = $&r
let r = res[2]
echo ready_ph2_ns = $&r
let r = res[3]
echo ready_ph3_ns = $&r
let r = res[4]
echo ready_ph4_ns = $&r
let r = res[5]
echo ready_ph5_ns = $&r
let r = res[6]
echo ready_stop_ns = $&r
let r = res[7]
echo ready_runt_ns = $&r
let rmax = vecmax(res)
echo ready_ns = $&rmax
.endc
.end
