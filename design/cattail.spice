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

* est. wire: pulse lines across the switch array to the detector
CW0 P0 VSS 15f
CW1 P1 VSS 15f
CW2 P2 VSS 15f
CW3 P3 VSS 15f
CW4 P4 VSS 15f
CW5 P5 VSS 15f
CW6 P6 VSS 15f
CW7 P7 VSS 15f

* est. wire: RF feed to the 32 branch heads, IF outputs to the ADC inputs
CWRP RFP VSS 20f
CWRN RFN VSS 20f
CWIP IFIP VSS 10f
CWIN IFIN VSS 10f
CWQP IFQP VSS 10f
CWQN IFQN VSS 10f
.ends cattail
