* ddet: windowed duty-cycle detector with the comparator

*** parameters
.param tp=3.333333n
.param tslot={tp/8}
.param t0=1n
.param tedge=45p
.param wd=405p
.param dl=0.3n
.param tw={t0+3*tp}
.param ts={tw+19*tp}
.param dw0=0
.param dstep=40p
.param cmp0=0

*** supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

*** pulse lines: 12.5 % pulses through 100 ohm, line k one slot after line k-1
* widths are at 50 %; line 0 carries dw0 (the resolution runs), line 3 widens by dstep
* one period after the direct decision of pair 8 starts, SETTLE periods ahead of its
* request (an 8-LSB code step)
VP0 PB0 0 PULSE(0 {vdd} {t0+0*tslot} {tedge} {tedge} {wd-tedge+dw0} {tp})
VP1 PB1 0 PULSE(0 {vdd} {t0+1*tslot} {tedge} {tedge} {wd-tedge} {tp})
VP2 PB2 0 PULSE(0 {vdd} {t0+2*tslot} {tedge} {tedge} {wd-tedge} {tp})
VP3 PN3 0 PULSE(0 {vdd} {t0+3*tslot} {tedge} {tedge} {wd-tedge} {tp})
VW3 PW3 0 PULSE(0 {vdd} {ts+153*tp+3*tslot} {tedge} {tedge} {wd-tedge+dstep} {tp})
BP3 PB3 0 V=max(v(PN3),v(PW3))
VP4 PB4 0 PULSE(0 {vdd} {t0+4*tslot} {tedge} {tedge} {wd-tedge} {tp})
VP5 PB5 0 PULSE(0 {vdd} {t0+5*tslot} {tedge} {tedge} {wd-tedge} {tp})
VP6 PB6 0 PULSE(0 {vdd} {t0+6*tslot} {tedge} {tedge} {wd-tedge} {tp})
VP7 PB7 0 PULSE(0 {vdd} {t0+7*tslot} {tedge} {tedge} {wd-tedge} {tp})
RP0 PB0 P0 100
RP1 PB1 P1 100
RP2 PB2 P2 100
RP3 PB3 P3 100
RP4 PB4 P4 100
RP5 PB5 P5 100
RP6 PB6 P6 100
RP7 PB7 P7 100

*** line load: the core, RF at 0.5 V through 50 ohm, IF into 0.15 pF differential
VRF RF 0 0.5
RRFP RF RFP 50
RRFN RF RFN 50
XCORE RFP RFN P0 P1 P2 P3 P4 P5 P6 P7 IFIP IFIN IFQP IFQN VSS core
XCI1 IFIP IFIN sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05
XCI2 IFIN IFIP sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05
XCQ1 IFQP IFQN sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05
XCQ2 IFQN IFQP sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05

