* fixture: the standard surroundings of cattail in every mixer bench (included by the decks).
* - supply {vdd} (the corner's);
* - clock: CKP/CKN 1.2 GHz, 0..vdd, 50 ps edges, 100 ohm per side, CKP duty 49.5 % (the input
*   duty error the calibration must absorb); CKN is CKP's complement at the 50 % points;
* - RST_N from 100 ohm with a 50 ps edge, released at trst (after the supply and clock are up);
* - the nets t0..t31, sel0..sel2, chop, strb, en are driven by the deck's logic: bench/codes.spice
*   (fixed codes) or bench/logic.spice (the calibration logic);
* - RF: the deck defines node rfs, the differential RF voltage (V); each side comes from 50 ohm at
*   VCM = 0.5 V (the driver's DC common mode): RFP = VCM + rfs/2, RFN = VCM - rfs/2 at the source;
* - loads: 0.15 pF differential (times cload, which each deck sets, so that
*   `signoff sim --at cload=2` reaches it) on each IF pair as two cap_mim_m3_1 in anti-parallel,
*   so the bottom-plate parasitics are the same on both sides; the logic's clock-pin load on CLK.
.param tck=833.333p tr=50p duty=0.495 trst=5n vcm=0.5
VDD vdd 0 {vdd}
VCKP ckps 0 pulse(0 {vdd} {tck/4} {tr} {tr} {duty*tck-tr} {tck})
VCKN ckns 0 pulse({vdd} 0 {tck/4} {tr} {tr} {duty*tck-tr} {tck})
RCKP ckps ckp 100
RCKN ckns ckn 100
VRST rsts 0 pwl(0 0 {trst} 0 {trst+tr} {vdd})
RRST rsts rst_n 100
ERFP rfpx 0 rfs 0 0.5
ERFN rfnx 0 rfs 0 -0.5
VCMP rfpc rfpx {vcm}
VCMN rfnc rfnx {vcm}
RSP rfpc rfp 50
RSN rfnc rfn 50
XDUT vdd 0 ckp ckn rst_n rfp rfn ifip ifin ifqp ifqn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ sel0 sel1 sel2 chop strb en cmp clk cattail
XCI1 ifip ifin sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
XCI2 ifin ifip sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
XCQ1 ifqp ifqn sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
XCQ2 ifqn ifqp sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
* est. logic clock-pin load: about 60 flip-flop clock pins and the clock gate behind CLK
CLCK clk 0 100f
* CMP drives one kit buffer into the logic, as in the whole circuit
XBCMP cmp 0 0 vdd vdd cmpo sky130_fd_sc_hd__buf_1
