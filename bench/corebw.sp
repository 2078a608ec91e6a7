corebw: IF bandwidth of the core alone

* ---- parameters
.param vcm=0.5

* ---- supplies and RF from 50 ohm per side at the common mode
VSS vss 0 0
VRFP rfps 0 dc {vcm} ac 0.5
VRFN rfns 0 dc {vcm} ac 0.5 180
RSP rfps rfp 50
RSN rfns rfn 50

* ---- gates: line 0 held on by a DC level, the other seven off
* Line 0 kills one branch of every output, so each output sits in slot 0 with the same output
* conductance it has in every other slot.
VP0 p0 0 {vdd}
VP1 p1 0 0
VP2 p2 0 0
VP3 p3 0 0
VP4 p4 0 0
VP5 p5 0 0
VP6 p6 0 0
VP7 p7 0 0

* ---- the core
XDUT rfp rfn p0 p1 p2 p3 p4 p5 p6 p7 ifip ifin ifqp ifqn vss core

* ---- ADC loads: 0.15 pF differential per pair, two MIMs in anti-parallel
XCI1 ifip ifin sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCI2 ifin ifip sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCQ1 ifqp ifqn sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
XCQ2 ifqn ifqp sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1

.control
set num_threads=1

* sweep the IF response
ac dec 50 1e6 10e9
let gi = abs(v(ifip)-v(ifin))
let gq = abs(v(ifqp)-v(ifqn))

* find the 3-dB points against the 1 MHz gain
let ti = gi[0]/sqrt(2)
let tq = gq[0]/sqrt(2)
meas ac bwi when gi=ti fall=1
meas ac bwq when gq=tq fall=1
let gain_i_db = db(gi[0])
let gain_q_db = db(gq[0])
let bw_i_mhz = bwi/1e6
let bw_q_mhz = bwq/1e6
let bw_mhz = min(bw_i_mhz, bw_q_mhz)
print gain_i_db gain_q_db bw_i_mhz bw_q_mhz bw_mhz
.endc
.end
