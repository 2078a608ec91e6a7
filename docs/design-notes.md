# Design notes

Each design failure met on the way: what failed, why, and the fix. Figures name the bench and
corner that made them; "schematic" unless said otherwise.

## core

**HRR3 of 33 dB with ideal pulses (first trial).** All resistors at w = 1 um, switch widths 8 um
(type b) and 4.68 um (type a). Bench: core alone, ideal 12.5 % pulses, tt; HRR3 33.2 dB, HRR5
34.6 dB. Cause: the two branch types had different node time constants, (R1||Rw) * C_node:
6.16 k * 10.4 fF = 64 ps for type a against 3.60 k * 9.9 fF = 36 ps for type b, mostly from the
body capacitance of the long R1a (4.7 fF on its node end). At 3 f_LO the a and b paths then shift
the RF by different phases (about 6 degrees apart at 910 MHz) and the third harmonic no longer
cancels; a test with 8 fF added to every b node gave 62.9 dB, and 4 or 12 fF gave 39-40 dB, which
confirmed the cause and showed how sharp the balance is. Fix: balance by construction, so that it
tracks over corners: switch widths in the ratio of the node resistances (W_b/W_a = 1.71, junction
caps and Ron/(R1||Rw) alike), and resistor widths w_b/w_a = 2 (body cap per ohm goes as w^2, which
balances the half body caps of R1 and Rw on each node). Same bench: HRR3 59.4 dB, HRR5 66.7 dB at
tt; 48.9-54.6 dB HRR3 and 53.3-54.4 dB HRR5 at ss_cold, ss_hot and ff_hot.

**Lowest live branch node 0.074 V at the IM3 level (budget >= 0.1 V).** Bench im3 with ideal
pulses, tt: two tones at 0.74 V differential each at the source reach 0.1 Vpp per tone at the IF;
each RF pin then swings 0.74 V peak about 0.5 V. The architecture's estimate (node near 0.4 V,
0.4 of the RF) leaves out the IF swing and the output's DC level (0.32 V), which pulls the node's
DC down as the node fraction falls. A trial with the b-node fraction lowered from 0.40 to 0.357
(R1b/Rw_b = 1.8) gave the same 0.074 V and 0.3 dB more loss, so it was not kept. Reaching 0.1 V
needs a fraction of about 0.3 and costs about 1 dB of conversion loss. Not fixed: the node stays
positive, so no off switch turns on and no drain junction is forward-biased (IM3 -74 dBc in the
same run); the gate's turn-off kick takes a node to -0.15 V for about 40 ps (feedthrough_min_v),
the same on every node. Listed as open in the review table (R2).
