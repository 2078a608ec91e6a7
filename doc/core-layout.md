# Core layout

![core layout](core-layout.png)

`make layout` runs `layout/core.tcl` in Magic and writes `build/layout/core.gds`: the kit's
generators draw every resistor and switch, the script places and wires them. The core is
143.4 x 101.0 um (14,480 um^2) inside a p-tap guard ring to VSS.

**Floorplan.** From the bottom up: the pulse bus, a p-tap rail, the switch row, the resistor
arrays, the RF lines. The bus holds the eight pulse lines on metal3 (P0 at the top), each between
grounded shields, with one grounded line beyond each end; every line runs the full width and
leaves at the left edge. Each switch gate reaches the bus by a metal2 strap that crosses the whole
bus and drops its via on its own line, so every line carries six straps of one form (two a, two
b, one dummy of each size) and crosses the same set. The switch row sits on the rail: each
branch's switch lies under its own node, drains aligned at the top, source tied down to the rail,
a grounded metal1 strip between neighbouring branches. Each b node's balance MIM lies on metal3
and metal4 over its own switch. The I array (left) and the Q array (right) each hold 16 branches,
R1 beside Rw, all bodies vertical, the node heads in one row just above the switches, one dummy
resistor at each end and a tap column beyond it. Four dummy switches sit at each end of each
switch row (lines 0 and 1 at the left of the I array, 2 and 3 at its right, 4 and 5 at the left
of the Q array, 6 and 7 at its right). The IF lines cross each array on metal3 just above the
type-b Rw heads and leave at the left (I) and right (Q) edges; RFP and RFN cross the whole core
above the R1 heads between grounded lines. Every head reaches its pair of lines by a metal2 strap
that crosses both, so P and N straps are alike.

**Common centroid.** Order in each array, from the left end to the centre and mirrored beyond
it: IP, IN, IP, IN, IN, IP, IN, IP holding slots 0, 0, 1, 1, 2, 2, 3, 3 on the left and slots
4 to 7 at the mirror places (Q likewise with QP and QN). Slot j and slot j+4 of one output carry
opposite levels half an LO period apart, so a linear gradient along the row adds opposite errors
to them in every odd harmonic and cancels there, and R1 and Rw are mirrored with them. The a and
b branches of each output, and its P and N sides, share the array centre, so the gradient leaves
the level ratio b/a and the P/N balance alone. A quadratic gradient is not cancelled. The two
arrays are copies, so a gradient between them shows as an I/Q gain difference (sideband), not as
harmonic response.

**Extracted wiring** (`signoff extract signoff/core.toml core`, capacitance only). Branch nodes:
2.68 fF on each a node and 4.60 fF on each b node, within 0.01 fF of their type. Pulse lines
46.4 to 46.6 fF each inside the core, against the 15 fF estimated for the whole run before the
core was drawn. IF outputs 17.3 to 18.3 fF to ground each, and 5.8 fF between the P and N lines
of a pair. RFP 55.3 fF and RFN 55.7 fF.

**Balance MIM.** The wiring adds more to a b node than to an a node, but not in the ratio of the
node resistances, so the MIM side was set on the extracted core with ideal 12.5 % pulses at tt:
HRR3 57.6, 60.9, 62.1, 60.5, 57.6 and 52.8 dB for sides of 1.15, 1.20, 1.25, 1.28, 1.32 and
1.40 um. The drawn side is 1.25 um (about 4.1 fF), in design/core.spice too.

**HRR at the reset codes.** Bench hrr at tt gives HRR3 34.3 dB and HRR5 37.9 dB on the
extracted core, and 33.7 and 37.0 dB on the schematic core with its balance MIMs. The core with
ideal pulses gives 61.8 dB extracted, also with 70 ps edges (62.2 dB), so the reset-code figures
are set by the clock chain's untrimmed timing: counter B's lines rise about 8 ps and fall about
3.5 ps early against counter A's (bench pulses at tt), partly from the 49.5 % input duty. The
first cut's core read 42 dB because its unbalanced node time constants partly cancelled that
timing error (doc/design-notes.md, core). The edges at the switch gates slow under the drawn
line load, from 53 to 73 ps (rise) and from 42 to 57 ps (fall) at tt.
