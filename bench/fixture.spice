* mixer bench fixture

* ---- parameters
* CKP duty 49.5 %: the input duty error the calibration must absorb. Each deck sets cload (the
* IF load in units of 0.15 pF differential), so that `signoff sim --at cload=2` reaches it.
.param tck=833.333p tr=50p duty=0.495 trst=5n vcm=0.5

* ---- supply
VDD vdd 0 {vdd}

* ---- clock, 1.2 GHz from 100 ohm per side
VCKP ckps 0 pulse(0 {vdd} {tck/4} {tr} {tr} {duty*tck-tr} {tck})
VCKN ckns 0 pulse({vdd} 0 {tck/4} {tr} {tr} {duty*tck-tr} {tck})
RCKP ckps ckp 100
RCKN ckns ckn 100

* ---- reset, released at trst
VRST rsts 0 pwl(0 0 {trst} 0 {trst+tr} {vdd})
RRST rsts rst_n 100

* ---- RF from 50 ohm per side at the driver's common mode
* The deck defines node rfs, the differential RF voltage.
ERFP rfpx 0 rfs 0 0.5
ERFN rfnx 0 rfs 0 -0.5
VCMP rfpc rfpx {vcm}
VCMN rfnc rfnx {vcm}
RSP rfpc rfp 50
RSN rfnc rfn 50

* ---- the mixer
XDUT vdd 0 ckp ckn rst_n rfp rfn ifip ifin ifqp ifqn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 chop strb en cmp clk cattail

* ---- ADC loads, two MIMs in anti-parallel per pair
XCI1 ifip ifin sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
XCI2 ifin ifip sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
XCQ1 ifqp ifqn sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}
XCQ2 ifqn ifqp sky130_fd_pr__cap_mim_m3_1 w={6.1*sqrt(cload)} l={6.1*sqrt(cload)}

* ---- logic loads
* est. clock-pin load: about 60 flip-flop clock pins and the clock gate behind CLK
CLCK clk 0 100f
XBCMP cmp 0 0 vdd vdd cmpo sky130_fd_sc_hd__buf_1
