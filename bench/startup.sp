* start-up time of the clock chain

* include the clock chain
.include $ROOT/design/clkgen.spice

* Set CKP's duty to 49.5 %, the input duty error the calibration must absorb.
.param tck=833.333p tr=50p duty=0.495

* Park the hold and the runt at 1 s, beyond every run, until a case sets them.
.param trel=6.1n thold=1 tgap=0 trunt=1 arunt=0 wrunt=120p

* supply clkgen and the buffers
VDUT vdut 0 pwl(0 0 1n {vdd})
VAUX vaux 0 pwl(0 0 1n {vdd})

* Run the clock on its own time, which stops from thold for tgap, so that the clock can be held.
BTW tw 0 V = time < thold ? time : (time < thold+tgap ? thold : time-tgap)

* shape CKP and the runt
BCK ck1 0 V = max(0, min(1, min((v(tw)-2n-tck*floor((v(tw)-2n)/tck))/tr,
+ (duty*tck+tr-(v(tw)-2n-tck*floor((v(tw)-2n)/tck)))/tr)))
+ + arunt*max(0, 1-abs(time-trunt)/(wrunt/2))

* drive CKP and CKN
BCKP ckps 0 V = {vdd}*min(1, v(ck1))
BCKN ckns 0 V = {vdd}*(1-min(1, v(ck1)))
RCKP ckps ckp 100
RCKN ckns ckn 100

* release reset at trel
VRST rsts 0 pwl(0 0 {trel} 0 {trel+50p} {vdd})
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

* save lines and clock
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vdut) v(ckps)

.control
* Make the case vectors before the first run, since they then live in the constants plot
* and outlast the runs.
let tck = 833.333e-12
let tev = vector(8)
let twe = vector(8)
let res = vector(8)

* run the eight cases
let irun = 0
while irun < 7
  if irun < 6
    * Release reset at six phases 139 ps apart, so that one lands within 70 ps of any critical
    * instant, such as the CKB edge at which the retimer samples it.
    let trel = 6.1e-9 + irun*tck/6
    let thold = 1
    let tgap = 0
    let trunt = 1
    let arunt = 0

    * watch 30 ns after release
    let tev[irun] = trel
    let twe[irun] = trel + 30e-9
    let tsim = twe[irun]
    let w0 = irun
    let w1 = irun
  else
    * hold CKP high 20 ns
    let trel = 6.1e-9
    let thold = 2e-9 + 26*tck + 0.25*tck
    let tgap = 20e-9

    * Lift CKP to 0.6 vdd and drop CKN to 0.4 vdd mid-way through a CKP low phase, a partial
    * edge that may clock one counter and not the other.
    let trunt = 2e-9 + 55*tck + 0.78*tck + tgap
    let arunt = 0.6

    * set stop and runt windows
    let tev[6] = thold + tgap
    let twe[6] = trunt - 1e-9
    let tev[7] = trunt
    let twe[7] = trunt + 30e-9
    let tsim = twe[7]
    let w0 = 6
    let w1 = 7
  end

  * set the case and run
  alterparam trel = $&trel
  alterparam thold = $&thold
  alterparam tgap = $&tgap
  alterparam trunt = $&trunt
  alterparam arunt = $&arunt
  reset
  tran 10p $&tsim

  * set the threshold
  let vh = 0.5*v(vdut)[length(v(vdut))-1]

  * judge each window
  let w = w0
  while w <= w1
    let te = tev[w]
    let tend = twe[w]

    * Walk whole LO cycles from the first P0 rise after the event, and keep where the last
    * unbroken run of good cycles began.
    let ready = -1
    let ngood = 0
    let tlast = -1
    let tnext = te
    let more = 1
    while more > 0
      * find the cycle's P0 rise
      let t0 = -1
      meas tran t0 when v(p0)=$&vh rise=1 td=$&tnext
      if t0 < 0
        let more = 0
      end
      if t0 > tend
        let more = 0
      end

      * check each line in turn
      if more > 0
        let good = 1
        let tprev = t0
        foreach k 1 2 3 4 5 6 7 0
          * name the previous line
          let kp = $k - 1
          if kp < 0
            let kp = 7
          end

          * find each rise and fall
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

          * check the rise spacing
          if trk - tprev < 200e-12
            let good = 0
          end
          if trk - tprev > 650e-12
            let good = 0
          end

          * fail an overlap
          if tfp > trk
            let good = 0
          end

          * step to the next line
          let tprev = trk
        end

        * drop cycles past the window
        if tprev > tend
          let more = 0
        end

        * extend or restart the run
        if more > 0
          if good > 0
            if ready < 0
              let ready = t0
            end
            let ngood = ngood + 1
            let tlast = t0
          else
            let ready = -1
            let ngood = 0
          end
        end
        let tnext = t0 + 100e-12
      end
    end

    * Give 1e6 ns, a failure, to a window whose last run of good cycles is shorter than three
    * or stops more than two LO cycles before the window's end, so that a clock that stops
    * after a good start fails.
    if ready < 0
      let res[w] = 1e6
    else
      if ngood < 3
        let res[w] = 1e6
      else
        let res[w] = (ready - te)*1e9
      end
      if tlast < tend - 8*tck
        let res[w] = 1e6
      end
    end
    let w = w + 1
  end
  let irun = irun + 1
end

* print cases and the worst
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