*** logic: decisions in pairs of 19 LO periods from ts, a direct one (SETTLE 4, a new SEL)
* then an exchanged one (SETTLE 3); each output moves dl after a CLK (P0) edge, through a kit buf_1
* pairs 0-7: SEL = 0..7, equal widths; pairs 8, 9: SEL = 3 with the step on line 3
* Precede pair 0 by a pair on line 7 from tw that is not read, so every read pair follows a
* settled pair. The first pair after start-up reads up to 0.15 LSB low while the integrator's
* common mode settles.
VSEL0 SS0 0 PWL(0 0 {ts+0*tp+dl} 0 {ts+0*tp+dl+40p} {vdd} {ts+19*tp+dl} {vdd} {ts+19*tp+dl+40p} 0)
VSEL1 SS1 0 PWL(0 0 {ts+19*tp+dl} 0 {ts+19*tp+dl+40p} {vdd} {ts+38*tp+dl} {vdd} {ts+38*tp+dl+40p} 0)
VSEL2 SS2 0 PWL(0 0 {ts+38*tp+dl} 0 {ts+38*tp+dl+40p} {vdd} {ts+57*tp+dl} {vdd} {ts+57*tp+dl+40p} 0)
VSEL3 SS3 0 PWL(0 0 {ts+57*tp+dl} 0 {ts+57*tp+dl+40p} {vdd} {ts+76*tp+dl} {vdd} {ts+76*tp+dl+40p} 0 {ts+152*tp+dl} 0 {ts+152*tp+dl+40p} {vdd} {ts+190*tp+dl} {vdd} {ts+190*tp+dl+40p} 0)
VSEL4 SS4 0 PWL(0 0 {ts+76*tp+dl} 0 {ts+76*tp+dl+40p} {vdd} {ts+95*tp+dl} {vdd} {ts+95*tp+dl+40p} 0)
VSEL5 SS5 0 PWL(0 0 {ts+95*tp+dl} 0 {ts+95*tp+dl+40p} {vdd} {ts+114*tp+dl} {vdd} {ts+114*tp+dl+40p} 0)
VSEL6 SS6 0 PWL(0 0 {ts+114*tp+dl} 0 {ts+114*tp+dl+40p} {vdd} {ts+133*tp+dl} {vdd} {ts+133*tp+dl+40p} 0)
VSEL7 SS7 0 PWL(0 0 {tw+dl} 0 {tw+dl+40p} {vdd} {ts+dl} {vdd} {ts+dl+40p} 0 {ts+133*tp+dl} 0 {ts+133*tp+dl+40p} {vdd} {ts+152*tp+dl} {vdd} {ts+152*tp+dl+40p} 0)
VREF0 SR0 0 PWL(0 0 {ts+0*tp+dl} 0 {ts+0*tp+dl+40p} {vdd} {ts+10*tp+dl} {vdd} {ts+10*tp+dl+40p} 0 {ts+86*tp+dl} 0 {ts+86*tp+dl+40p} {vdd} {ts+95*tp+dl} {vdd} {ts+95*tp+dl+40p} 0)
VREF1 SR1 0 PWL(0 0 {ts+19*tp+dl} 0 {ts+19*tp+dl+40p} {vdd} {ts+29*tp+dl} {vdd} {ts+29*tp+dl+40p} 0 {ts+105*tp+dl} 0 {ts+105*tp+dl+40p} {vdd} {ts+114*tp+dl} {vdd} {ts+114*tp+dl+40p} 0)
VREF2 SR2 0 PWL(0 0 {ts+38*tp+dl} 0 {ts+38*tp+dl+40p} {vdd} {ts+48*tp+dl} {vdd} {ts+48*tp+dl+40p} 0 {ts+124*tp+dl} 0 {ts+124*tp+dl+40p} {vdd} {ts+133*tp+dl} {vdd} {ts+133*tp+dl+40p} 0)
VREF3 SR3 0 PWL(0 0 {tw+10*tp+dl} 0 {tw+10*tp+dl+40p} {vdd} {ts+dl} {vdd} {ts+dl+40p} 0 {ts+57*tp+dl} 0 {ts+57*tp+dl+40p} {vdd} {ts+67*tp+dl} {vdd} {ts+67*tp+dl+40p} 0 {ts+143*tp+dl} 0 {ts+143*tp+dl+40p} {vdd} {ts+162*tp+dl} {vdd} {ts+162*tp+dl+40p} 0 {ts+171*tp+dl} 0 {ts+171*tp+dl+40p} {vdd} {ts+181*tp+dl} {vdd} {ts+181*tp+dl+40p} 0)
VREF4 SR4 0 PWL(0 0 {ts+10*tp+dl} 0 {ts+10*tp+dl+40p} {vdd} {ts+19*tp+dl} {vdd} {ts+19*tp+dl+40p} 0 {ts+76*tp+dl} 0 {ts+76*tp+dl+40p} {vdd} {ts+86*tp+dl} {vdd} {ts+86*tp+dl+40p} 0)
VREF5 SR5 0 PWL(0 0 {ts+29*tp+dl} 0 {ts+29*tp+dl+40p} {vdd} {ts+38*tp+dl} {vdd} {ts+38*tp+dl+40p} 0 {ts+95*tp+dl} 0 {ts+95*tp+dl+40p} {vdd} {ts+105*tp+dl} {vdd} {ts+105*tp+dl+40p} 0)
VREF6 SR6 0 PWL(0 0 {ts+48*tp+dl} 0 {ts+48*tp+dl+40p} {vdd} {ts+57*tp+dl} {vdd} {ts+57*tp+dl+40p} 0 {ts+114*tp+dl} 0 {ts+114*tp+dl+40p} {vdd} {ts+124*tp+dl} {vdd} {ts+124*tp+dl+40p} 0)
VREF7 SR7 0 PWL(0 0 {tw+dl} 0 {tw+dl+40p} {vdd} {tw+10*tp+dl} {vdd} {tw+10*tp+dl+40p} 0 {ts+67*tp+dl} 0 {ts+67*tp+dl+40p} {vdd} {ts+76*tp+dl} {vdd} {ts+76*tp+dl+40p} 0 {ts+133*tp+dl} 0 {ts+133*tp+dl+40p} {vdd} {ts+143*tp+dl} {vdd} {ts+143*tp+dl+40p} 0 {ts+162*tp+dl} 0 {ts+162*tp+dl+40p} {vdd} {ts+171*tp+dl} {vdd} {ts+171*tp+dl+40p} 0 {ts+181*tp+dl} 0 {ts+181*tp+dl+40p} {vdd} {ts+190*tp+dl} {vdd} {ts+190*tp+dl+40p} 0)
VCH SCH 0 PULSE(0 {vdd} {tw+10*tp+dl} 40p 40p {9*tp-40p} {19*tp})
* STRB: low for 4 periods from each direct E0 and 3 from each exchanged E0, low before tw
VSA SSA 0 PULSE({vdd} 0 {tw+dl} 40p 40p {4*tp-40p} {19*tp})
VSB SSB 0 PULSE({vdd} 0 {tw+10*tp+dl} 40p 40p {3*tp-40p} {19*tp})
VSC SSC 0 PWL(0 0 {tw+dl} 0 {tw+dl+40p} {vdd})
BSR SST 0 V=min(min(v(SSA),v(SSB)),v(SSC))
VEN SEN 0 PWL(0 0 0.5n 0 0.54n {vdd})
XBS0 SS0 VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_1
XBS1 SS1 VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_1
XBS2 SS2 VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_1
XBS3 SS3 VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_1
XBS4 SS4 VSS VSS VDD VDD SEL4 sky130_fd_sc_hd__buf_1
XBS5 SS5 VSS VSS VDD VDD SEL5 sky130_fd_sc_hd__buf_1
XBS6 SS6 VSS VSS VDD VDD SEL6 sky130_fd_sc_hd__buf_1
XBS7 SS7 VSS VSS VDD VDD SEL7 sky130_fd_sc_hd__buf_1
XBR0 SR0 VSS VSS VDD VDD REF0 sky130_fd_sc_hd__buf_1
XBR1 SR1 VSS VSS VDD VDD REF1 sky130_fd_sc_hd__buf_1
XBR2 SR2 VSS VSS VDD VDD REF2 sky130_fd_sc_hd__buf_1
XBR3 SR3 VSS VSS VDD VDD REF3 sky130_fd_sc_hd__buf_1
XBR4 SR4 VSS VSS VDD VDD REF4 sky130_fd_sc_hd__buf_1
XBR5 SR5 VSS VSS VDD VDD REF5 sky130_fd_sc_hd__buf_1
XBR6 SR6 VSS VSS VDD VDD REF6 sky130_fd_sc_hd__buf_1
XBR7 SR7 VSS VSS VDD VDD REF7 sky130_fd_sc_hd__buf_1
XBCH SCH VSS VSS VDD VDD CHOP sky130_fd_sc_hd__buf_1
XBST SST VSS VSS VDD VDD STRB sky130_fd_sc_hd__buf_1
XBEN SEN VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_1

