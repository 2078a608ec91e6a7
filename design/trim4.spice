* trim4: 4-bit switched varactor bank
.subckt trim4 N T0 T1 T2 T3 VSS
* Trim with nfet gate varactors whose channel a set bit switches to VSS, not with MIM units.
* The kit's smallest MIM spreads 1.64 times over the cap corners (its edge term runs from 0.03
* to 0.35 fF/um), about the whole LSB budget on its own. A varactor takes less charge as the
* threshold rises and the supply falls, in step with the weaker drive of the slow corners.
* A cleared bit leaves the channel node floating, so the varactor cannot invert and loads N
* only through its overlap and the switch junction.
* Size bit b as a varactor 2^b x 0.7 um wide and 0.4 um long behind a switch of the same
* width, so that every bit has the same switch time constant.

* bit 0
XV0 c0 N c0 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XS0 c0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* bit 1
XV1 c1 N c1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.4 ad=0.406 as=0.406 pd=3.38 ps=3.38
XS1 c1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* bit 2
XV2 c2 N c2 VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.4 ad=0.812 as=0.812 pd=6.18 ps=6.18
XS2 c2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* bit 3
XV3 c3 N c3 VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.4 ad=1.624 as=1.624 pd=11.78 ps=11.78
XS3 c3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
.ends trim4
