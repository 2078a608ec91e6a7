* trim4: 4-bit binary switched-capacitor bank on node N (the inner node of phbuf).
* One unit = nfet switch (w 1 um: about 2 kohm at tt, 9 ps with the unit, fast against the
* 60-100 ps edge of N) in series with a 1.5 x 1.5 um cap_mim_m3_1 (about 4.5 fF) to VSS.
* Bit b switches 2^b separate units (T0: 1, T1: 2, T2: 4, T3: 8), so every code step adds
* whole matched units: monotonic by construction. MIM bottom plate (c1) at VSS.
.subckt trim4 N T0 T1 T2 T3 VSS
* bit 0: 1 unit(s)
XS0 N T0 c0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0 c0 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* bit 1: 2 unit(s)
XS1 N T1 c1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS2 N T1 c2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* bit 2: 4 unit(s)
XS3 N T2 c3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3 c3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS4 N T2 c4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 c4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS5 N T2 c5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC5 c5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS6 N T2 c6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC6 c6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* bit 3: 8 unit(s)
XS7 N T3 c7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC7 c7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS8 N T3 c8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC8 c8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS9 N T3 c9 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC9 c9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS10 N T3 c10 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC10 c10 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS11 N T3 c11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC11 c11 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS12 N T3 c12 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC12 c12 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS13 N T3 c13 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC13 c13 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XS14 N T3 c14 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC14 c14 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends trim4
