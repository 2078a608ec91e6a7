* ddet: windowed duty-cycle detector
.subckt ddet P0 P1 P2 P3 P4 P5 P6 P7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ REF0 REF1 REF2 REF3 REF4 REF5 REF6 REF7 CHOP STRB EN X Y STB VDD VSS

* Each line keeps its own averaging node A_k whether it is selected or not, so every line
* carries the same current and droops alike. SEL_k only connects A_k to the bus SB.
* The mean takes one 40 kohm leg of each line into M. No node has a DC path to ground.
* Resistors: res_high_po w=1, about 325 ohm/um plus 380 ohm of heads.
* Build RA from eight legs equal to the mean's, so both averagers carry the same body
* capacitance. The kit's res_high_po is linear, with its body capacitance at its two ends.
* Keep every switch of a channel wide. Its on-resistance moves with the ripple on A_k and
* rectifies the ripple into a DC error that the exchange cannot remove.

* line 0 averager: RA 5 kohm (eight 40 kohm legs) into 0.30 pF (1.5 ns), EN w=20, SEL w=8
XRA00 P0 AE0 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA01 P0 AE0 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA02 P0 AE0 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA03 P0 AE0 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA04 P0 AE0 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA05 P0 AE0 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA06 P0 AE0 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA07 P0 AE0 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XME0 AE0 EN A0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCA0 A0 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMS0 A0 SEL0 SB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line 1 averager
XRA10 P1 AE1 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA11 P1 AE1 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA12 P1 AE1 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA13 P1 AE1 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA14 P1 AE1 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA15 P1 AE1 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA16 P1 AE1 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA17 P1 AE1 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XME1 AE1 EN A1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCA1 A1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMS1 A1 SEL1 SB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line 2 averager
XRA20 P2 AE2 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA21 P2 AE2 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA22 P2 AE2 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA23 P2 AE2 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA24 P2 AE2 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA25 P2 AE2 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA26 P2 AE2 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA27 P2 AE2 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XME2 AE2 EN A2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCA2 A2 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMS2 A2 SEL2 SB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line 3 averager
XRA30 P3 AE3 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA31 P3 AE3 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA32 P3 AE3 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA33 P3 AE3 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA34 P3 AE3 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA35 P3 AE3 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA36 P3 AE3 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA37 P3 AE3 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XME3 AE3 EN A3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCA3 A3 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMS3 A3 SEL3 SB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line 4 averager
XRA40 P4 AE4 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA41 P4 AE4 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA42 P4 AE4 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA43 P4 AE4 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA44 P4 AE4 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA45 P4 AE4 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA46 P4 AE4 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA47 P4 AE4 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XME4 AE4 EN A4 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCA4 A4 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMS4 A4 SEL4 SB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line 5 averager
XRA50 P5 AE5 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA51 P5 AE5 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA52 P5 AE5 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA53 P5 AE5 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA54 P5 AE5 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA55 P5 AE5 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA56 P5 AE5 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA57 P5 AE5 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XME5 AE5 EN A5 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCA5 A5 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMS5 A5 SEL5 SB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line 6 averager
XRA60 P6 AE6 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA61 P6 AE6 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA62 P6 AE6 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA63 P6 AE6 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA64 P6 AE6 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA65 P6 AE6 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA66 P6 AE6 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA67 P6 AE6 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XME6 AE6 EN A6 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCA6 A6 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMS6 A6 SEL6 SB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line 7 averager
XRA70 P7 AE7 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA71 P7 AE7 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA72 P7 AE7 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA73 P7 AE7 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA74 P7 AE7 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA75 P7 AE7 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA76 P7 AE7 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XRA77 P7 AE7 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XME7 AE7 EN A7 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCA7 A7 VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMS7 A7 SEL7 SB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mean: eight 40 kohm legs into M (eight in parallel equal one RA)
* EN switches w=2.5, one a leg, as the SEL path's w=20 EN switch carries eight legs
* EN switches four times and SEL switches twice their first widths, which left a common
* residual of -0.21 LSB at ff_hot and +0.12 at ss_hot (bench ddet, with the earlier window).
* SEL w=16 loaded the bus with its off switches and slowed a change of SEL.
XRM0 P0 ME0 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XMM0 ME0 EN M VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRM1 P1 ME1 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XMM1 ME1 EN M VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRM2 P2 ME2 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XMM2 ME2 EN M VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRM3 P3 ME3 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XMM3 ME3 EN M VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRM4 P4 ME4 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XMM4 ME4 EN M VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRM5 P5 ME5 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XMM5 ME5 EN M VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRM6 P6 ME6 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XMM6 ME6 EN M VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRM7 P7 ME7 VSS sky130_fd_pr__res_high_po w=1 l=122.0
XMM7 ME7 EN M VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCM M VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* est. wire: the bus collects eight switches, M eight resistors
CWSB SB VSS 3f
CWM M VSS 3f