*** DUT: detector, comparator, CMP into a kit buf_1
XDUT P0 P1 P2 P3 P4 P5 P6 P7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ REF0 REF1 REF2 REF3 REF4 REF5 REF6 REF7 CHOP STRB EN X Y STB VDD VSS ddet
XCMP X Y STB CMP VDD VSS sarcmp
XLD CMP VSS VSS VDD VDD CMPO sky130_fd_sc_hd__buf_1

*** start-up: averaging nodes at vdd/8 (their mean)
.ic v(xdut.a0)={vdd/8} v(xdut.a1)={vdd/8} v(xdut.a2)={vdd/8} v(xdut.a3)={vdd/8}
.ic v(xdut.a4)={vdd/8} v(xdut.a5)={vdd/8} v(xdut.a6)={vdd/8} v(xdut.a7)={vdd/8}
.ic v(xdut.m)={vdd/8} v(xdut.s2)={vdd/8} v(xdut.m2)={vdd/8}
.ic v(x)={vdd/8} v(y)={vdd/8}

*** the comparator's latch preset to cmp0 in the window of pair 0's direct decision
VPRE PRE 0 PWL(0 0 {ts+5.5*tp} 0 {ts+5.5*tp+0.1n} 1 {ts+6.5*tp} 1 {ts+6.5*tp+0.1n} 0)
VCP CPRE 0 {cmp0*vdd}
SPRE CMP CPRE PRE 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=100 roff=1e12

