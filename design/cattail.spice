* cattail mixer
.subckt cattail VDD VSS CKP CKN RST_N RFP RFN IFIP IFIN IFQP IFQN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ REF0 REF1 REF2 REF3 REF4 REF5 REF6 REF7 CHOP STRB EN CMP CLK

* clock chain
Xclk CKP CKN RST_N T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ P0 P1 P2 P3 P4 P5 P6 P7 CLK RUN VDD VSS clkgen

* switching core
Xcore RFP RFN P0 P1 P2 P3 P4 P5 P6 P7 IFIP IFIN IFQP IFQN VSS core

* detector and comparator
Xdet P0 P1 P2 P3 P4 P5 P6 P7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ REF0 REF1 REF2 REF3 REF4 REF5 REF6 REF7 CHOP STRB EN X Y STB VDD VSS ddet
Xcmp X Y STB CMP VDD VSS sarcmp

* est. wire: pulse lines from the core's left edge to the detector
* The detector is not drawn yet: take a 40 um run of the core's shielded metal3 bus, at the
* 0.19 fF/um that Magic extracts for a bus line inside the core. The lines inside the core come
* with its extracted netlist.
CW0 P0 VSS 8f
CW1 P1 VSS 8f
CW2 P2 VSS 8f
CW3 P3 VSS 8f
CW4 P4 VSS 8f
CW5 P5 VSS 8f
CW6 P6 VSS 8f
CW7 P7 VSS 8f
.ends cattail
