* ddet: ripple, gain and settling of the duty-cycle detector, and its strobe timing
*
* What is measured and why:
*  ripple_lsb   worst |X-Y at the strobe instant - mean of X-Y over the LO period before it|,
*               over all eight SEL values (0..7, 48 ns each, CHOP=0), in LSB of 5 ps at the
*               corner's vdd (vdd*5 ps/3333 ps). The ripple of P_SEL's channel travels with the
*               signal through the CHOP exchange, so it biases every step the same way; budget
*               0.15 LSB at every corner (shortest LSB at ff_hot).
*  gain_mv_per_lsb  settled change of X-Y at the strobe instants for a 5 ps width change
*               (from an 8 LSB = 40 ps widening of P7 with SEL=7, divided by 8).
*  settle_ns    from the first widened pulse to the last strobe instant at which X-Y is still
*               more than 0.25 LSB (of the measured gain) from its final value; budget 40 ns
*               (12 LO cycles) at ss_cold.
*  chop_residual_lsb  (X-Y direct - X-Y exchanged)/2 at SEL=7, equal widths: what the mean of a
*               direct and an exchanged search leaves (ripple and any path error), in LSB.
*  chan_offset_mv  (X-Y direct + X-Y exchanged)/2: the static offset that the exchange cancels.
*  stb_delay_ns, stb_width_ns  STRB rising (50 %) to STB rising (50 %), worst over all SEL
*               values; and the width of one strobe.
*  strobes      number of STB pulses in the SEL sweep (one per STRB request: must equal requests).
* Stimulus: P0..P7 from pulse sources through 100 ohm, 40 ps edges, 417 ps wide at 50 %, period
* 3333 ps, line k delayed by k*416.7 ps; parameters wline, dw0 (static widening of line wline
* from t=0, ps) and dstep (widening added from cycle nstep). Logic inputs through kit buf_2
* from sources, as the logic drives them; STRB rises 0.3 ns after P0 (a ph0 edge plus the
* logic's clock-to-output) every second LO period and stays high one period.
* Loads: X, Y, STB into sarcmp, CMP into a kit buf_1.

*** includes: models, corner and cells come from signoff

*** parameters
.param tper=3333.3p
.param tslot={tper/8}
.param t0=1n
.param wline=7
.param dw0=0
.param dstep=40p
.param nstep=144
.param twin=48n

*** sources
VDD VDD 0 {vdd}
VSS VSS 0 0
* pulse lines: normal pulse, and the widened one from cycle nstep; the line is their maximum
VPN0 PN0 0 PULSE(0 {vdd} {t0+0*tslot} 40p 40p {377p + (wline==0 ? dw0 : 0)} {tper})
VPW0 PW0 0 PULSE(0 {vdd} {t0+0*tslot+nstep*tper} 40p 40p {377p + (wline==0 ? dw0+dstep : 0)} {tper})
BP0 PB0 0 V=max(v(PN0),v(PW0))
RP0 PB0 P0 100
VPN1 PN1 0 PULSE(0 {vdd} {t0+1*tslot} 40p 40p {377p + (wline==1 ? dw0 : 0)} {tper})
VPW1 PW1 0 PULSE(0 {vdd} {t0+1*tslot+nstep*tper} 40p 40p {377p + (wline==1 ? dw0+dstep : 0)} {tper})
BP1 PB1 0 V=max(v(PN1),v(PW1))
RP1 PB1 P1 100
VPN2 PN2 0 PULSE(0 {vdd} {t0+2*tslot} 40p 40p {377p + (wline==2 ? dw0 : 0)} {tper})
VPW2 PW2 0 PULSE(0 {vdd} {t0+2*tslot+nstep*tper} 40p 40p {377p + (wline==2 ? dw0+dstep : 0)} {tper})
BP2 PB2 0 V=max(v(PN2),v(PW2))
RP2 PB2 P2 100
VPN3 PN3 0 PULSE(0 {vdd} {t0+3*tslot} 40p 40p {377p + (wline==3 ? dw0 : 0)} {tper})
VPW3 PW3 0 PULSE(0 {vdd} {t0+3*tslot+nstep*tper} 40p 40p {377p + (wline==3 ? dw0+dstep : 0)} {tper})
BP3 PB3 0 V=max(v(PN3),v(PW3))
RP3 PB3 P3 100
VPN4 PN4 0 PULSE(0 {vdd} {t0+4*tslot} 40p 40p {377p + (wline==4 ? dw0 : 0)} {tper})
VPW4 PW4 0 PULSE(0 {vdd} {t0+4*tslot+nstep*tper} 40p 40p {377p + (wline==4 ? dw0+dstep : 0)} {tper})
BP4 PB4 0 V=max(v(PN4),v(PW4))
RP4 PB4 P4 100
VPN5 PN5 0 PULSE(0 {vdd} {t0+5*tslot} 40p 40p {377p + (wline==5 ? dw0 : 0)} {tper})
VPW5 PW5 0 PULSE(0 {vdd} {t0+5*tslot+nstep*tper} 40p 40p {377p + (wline==5 ? dw0+dstep : 0)} {tper})
BP5 PB5 0 V=max(v(PN5),v(PW5))
RP5 PB5 P5 100
VPN6 PN6 0 PULSE(0 {vdd} {t0+6*tslot} 40p 40p {377p + (wline==6 ? dw0 : 0)} {tper})
VPW6 PW6 0 PULSE(0 {vdd} {t0+6*tslot+nstep*tper} 40p 40p {377p + (wline==6 ? dw0+dstep : 0)} {tper})
BP6 PB6 0 V=max(v(PN6),v(PW6))
RP6 PB6 P6 100
VPN7 PN7 0 PULSE(0 {vdd} {t0+7*tslot} 40p 40p {377p + (wline==7 ? dw0 : 0)} {tper})
VPW7 PW7 0 PULSE(0 {vdd} {t0+7*tslot+nstep*tper} 40p 40p {377p + (wline==7 ? dw0+dstep : 0)} {tper})
BP7 PB7 0 V=max(v(PN7),v(PW7))
RP7 PB7 P7 100
* SEL counts 0..7, one value per twin; then SEL=7 with CHOP=1 for one twin, then CHOP=0
VS0 SS0 0 PULSE(0 {vdd} {twin} 40p 40p {twin-40p} {2*twin})
VS1 SS1 0 PULSE(0 {vdd} {2*twin} 40p 40p {2*twin-40p} {4*twin})
VS2 SS2 0 PWL(0 0 {4*twin} 0 {4*twin+40p} {vdd})
VCH SCH 0 PWL(0 0 {8*twin} 0 {8*twin+40p} {vdd} {9*twin} {vdd} {9*twin+40p} 0)
VEN SEN 0 PWL(0 0 0.5n 0 0.54n {vdd})
VSR SSR 0 PULSE(0 {vdd} {t0+0.3n} 40p 40p {tper-40p} {2*tper})
RSEL0 SS0 SS0R 100
XBSEL0 SS0R VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
RSEL1 SS1 SS1R 100
XBSEL1 SS1R VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
RSEL2 SS2 SS2R 100
XBSEL2 SS2R VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_2
RCHOP SCH SCHR 100
XBCHOP SCHR VSS VSS VDD VDD CHOP sky130_fd_sc_hd__buf_2
REN SEN SENR 100
XBEN SENR VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
RSTRB SSR SSRR 100
XBSTRB SSRR VSS VSS VDD VDD STRB sky130_fd_sc_hd__buf_2

*** DUT
XDUT P0 P1 P2 P3 P4 P5 P6 P7 SEL0 SEL1 SEL2 CHOP STRB EN X Y STB VDD VSS ddet
XCMP X Y STB CMP VDD VSS sarcmp
XLD CMP VSS VSS VDD VDD CMPO sky130_fd_sc_hd__buf_1
* start the capacitors near vdd/8 (the mean of a 12.5 % pulse), as after long operation
.ic v(xdut.s)={vdd/8} v(xdut.m)={vdd/8} v(xdut.dum)={vdd/8} v(xdut.na)={vdd/8} v(xdut.nb)={vdd/8} v(x)={vdd/8} v(y)={vdd/8}

*** probes
.save v(x) v(y) v(stb) v(strb) v(vdd) v(p7)

*** control
.control
set noaskquit
tran 10p 560n
let vxy = v(x) - v(y)
let vd = v(vdd)[0]
let vh = vd/2
let lsbv = vd*5e-12/3333.3e-12
let tp = 3333.3e-12
* ---- ripple and strobe timing over the SEL sweep ----
let worst = 0
let dmax = 0
let j = 0
while j < 8
  let ta = 48n*j + 30n
  let tb = 48n*(j+1)
  meas tran tsj when v(stb)=$&vh rise=last from=$&ta to=$&tb
  let tc = tsj - 4n
  meas tran trj when v(strb)=$&vh rise=last from=$&tc to=$&tsj
  let tq = tsj - tp
  meas tran xyj find vxy at=$&tsj
  meas tran avj avg vxy from=$&tq to=$&tsj
  let rj = abs(xyj - avj)/lsbv
  let dj = tsj - trj
  meas tran tfj when v(stb)=$&vh fall=1 from=$&tsj
  let wj = tfj - tsj
  echo "sel $&j: strobe at $&tsj, delay $&dj, width $&wj, xy $&xyj, mean $&avj, ripple_lsb $&rj"
  if rj > worst
    let worst = rj
  end
  if dj > dmax
    let dmax = dj
  end
  let j = j + 1
end
meas tran tfall when v(stb)=$&vh fall=1 from=$&tsj
let stb_width_ns = (tfall - tsj)*1e9
let stb_delay_ns = dmax*1e9
let ripple_lsb = worst
meas tran nstb_r when v(stb)=$&vh rise=last from=0 to=384n
meas tran nsr when v(strb)=$&vh rise=last from=0 to=384n
* count strobes and requests in the sweep
let ns = 0
let nr = 0
let k = 1
while k < 200
  let tk = 1.3n + (k-1)*2*tp - 0.1n
  let tk2 = tk + 2*tp
  if tk2 < 384n
    meas tran cnt when v(stb)=$&vh rise=1 from=$&tk to=$&tk2
    if cnt > 0
      let ns = ns + 1
    end
    let nr = nr + 1
  end
  let k = k + 1
end
let strobes = ns
let requests = nr
* ---- exchange: SEL=7, CHOP=1 window then CHOP=0 window ----
meas tran tsx when v(stb)=$&vh rise=last from=414n to=432n
meas tran xyx find vxy at=$&tsx
meas tran tsd when v(stb)=$&vh rise=last from=462n to=478n
meas tran xyd find vxy at=$&tsd
let chop_residual_lsb = (xyd - xyx)/2/lsbv
let chan_offset_mv = 1000*(xyd + xyx)/2
* ---- step: P7 widened by dstep from cycle nstep (t = 1n + 144 tp + 7 tslot) ----
let tstep = 1n + 144*tp + 7*tp/8 + 417p
let tph = tsd
while tph < tstep
  let tph = tph + tp
end
let tph0 = tsd
let tend = 555n
let nk = floor((tend - tph)/tp)
let tlast = tph + nk*tp - tp
meas tran xyf find vxy at=$&tlast
let tl2 = tlast - tp
meas tran xyf2 find vxy at=$&tl2
let xyfin = (xyf + xyf2)/2
let gain = (xyfin - xyd)/8
let gain_mv_per_lsb = 1000*gain
let tol = 0.25*abs(gain)
let tset = tph
let i = 0
while i < nk
  let ti = tph + i*tp
  meas tran xyi find vxy at=$&ti
  if abs(xyi - xyfin) > tol
    let tset = ti + tp
  end
  let i = i + 1
end
let settle_ns = (tset - tstep)*1e9
echo "ripple_lsb = $&ripple_lsb"
echo "gain_mv_per_lsb = $&gain_mv_per_lsb"
echo "settle_ns = $&settle_ns"
echo "chop_residual_lsb = $&chop_residual_lsb"
echo "chan_offset_mv = $&chan_offset_mv"
echo "stb_delay_ns = $&stb_delay_ns"
echo "stb_width_ns = $&stb_width_ns"
echo "strobes = $&strobes"
echo "requests = $&requests"
.endc
.end