*** probes
.save v(x) v(y) v(stb) v(cmp) v(strb) v(vdd) v(p0) v(xdut.w) v(xdut.rsti) v(xdut.s2) v(xdut.m2)

*** control
.control
set noaskquit
let tpv = 3.333333e-9
let tsv = 1e-9 + 22*tpv
let tslv = tpv/8
let wdv = 405e-12
let dlv = 0.3e-9

* run the 19 decisions of pairs 0-8 and the direct one of pair 9
echo "ddet: run 1, static error, step and gain (19 decisions after the unread pair)"
tran 10p 677n
let vd = v(vdd)[0]
let vh = vd/2
let v9 = 0.9*vd
let v1 = 0.1*vd
let xy = v(x) - v(y)
let sm = v(xdut.s2) - v(xdut.m2)
let lsbv = vd*5e-12/tpv
* line delay of the bench: P0's first rise at 50 % against its source
let tl0 = -1
meas tran tl0 when v(p0)=$&vh rise=1
let toff = tl0 - 1e-9

* per decision: window open (RSTI falls), hold (W falls), strobe, reading at the hold
let rd = vector(19)
let rw = vector(19)
let nstb = 0
let wmax = 0
let pmax = 0
let opsum = 0
let opmax = -1
let opmin = 1
let cmo = 0
let i = 0
while i < 19
  let p = floor(i/2)
  let xch = i - 2*p
  let e0 = tsv + 19*p*tpv + 10*xch*tpv
  let e1 = e0 + (10 - xch)*tpv
  if p < 8
    let sel = p
  else
    let sel = 3
  end
  let ref = sel + 4*xch
  if ref > 7
    let ref = ref - 8
  end
  let th = -1
  let ew = e0 + (4 - xch)*tpv
  meas tran th when v(xdut.w)=$&vh fall=1 from=$&ew to=$&e1
  let to = -1
  meas tran to when v(xdut.rsti)=$&vh fall=last from=$&e0 to=$&th
  let tsb = -1
  meas tran tsb when v(stb)=$&vh rise=1 from=$&e0 to=$&e1
  if th > 0 & to > 0 & tsb > 0
    let nstb = nstb + 1
    let tr = th + 10e-12
    meas tran xyi find xy at=$&tr
    let rd[i] = xyi
    let rw[i] = to
    let tcm = to - 20e-12
    meas tran xcm find v(x) at=$&tcm
    let tcb = to - tpv
    meas tran scm avg v(xdut.s2) from=$&tcb to=$&to
    let cmo = cmo + (xcm - scm)/19
    let wl = abs(th - to - 2*tpv)
    if wl > wmax
      let wmax = wl
    end
    * the P_REF fall that closes the window, and STRB rise to strobe path
    * Line 3 carries the step from pair 8 on, so its fall comes dstep later there.
    let tq = 1e-9 + toff + ref*tslv + wdv + 0.5*45e-12
    if p > 7 & ref = 3
      let tq = tq + 40e-12
    end
    let nq = floor((th - tq)/tpv)
    let tq = tq + nq*tpv
    let path = tsb - tq
    if path > pmax
      let pmax = path
    end
    let op = to - (tq - 2*tpv)
    let opsum = opsum + op
    if op > opmax
      let opmax = op
    end
    if op < opmin
      let opmin = op
    end
    echo "decision $&i sel $&sel ref $&ref chop $&xch: open $&to hold $&th strobe $&tsb x-y $&xyi path $&path open-after-ref $&op x-s2 $&xcm $&scm"
  else
    echo "decision $&i: no window found"
  end
  let i = i + 1
