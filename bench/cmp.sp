* cmp: sarcmp input-referred offset, decision time, and one decision each way
*
* What is measured and why:
*  offset_mv   X-Y at which CMP trips, mean of an up and a down ramp (-12..+12 mV and back,
*              0.1 mV per strobe), common mode 0.2 V as the detector's channels give it
*              (vdd/8 of a 12.5 % pulse). The calibration cancels it by the CHOP exchange,
*              but the budget holds it before exchange: <= 2 LSB 3-sigma, about 4.8 mV at
*              1.62 V, so about 1.6 mV sigma over a mismatch run.
*  hyst_mv     difference of the two trip points (memory from one decision to the next).
*  resolve_ps  STB rise (50 %) to CMP settled (90 % or 10 % of vdd) for an input of 0.5 LSB
*              about the measured offset, worst of the two directions. An LSB at the
*              comparator is the detector's output per LSB at the window's end, 0.39 mV at
*              ss_cold (bench ddet), the smallest of its corners.
*  dec_up, dec_dn  1 when CMP went to 1 for +0.5 LSB and to 0 for -0.5 LSB.
* Stimulus: X and Y from sources through 200 ohm and a 0.8 pF cap_mim_m3_1 each (the
* detector's integrating capacitors, which absorb the kickback; the low source resistance
* clears it before the next strobe, as the detector's reset does); STB from a kit buf_2 as in ddet,
* 5.3 ns wide every two periods (the detector holds STB past the next request), 40 ps
* edges into the buffer; CMP loaded by the
* kit buf_1 that takes it to the logic.

*** includes: models, corner and cells come from signoff

*** parameters
.param vcm=0.2
.param tper=6.667n
.param ramp=12m

*** sources
VDD VDD 0 {vdd}
VSS VSS 0 0
* differential ramp: -ramp .. +ramp over 240 strobes (0.1 mV per strobe), then back
VD DIF 0 PWL(0 {-ramp} 20n {-ramp} 1620n {ramp} 1640n {ramp} 3240n {-ramp} 3260n {-ramp})
BXS XS 0 V={vcm + v(dif)/2}
BYS YS 0 V={vcm - v(dif)/2}
* strobe: one LO period (3.33 ns) high every 6.67 ns as ddet makes it, 40 ps edges, through
* 100 ohm into the kit buffer
VST STS 0 PULSE(0 {vdd} 10n 40p 40p 5293p {tper})
RST STS STI 100
XBST STI VSS VSS VDD VDD STB sky130_fd_sc_hd__buf_2

*** DUT
RXS XS X 200
RYS YS Y 200
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=19.75 l=19.75
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=19.75 l=19.75
XDUT X Y STB CMP VDD VSS sarcmp
XLOAD CMP VSS VSS VDD VDD CMPO sky130_fd_sc_hd__buf_1

*** probes
.save v(x) v(y) v(stb) v(cmp) v(dif) v(vdd) i(vdd)

*** control
.control
set noaskquit
tran 20p 3260n
let vd = v(vdd)[0]
let vh = vd/2
let v9 = 0.9*vd
let v1 = 0.1*vd
* up ramp: first CMP rise after 20 ns; its strobe is the one just before it
meas tran tup when v(cmp)=$&vh rise=1 from=20n
meas tran tdn when v(cmp)=$&vh fall=1 from=1640n
let kup = floor((tup - 10n)/6.667n)
let tsu = 10n + kup*6.667n + 0.2n
let kdn = floor((tdn - 10n)/6.667n)
let tsd = 10n + kdn*6.667n + 0.2n
meas tran dup find v(dif) at=$&tsu
meas tran ddn find v(dif) at=$&tsd
let offset_mv = 1000*(dup + ddn)/2
let hyst_mv = 1000*(dup - ddn)
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
let ioff = (dup + ddn)/2
let lsbv = 0.39e-3
* decisions: reset CMP with a large negative input, then +0.5 LSB, then -0.5 LSB about the offset
let dpos = ioff + lsbv/2
let dneg = ioff - lsbv/2
alter vd pwl = [ 0 -20m 9.9n -20m 10n $&dpos 18.9n $&dpos 19n $&dneg 30n $&dneg ]
alter vst pulse = [ 0 $&vd 2n 40p 40p 6n 9n ]
tran 10p 30n
let vd = v(vdd)[0]
let vh = vd/2
let v9 = 0.9*vd
let v1 = 0.1*vd
meas tran ts1 when v(stb)=$&vh rise=2
meas tran tc1 when v(cmp)=$&v9 rise=1 from=10n
meas tran ts2 when v(stb)=$&vh rise=3
meas tran tc2 when v(cmp)=$&v1 fall=1 from=19n
let r1 = tc1 - ts1
let r2 = tc2 - ts2
let resolve_ps = 1e12*max(r1, r2)
meas tran c1 find v(cmp) at=17n
meas tran c2 find v(cmp) at=26n
let dec_up = c1 gt vh
let dec_dn = c2 lt vh
echo "resolve_ps = $&resolve_ps"
echo "dec_up = $&dec_up"
echo "dec_dn = $&dec_dn"
.endc
.end
