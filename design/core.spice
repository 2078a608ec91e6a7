* switching core

.subckt core RFP RFN P0 P1 P2 P3 P4 P5 P6 P7 IFIP IFIN IFQP IFQN VSS

* IFIP: levels a b b a -a -b -b -a
* Every resistor is a 0.69 um strip: the corners move the poly width, and one width class keeps
* the level ratio b/a within 0.11 % at every corner (bench corelevels).
* type a: R1a 27.9 k and Rw_a about 7.3 k at tt, sized on the combined model library with the
* switches below for levels 1 : 1+sqrt2 against type b, the same output conductance in every slot
XR1IP0 RFN nIP0 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWIP0 nIP0 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=15.28
* type a switch: width b/1.48, set with the b-node diode by bench corehrr on the drawn core
XSIP0 nIP0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
* type b: two strips each, R1b about 8.7 k and Rw_b about 5.7 k
XR1IP1A RFN nIP1 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1IP1B RFN nIP1 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWIP1A nIP1 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWIP1B nIP1 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
* type b switch: Ron about 100 ohm, under 3 % of the node resistance
XSIP1 nIP1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
* b node balance: junction of 1.47 um square, about 2.5 fF, for the drawn wiring
XDBIP1 VSS nIP1 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1IP2A RFN nIP2 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1IP2B RFN nIP2 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWIP2A nIP2 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWIP2B nIP2 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSIP2 nIP2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBIP2 VSS nIP2 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1IP3 RFN nIP3 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWIP3 nIP3 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSIP3 nIP3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1IP4 RFP nIP4 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWIP4 nIP4 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSIP4 nIP4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1IP5A RFP nIP5 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1IP5B RFP nIP5 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWIP5A nIP5 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWIP5B nIP5 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSIP5 nIP5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBIP5 VSS nIP5 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1IP6A RFP nIP6 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1IP6B RFP nIP6 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWIP6A nIP6 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWIP6B nIP6 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSIP6 nIP6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBIP6 VSS nIP6 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1IP7 RFP nIP7 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWIP7 nIP7 IFIP VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSIP7 nIP7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38

* IFIN: levels a b b a -a -b -b -a, negated
XR1IN0 RFP nIN0 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWIN0 nIN0 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSIN0 nIN0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1IN1A RFP nIN1 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1IN1B RFP nIN1 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWIN1A nIN1 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWIN1B nIN1 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSIN1 nIN1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBIN1 VSS nIN1 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1IN2A RFP nIN2 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1IN2B RFP nIN2 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWIN2A nIN2 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWIN2B nIN2 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSIN2 nIN2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBIN2 VSS nIN2 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1IN3 RFP nIN3 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWIN3 nIN3 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSIN3 nIN3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1IN4 RFN nIN4 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWIN4 nIN4 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSIN4 nIN4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1IN5A RFN nIN5 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1IN5B RFN nIN5 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWIN5A nIN5 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWIN5B nIN5 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSIN5 nIN5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBIN5 VSS nIN5 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1IN6A RFN nIN6 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1IN6B RFN nIN6 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWIN6A nIN6 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWIN6B nIN6 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSIN6 nIN6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBIN6 VSS nIN6 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1IN7 RFN nIN7 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWIN7 nIN7 IFIN VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSIN7 nIN7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38

* IFQP: levels b a -a -b -b -a a b
XR1QP0A RFN nQP0 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1QP0B RFN nQP0 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWQP0A nQP0 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWQP0B nQP0 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSQP0 nQP0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBQP0 VSS nQP0 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1QP1 RFN nQP1 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWQP1 nQP1 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSQP1 nQP1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1QP2 RFP nQP2 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWQP2 nQP2 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSQP2 nQP2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1QP3A RFP nQP3 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1QP3B RFP nQP3 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWQP3A nQP3 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWQP3B nQP3 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSQP3 nQP3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBQP3 VSS nQP3 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1QP4A RFP nQP4 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1QP4B RFP nQP4 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWQP4A nQP4 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWQP4B nQP4 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSQP4 nQP4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBQP4 VSS nQP4 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1QP5 RFP nQP5 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWQP5 nQP5 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSQP5 nQP5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1QP6 RFN nQP6 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWQP6 nQP6 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSQP6 nQP6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1QP7A RFN nQP7 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1QP7B RFN nQP7 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWQP7A nQP7 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWQP7B nQP7 IFQP VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSQP7 nQP7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBQP7 VSS nQP7 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88

* IFQN: levels b a -a -b -b -a a b, negated
XR1QN0A RFP nQN0 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1QN0B RFP nQN0 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWQN0A nQN0 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWQN0B nQN0 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSQN0 nQN0 P0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBQN0 VSS nQN0 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1QN1 RFP nQN1 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWQN1 nQN1 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSQN1 nQN1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1QN2 RFN nQN2 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWQN2 nQN2 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSQN2 nQN2 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1QN3A RFN nQN3 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1QN3B RFN nQN3 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWQN3A nQN3 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWQN3B nQN3 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSQN3 nQN3 P3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBQN3 VSS nQN3 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1QN4A RFN nQN4 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1QN4B RFN nQN4 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWQN4A nQN4 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWQN4B nQN4 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSQN4 nQN4 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBQN4 VSS nQN4 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88
XR1QN5 RFN nQN5 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWQN5 nQN5 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSQN5 nQN5 P5 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1QN6 RFP nQN6 VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRWQN6 nQN6 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=15.28
XSQN6 nQN6 P6 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XR1QN7A RFP nQN7 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XR1QN7B RFP nQN7 VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRWQN7A nQN7 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XRWQN7B nQN7 IFQN VSS sky130_fd_pr__res_high_po_0p69 l=23.9
XSQN7 nQN7 P7 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDBQN7 VSS nQN7 sky130_fd_pr__diode_pw2nd_05v5 area=2.1609 perim=5.88

* dummies: one of each switch size per line
* Give every line the same gate load, two a and two b switches plus one dummy of each, so that
* a load difference does not become a skew.
XDa0 VSS P0 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XDb0 VSS P0 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa1 VSS P1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XDb1 VSS P1 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa2 VSS P2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XDb2 VSS P2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa3 VSS P3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XDb3 VSS P3 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa4 VSS P4 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XDb4 VSS P4 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa5 VSS P5 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XDb5 VSS P5 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa6 VSS P6 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XDb6 VSS P6 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58
XDa7 VSS P7 VSS VSS sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XDb7 VSS P7 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58

* dummy resistors at the array ends, both heads at VSS
XRDI0 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRDI1 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=58.22
XRDQ0 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=36.38
XRDQ1 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=36.38
.ends core