end
let strobes = nstb
let window_error_ps = 1e12*wmax
let stb_path_ns = 1e9*pmax
let open_delay_ps = 1e12*opsum/nstb
let open_spread_ps = 1e12*(opmax - opmin)

* output per LSB: line 3 widened by 7 LSB of (w_sel - mean), direct and exchanged
let gd = (rd[18] - rd[6])/7
let gx = -(rd[17] - rd[7])/7
let g = (gd + gx)/2
let out_mv_per_lsb = 1000*g
let out_direct_mv_per_lsb = 1000*gd
let out_exch_mv_per_lsb = 1000*gx
let step_error_lsb = (rd[16] - rd[18])/g

* static error per line: direct reads (x-y)/g, exchanged -(x-y)/g; step 1 offset from line 3
let dd = vector(8)
let de = vector(8)
let k = 0
while k < 8
  let dd[k] = rd[2*k]/g
  let de[k] = -rd[2*k+1]/g
  let k = k + 1
end
let off = (dd[3] - de[3])/2
let cd = dd - off
let ce = de + off
let static_direct_mean_lsb = mean(dd)
let static_direct_spread_lsb = maximum(dd) - minimum(dd)
let static_exch_mean_lsb = mean(de)
let static_exch_spread_lsb = maximum(de) - minimum(de)
let static_max_lsb = max(maximum(abs(dd)), maximum(abs(de)))
let step1_offset_lsb = off
let resid_direct_mean_lsb = mean(cd)
let resid_direct_spread_lsb = maximum(cd) - minimum(cd)
let resid_exch_mean_lsb = mean(ce)
let resid_exch_spread_lsb = maximum(ce) - minimum(ce)
let resid_max_lsb = max(maximum(abs(cd)), maximum(abs(ce)))
let k = 0
while k < 8
  let a1 = dd[k]
  let a2 = de[k]
  let a3 = cd[k]
  let a4 = ce[k]
  echo "line $&k: direct $&a1 exchanged $&a2 corrected $&a3 $&a4 (LSB)"
  let k = k + 1
end

