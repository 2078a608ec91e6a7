corelevels: static levels of the core alone

* ---- parameters
* Each RF pin moves drf from the common mode in opposite senses, and the held outputs sit at
* vo, near the outputs' own DC level, so that both instances work where the mixer does.
.param vcm=0.5 drf=0.025 vo=0.4 dvo=0.01
.csparam vdd_v={vdd}
.csparam vcm_v={vcm}
.csparam drf_v={drf}
.csparam vo_v={vo}
.csparam dvo_v={dvo}

* ---- supplies
VSS vss 0 0

* ---- gates, one line on at a time from the control loop
VP0 p0 0 0
VP1 p1 0 0
VP2 p2 0 0
VP3 p3 0 0
VP4 p4 0 0
VP5 p5 0 0
VP6 p6 0 0
VP7 p7 0 0

* ---- core with open outputs: the levels
VRFPO rfpo 0 {vcm}
VRFNO rfno 0 {vcm}
XOPEN rfpo rfno p0 p1 p2 p3 p4 p5 p6 p7 oip oin oqp oqn vss core

* ---- core with held outputs: currents and output conductance
VRFPH rfph 0 {vcm}
VRFNH rfnh 0 {vcm}
XHELD rfph rfnh p0 p1 p2 p3 p4 p5 p6 p7 hip hin hqp hqn vss core
VHIP hip 0 {vo}
VHIN hin 0 {vo}
VHQP hqp 0 {vo}
VHQN hqn 0 {vo}

* ---- one strip of R1a's cell and length beside the core
* Read its value, so that a deck on another model library than the one the core was sized on
* shows at once. Keep l equal to R1a's in design/core.spice.
.param r1a_l=58.22
VR1A r1at 0 0.05
XR1A r1at 0 vss sky130_fd_pr__res_high_po_0p69 l={r1a_l}

.control
set num_threads=1

* vectors per slot, in the constant plot so that every op sees them
setplot const
let li = vector(8)
let lq = vector(8)
let ci = vector(8)
let cq = vector(8)
let gip = vector(8)
let gin = vector(8)
let gqp = vector(8)
let gqn = vector(8)
let held = vector(4)

let k = 0
repeat 8

  * turn on the slot's line alone
  alter vp$&k dc = vdd_v

  * take the levels and the held currents at both RF signs
  alter @vrfpo[dc] = vcm_v + drf_v
  alter @vrfno[dc] = vcm_v - drf_v
  alter @vrfph[dc] = vcm_v + drf_v
  alter @vrfnh[dc] = vcm_v - drf_v
  op
  let li[k] = v(oip) - v(oin)
  let lq[k] = v(oqp) - v(oqn)
  let ci[k] = i(vhip) - i(vhin)
  let cq[k] = i(vhqp) - i(vhqn)
  alter @vrfpo[dc] = vcm_v - drf_v
  alter @vrfno[dc] = vcm_v + drf_v
  alter @vrfph[dc] = vcm_v - drf_v
  alter @vrfnh[dc] = vcm_v + drf_v
  op
  let li[k] = (li[k] - (v(oip) - v(oin))) / 2
  let lq[k] = (lq[k] - (v(oqp) - v(oqn))) / 2
  let ci[k] = (ci[k] - (i(vhip) - i(vhin))) / 2
  let cq[k] = (cq[k] - (i(vhqp) - i(vhqn))) / 2

  * step the held outputs for their conductance, RF at the common mode
  alter @vrfph[dc] = vcm_v
  alter @vrfnh[dc] = vcm_v
  op
  let held[0] = i(vhip)
  let held[1] = i(vhin)
  let held[2] = i(vhqp)
  let held[3] = i(vhqn)
  alter @vhip[dc] = vo_v + dvo_v
  alter @vhin[dc] = vo_v + dvo_v
  alter @vhqp[dc] = vo_v + dvo_v
  alter @vhqn[dc] = vo_v + dvo_v
  op
  let gip[k] = abs(i(vhip) - held[0]) / dvo_v
  let gin[k] = abs(i(vhin) - held[1]) / dvo_v
  let gqp[k] = abs(i(vhqp) - held[2]) / dvo_v
  let gqn[k] = abs(i(vhqn) - held[3]) / dvo_v
  alter @vhip[dc] = vo_v
  alter @vhin[dc] = vo_v
  alter @vhqp[dc] = vo_v
  alter @vhqn[dc] = vo_v

  * turn the line off again
  alter vp$&k dc = 0
  let k = k + 1