* second poles: 15 kohm into 0.10 pF on both channels (1.5 ns)
* A third of the first cap, so the second section loads the first lightly and the slow
* pole of the pair stays near 2.6 ns instead of 3.9 ns.
XR2S SB S2 VSS sky130_fd_pr__res_high_po w=1 l=44.98
XC2S S2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* dummy of the SEL switch, so both channels have the same source resistance
XMD M EN MD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2M MD M2 VSS sky130_fd_pr__res_high_po w=1 l=44.98
XC2M M2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* exchange: CHOP low puts S2 on CA (to X) and M2 on CB (to Y)
XICP CHB CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XICN CHB CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC1 S2 CHB CA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 M2 CHB CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 S2 CHOP CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 M2 CHOP CA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator: 12 kohm into 0.8 pF per side (kT/C of X-Y about 0.1 mV)
* Keep 0.8 pF. At 0.5 pF the kickback of each strobe pulled the common mode of X and Y
* to ground before the next window.
XRIA CA XA VSS sky130_fd_pr__res_high_po w=1 l=35.8
XRIB CB XB VSS sky130_fd_pr__res_high_po w=1 l=35.8
* hold switches: open from the window's end until the next request (W low)
* Keep them closed through the reset, so the channels carry the integrator's load before the
* window opens and X and Y return to the channels' common mode after each strobe.
XMHA XA W X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHB XB W Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIX X VSS sky130_fd_pr__cap_mim_m3_1 w=19.75 l=19.75
XCIY Y VSS sky130_fd_pr__cap_mim_m3_1 w=19.75 l=19.75
* reset: X shorted to Y until the window opens
* w=8, so the ripple current through the short leaves little of X-Y at the release
XMRS X RSTI Y VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* window clock PL = P_REF: its rise samples STRB, its fall (the end of P_REF) opens and
* closes the window. Pseudo-nmos mux, idle with REF all low.
* Open the window late in the LO period, 0.7 to 1.2 ns after P_SEL starts. The even ripple
* harmonics of the selected averager leave a residual that the exchange cannot remove, and
* its sign follows this phase. Opened as P_SEL started, it read -0.21 LSB at ff_hot.
* pull-up w=0.6, so the window opens late enough at ff_hot
XPU PLB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XQL0 NL0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XQR0 PLB REF0 NL0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQL1 NL1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XQR1 PLB REF1 NL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQL2 NL2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XQR2 PLB REF2 NL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQL3 NL3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XQR3 PLB REF3 NL3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQL4 NL4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XQR4 PLB REF4 NL4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQL5 NL5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XQR5 PLB REF5 NL5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQL6 NL6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XQR6 PLB REF6 NL6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQL7 NL7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
XQR7 PLB REF7 NL7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* est. wire: the mux node spans the eight legs
CWPL PLB VSS 4f
XPLP PL PLB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPLN PL PLB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* STRBB: low while a window is requested
XSBP STRBB STRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSBN STRBB STRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* F1: TSPC flop on the rise of PL, Q1 = STRB; it has the pulse width (405 ps) to settle
XF1A F1N STRBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF1B F1X PL F1N VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF1C F1X STRBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1D F1Y PL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF1E F1Y F1X F1M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XF1F F1M PL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XF1G Q1 F1Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF1H Q1 PL F1K VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1I F1K F1Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* F2: TSPC flop on the fall of PL, RSTI = not Q1; its fall opens the window. RSTI set while
* STRB is low.
XF2A F2X Q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF2B F2X PL F2N VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF2C F2N Q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF2D F2Y PL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2E F2M PL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
XF2F F2Y F2X F2M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
XF2G F2K F2Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2H RSTI PL F2K VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2I RSTI F2Y F2Z VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2T F2Z STRB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* set while STRB is low, so X and Y are shorted from the request on
XF2S RSTI STRB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26

* F3: as F2, D = RSTI, Q3 cleared while STRB is low
XF3A F3X RSTI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF3B F3X PL F3N VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF3C F3N RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF3D F3Y PL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3E F3M PL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
XF3F F3Y F3X F3M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
XF3R F3R STRBB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF3G F3K F3Y F3R VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF3H Q3 PL F3K VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF3I Q3 F3Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3S Q3 STRBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* F4: as F2, D = Q3, W = not Q3; its fall opens the hold switches and closes the window
* W has no set of its own. F3 is cleared while STRB is low, so W returns high on the next
* edge of PL, and SETTLE of 3 leaves three edges before the window opens.
XF4A F4X Q3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF4B F4X PL F4N VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF4C F4N Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XF4D F4Y PL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4E F4M PL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
XF4F F4Y F4X F4M VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
XF4G F4K F4Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4H W PL F4K VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4I W F4Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobe: STB = not W, high from the window's end until the edge after the next request
XSTP STB W VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.26 ps=3.26
XSTN STB W VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* est. wire: X, Y and STB to the comparator
CWX X VSS 2f
CWY Y VSS 2f
CWSTB STB VSS 3f
.ends ddet