* settling: one-period means of s2-m2 (the integrator's input) while the integrator is
* held, in LSB of the step's settled change at the averagers (lsbin)
* code step: against pair 9 at the same time after its E0 (settled, same loading)
let ta = tsv + 57*tpv + 2*tpv
let tb = ta + tpv
meas tran smi avg sm from=$&ta to=$&tb
let ta = tsv + 171*tpv + 2*tpv
let tb = ta + tpv
meas tran smf avg sm from=$&ta to=$&tb
let lsbin = abs(smf - smi)/7
let tol = 0.25*lsbin
let tstep = tsv + 153*tpv + 3*tslv + wdv + toff
let t8 = tsv + 152*tpv
let t9 = tsv + 171*tpv
let tset = -1
let j = 0
while j < 24
  let ta = tstep - tpv + j*tslv
  let tb = ta + tpv
  meas tran sm8 avg sm from=$&ta to=$&tb
  let ta = ta - t8 + t9
  let tb = ta + tpv
  meas tran sm9 avg sm from=$&ta to=$&tb
  if abs(sm8 - sm9) > tol
    let tset = ta - t9 + t8 + tpv - tstep
  end
  let j = j + 1
end
let settle_code_ns = 1e9*tset
* change of SEL (pairs 1-8): against the last period before the window opens
let tsw = 0
let p = 1
while p < 9
  let tc = tsv + 19*p*tpv + dlv
  let tw = rw[2*p]
  let ta = tw - tpv
  meas tran smw avg sm from=$&ta to=$&tw
  let tset = 0
  let j = 0
  while j < 40
    let ta = tc + j*tslv
    let tb = ta + tpv
    if tb < tw
      meas tran smj avg sm from=$&ta to=$&tb
      if abs(smj - smw) > tol
        let tset = tb - tc
      end
    end
    let j = j + 1
  end
  if tset > tsw
    let tsw = tset
  end
  let p = p + 1
end
let settle_sel_ns = 1e9*tsw
let lsb_at_averagers_mv = 1000*lsbin

echo "out_mv_per_lsb = $&out_mv_per_lsb"
echo "out_direct_mv_per_lsb = $&out_direct_mv_per_lsb"
echo "out_exch_mv_per_lsb = $&out_exch_mv_per_lsb"
echo "lsb_at_averagers_mv = $&lsb_at_averagers_mv"
echo "static_direct_mean_lsb = $&static_direct_mean_lsb"
echo "static_direct_spread_lsb = $&static_direct_spread_lsb"
echo "static_exch_mean_lsb = $&static_exch_mean_lsb"
echo "static_exch_spread_lsb = $&static_exch_spread_lsb"
echo "static_max_lsb = $&static_max_lsb"
echo "step1_offset_lsb = $&step1_offset_lsb"
echo "resid_direct_mean_lsb = $&resid_direct_mean_lsb"
echo "resid_direct_spread_lsb = $&resid_direct_spread_lsb"
echo "resid_exch_mean_lsb = $&resid_exch_mean_lsb"
echo "resid_exch_spread_lsb = $&resid_exch_spread_lsb"
echo "resid_max_lsb = $&resid_max_lsb"
echo "step_error_lsb = $&step_error_lsb"
echo "settle_code_ns = $&settle_code_ns"
echo "settle_sel_ns = $&settle_sel_ns"
echo "strobes = $&strobes"
echo "window_error_ps = $&window_error_ps"
echo "open_delay_ps = $&open_delay_ps"
echo "open_spread_ps = $&open_spread_ps"
echo "stb_path_ns = $&stb_path_ns"
let open_cm_offset_mv = 1000*cmo
echo "open_cm_offset_mv = $&open_cm_offset_mv"
let d0 = dd[0]
let dwp = (0.5 - d0)*5e-12*8/7
let dwn = (-0.5 - d0)*5e-12*8/7
set dwp = "$&dwp"
set dwn = "$&dwn"
set gs = "$&g"
set ps = "$&pmax"

* resolution: the first read decision (line 0 direct) at +0.5 and -0.5 LSB, CMP preset opposite
* Both decisions of the unread pair come first, so each reads the first strobe after ts.
echo "ddet: run 2, line 0 direct at +0.5 LSB"
alterparam dw0=$dwp
alterparam cmp0=0
reset
tran 10p 104n
let vd = v(vdd)[0]
let vh = vd/2
let v9 = 0.9*vd
let xy = v(x) - v(y)
let tsb = -1
let tsr = 1e-9 + 22*3.333333e-9
meas tran tsb when v(stb)=$&vh rise=1 from=$&tsr
let tcm = -1
meas tran tcm when v(cmp)=$&v9 rise=1 from=$&tsb
let th = -1
meas tran th when v(xdut.w)=$&vh fall=1 from=$&tsr
let tr = th + 10e-12
meas tran xyp find xy at=$&tr
let read_pos_lsb = xyp/$gs
let dpos = tcm - tsb
if tcm < 0
  let dpos = 1
end
set dpos = "$&dpos"
echo "read_pos_lsb = $&read_pos_lsb"

echo "ddet: run 3, line 0 direct at -0.5 LSB"
alterparam dw0=$dwn
alterparam cmp0=1
reset
tran 10p 104n
let vd = v(vdd)[0]
let vh = vd/2
let v1 = 0.1*vd
let xy = v(x) - v(y)
let tsb = -1
let tsr = 1e-9 + 22*3.333333e-9
meas tran tsb when v(stb)=$&vh rise=1 from=$&tsr
let tcm = -1
meas tran tcm when v(cmp)=$&v1 fall=1 from=$&tsb
let th = -1
meas tran th when v(xdut.w)=$&vh fall=1 from=$&tsr
let tr = th + 10e-12
meas tran xyn find xy at=$&tr
let read_neg_lsb = xyn/$gs
let dneg = tcm - tsb
if tcm < 0
  let dneg = 1
end
let resolve_half_lsb_ns = 1e9*max($dpos, dneg)
let cmp_ready_ns = 1e9*($ps + max($dpos, dneg))
echo "read_neg_lsb = $&read_neg_lsb"
echo "resolve_half_lsb_ns = $&resolve_half_lsb_ns"
echo "cmp_ready_ns = $&cmp_ready_ns"
.endc
.end
