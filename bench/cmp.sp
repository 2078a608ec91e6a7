* comparator offset and decision time

* Hold the common mode at 0.2 V, the level the detector's channels give the comparator.
.param vcm=0.2
.param tper=6.667n
.param ramp=12m

* supply the comparator
VDD VDD 0 {vdd}
VSS VSS 0 0

* ramp 0.1 mV per strobe
VD DIF 0 PWL(0 {-ramp} 20n {-ramp} 1620n {ramp} 1640n {ramp} 3240n {-ramp} 3260n {-ramp})
BXS XS 0 V={vcm + v(dif)/2}
BYS YS 0 V={vcm - v(dif)/2}

* Hold STB high 5.3 ns in every 6.67 ns, since the detector holds it past its next request.
VST STS 0 PULSE(0 {vdd} 10n 40p 40p 5293p {tper})

* buffer STB as in ddet
RST STS STI 100
XBST STI VSS VSS VDD VDD STB sky130_fd_sc_hd__buf_2

* Feed X and Y through 200 ohm into 0.8 pF, the detector's integrating capacitors. The low
* resistance clears the kickback before the next strobe, as the detector's reset does.
RXS XS X 200
RYS YS Y 200
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=19.75 l=19.75
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=19.75 l=19.75

* compare X and Y
XDUT X Y STB CMP VDD VSS sarcmp

* load CMP like the logic
XLOAD CMP VSS VSS VDD VDD CMPO sky130_fd_sc_hd__buf_1

* save the probed nodes
.save v(x) v(y) v(stb) v(cmp) v(dif) v(vdd) i(vdd)

.control
set noaskquit

* run both ramps
tran 20p 3260n

* set the thresholds
let vd = v(vdd)[0]
let vh = vd/2
let v9 = 0.9*vd
let v1 = 0.1*vd

* find each ramp's trip
meas tran tup when v(cmp)=$&vh rise=1 from=20n
meas tran tdn when v(cmp)=$&vh fall=1 from=1640n

* read X-Y at each trip
let kup = floor((tup - 10n)/6.667n)
let tsu = 10n + kup*6.667n + 0.2n
let kdn = floor((tdn - 10n)/6.667n)
let tsd = 10n + kdn*6.667n + 0.2n
meas tran dup find v(dif) at=$&tsu
meas tran ddn find v(dif) at=$&tsd

* print offset and hysteresis
let offset_mv = 1000*(dup + ddn)/2
let hyst_mv = 1000*(dup - ddn)
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"

* Take the LSB as 0.36 mV, the detector's smallest output per LSB (ss_hot in bench ddet).
let ioff = (dup + ddn)/2
let lsbv = 0.36e-3
let dpos = ioff + lsbv/2
let dneg = ioff - lsbv/2

* Start at -20 mV so that CMP begins low, then step to +0.5 and -0.5 LSB about the offset.
alter vd pwl = [ 0 -20m 9.9n -20m 10n $&dpos 18.9n $&dpos 19n $&dneg 30n $&dneg ]

* strobe every 9 ns
alter vst pulse = [ 0 $&vd 2n 40p 40p 6n 9n ]

* run both decisions
tran 10p 30n

* set the thresholds again
let vd = v(vdd)[0]
let vh = vd/2
let v9 = 0.9*vd
let v1 = 0.1*vd

* time each decision from STB
meas tran ts1 when v(stb)=$&vh rise=2
meas tran tc1 when v(cmp)=$&v9 rise=1 from=10n
meas tran ts2 when v(stb)=$&vh rise=3
meas tran tc2 when v(cmp)=$&v1 fall=1 from=19n
let r1 = tc1 - ts1
let r2 = tc2 - ts2

* keep the slower decision
let resolve_ps = 1e12*max(r1, r2)

* read both decisions
meas tran c1 find v(cmp) at=17n
meas tran c2 find v(cmp) at=26n
let dec_up = c1 gt vh
let dec_dn = c2 lt vh

* print the decisions
echo "resolve_ps = $&resolve_ps"
echo "dec_up = $&dec_up"
echo "dec_dn = $&dec_dn"
.endc
.end
