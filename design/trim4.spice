* trim4: 4-bit switched capacitor bank
.subckt trim4 N T0 T1 T2 T3 VSS
* Switch each cap's bottom plate to VSS, not its top plate to N. The nfet's source then
* stays at VSS, so the cap loads both edges of N alike, where a switch in series with N
* stopped conducting as N rose past VDD - Vth and the trim moved one edge of the line 1.3 to
* 1.5 times the other.
* Size bit b as 2^b units behind a switch 2^b um wide, so that every bit has the same switch
* time constant. The kit widens both sides of a MIM by 0.15 um, so the sides are chosen for
* (w + 0.15)(l + 0.15) = 2^b x 1.3225 um^2, the 1 x 1 um unit (DRC minimum, about 2.6 fF).

* bit 0: one unit
XS0 c0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0 N c0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bit 1: two units
XS1 c1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1 N c1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15

* bit 2: four units
XS2 c2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 N c2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.31

* bit 3: eight units
XS3 c3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC3 N c3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3.21
.ends trim4
