corehrr: harmonic rejection of the core alone with ideal pulses

* ---- parameters
* Record 0 holds the wanted tones at 10 and 20 MHz IF, record 1 the third harmonic's tone at
* 10 MHz and the fifth's at 20 MHz IF, as in bench hrr.
.param flo=300e6 arf=0.2 t0=30n trec=100n tg=10n vcm=0.5 cload=1
.param tlo={1/flo} tslot={tlo/8}

* Give the pulses the 10-90 % edges that bench pulses measures at the switch gates on the
* drawn core: about 70 ps at the slow corners (1.62 V), 53 ps at tt and 50 ps at ff_hot.
.param tedge={vdd < 1.7 ? 70p : (vdd > 1.9 ? 50p : 53p)}
.param tramp={tedge/0.8}

* ---- supplies
VSS vss 0 0

* ---- pulse lines, T/8 wide at half swing, line k high in slot k
VP0 p0 0 pulse(0 {vdd} {1n + 0*tslot - tramp/2} {tramp} {tramp} {tslot - tramp} {tlo})
VP1 p1 0 pulse(0 {vdd} {1n + 1*tslot - tramp/2} {tramp} {tramp} {tslot - tramp} {tlo})
VP2 p2 0 pulse(0 {vdd} {1n + 2*tslot - tramp/2} {tramp} {tramp} {tslot - tramp} {tlo})
VP3 p3 0 pulse(0 {vdd} {1n + 3*tslot - tramp/2} {tramp} {tramp} {tslot - tramp} {tlo})
VP4 p4 0 pulse(0 {vdd} {1n + 4*tslot - tramp/2} {tramp} {tramp} {tslot - tramp} {tlo})
VP5 p5 0 pulse(0 {vdd} {1n + 5*tslot - tramp/2} {tramp} {tramp} {tslot - tramp} {tlo})
VP6 p6 0 pulse(0 {vdd} {1n + 6*tslot - tramp/2} {tramp} {tramp} {tslot - tramp} {tlo})
VP7 p7 0 pulse(0 {vdd} {1n + 7*tslot - tramp/2} {tramp} {tramp} {tslot - tramp} {tlo})

* ---- record index and RF
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : (time < t0+trec+tg) ? -1 :
+ (time < t0+2*trec+tg) ? 1 : -1
BRF rfs 0 V = arf * ( (time < t0+trec+tg/2) ?
+ sin(2*pi*(flo+10e6)*time) + sin(2*pi*(flo+20e6)*time+0.9) :
+ sin(2*pi*(3*flo+10e6)*time) + sin(2*pi*(5*flo+20e6)*time+0.9) )

* ---- RF from 50 ohm per side at the common mode, one source pair per core
ERFP rfpx 0 rfs 0 0.5
ERFN rfnx 0 rfs 0 -0.5
VCMP rfpc rfpx {vcm}
VCMN rfnc rfnx {vcm}
RSP1 rfpc rfp1 50
RSN1 rfnc rfn1 50
RSP2 rfpc rfp2 50
RSN2 rfnc rfn2 50

* ---- core at the nominal IF load
XNOM rfp1 rfn1 p0 p1 p2 p3 p4 p5 p6 p7 ifip ifin ifqp ifqn vss core
XCI1 ifip ifin sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
XCI2 ifin ifip sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
XCQ1 ifqp ifqn sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
XCQ2 ifqn ifqp sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}

* ---- core at twice the IF load
XTWICE rfp2 rfn2 p0 p1 p2 p3 p4 p5 p6 p7 ifip2 ifin2 ifqp2 ifqn2 vss core
XCI3 ifip2 ifin2 sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(2*cload)} l={6.1*sqrt(2*cload)}
XCI4 ifin2 ifip2 sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(2*cload)} l={6.1*sqrt(2*cload)}
XCQ3 ifqp2 ifqn2 sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(2*cload)} l={6.1*sqrt(2*cload)}
XCQ4 ifqn2 ifqp2 sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(2*cload)} l={6.1*sqrt(2*cload)}

.control
set num_threads=1
option klu
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(ifip2) v(ifin2) v(ifqp2) v(ifqn2) v(seg)
tran 10p 241n
write corehrr.raw v(ifip) v(ifin) v(ifqp) v(ifqn) v(ifip2) v(ifin2) v(ifqp2) v(ifqn2) v(seg)
.endc
.end