end
setplot const

* print the levels in mV
let k = 0
repeat 8
  let lev = li[k] * 1000
  echo level_i{$&k}_mv = $&lev
  let lev = lq[k] * 1000
  echo level_q{$&k}_mv = $&lev
  let k = k + 1
end

* level ratio b/a against 1+sqrt2: I kills a in slots 0 3 4 7, Q in slots 1 2 5 6
let ideal = 1 + sqrt(2)
let ai = (abs(li[0]) + abs(li[3]) + abs(li[4]) + abs(li[7])) / 4
let bi = (abs(li[1]) + abs(li[2]) + abs(li[5]) + abs(li[6])) / 4
let aq = (abs(lq[1]) + abs(lq[2]) + abs(lq[5]) + abs(lq[6])) / 4
let bq = (abs(lq[0]) + abs(lq[3]) + abs(lq[4]) + abs(lq[7])) / 4
let ratio_i_pct = (bi / ai / ideal - 1) * 100
let ratio_q_pct = (bq / aq / ideal - 1) * 100
let ratio_err_pct = max(abs(ratio_i_pct), abs(ratio_q_pct))
echo ratio_i_pct = $&ratio_i_pct
echo ratio_q_pct = $&ratio_q_pct
echo ratio_err_pct = $&ratio_err_pct

* short-circuit output current ratio
let ai = (abs(ci[0]) + abs(ci[3]) + abs(ci[4]) + abs(ci[7])) / 4
let bi = (abs(ci[1]) + abs(ci[2]) + abs(ci[5]) + abs(ci[6])) / 4
let aq = (abs(cq[1]) + abs(cq[2]) + abs(cq[5]) + abs(cq[6])) / 4
let bq = (abs(cq[0]) + abs(cq[3]) + abs(cq[4]) + abs(cq[7])) / 4
let current_i_pct = (bi / ai / ideal - 1) * 100
let current_q_pct = (bq / aq / ideal - 1) * 100
let current_err_pct = max(abs(current_i_pct), abs(current_q_pct))
echo current_i_pct = $&current_i_pct
echo current_q_pct = $&current_q_pct
echo current_err_pct = $&current_err_pct

* output conductance: a-slot mean against b-slot mean, and spread over all eight slots
let gi_a = (gip[0] + gip[3] + gip[4] + gip[7] + gin[0] + gin[3] + gin[4] + gin[7]) / 8
let gi_b = (gip[1] + gip[2] + gip[5] + gip[6] + gin[1] + gin[2] + gin[5] + gin[6]) / 8
let gq_a = (gqp[1] + gqp[2] + gqp[5] + gqp[6] + gqn[1] + gqn[2] + gqn[5] + gqn[6]) / 8
let gq_b = (gqp[0] + gqp[3] + gqp[4] + gqp[7] + gqn[0] + gqn[3] + gqn[4] + gqn[7]) / 8
let gout_split_i_pct = (gi_a / gi_b - 1) * 100
let gout_split_q_pct = (gq_a / gq_b - 1) * 100
let gout_split_pct = max(abs(gout_split_i_pct), abs(gout_split_q_pct))
let gall = vector(32)
let k = 0
repeat 8
  let gall[k] = gip[k]
  let gall[k + 8] = gin[k]
  let gall[k + 16] = gqp[k]
  let gall[k + 24] = gqn[k]
  let k = k + 1
end
let gout_spread_pct = (maximum(gall) - minimum(gall)) / mean(gall) * 100
let gout_us = mean(gall) * 1e6
echo gout_split_i_pct = $&gout_split_i_pct
echo gout_split_q_pct = $&gout_split_q_pct
echo gout_split_pct = $&gout_split_pct
echo gout_spread_pct = $&gout_spread_pct
echo gout_us = $&gout_us

* resistance of the R1a strip
let r1a_kohm = vector(1)
op
let r1a_kohm[0] = 0.05 / abs(i(vr1a)) / 1000
echo r1a_kohm = $&r1a_kohm
.endc
.end
