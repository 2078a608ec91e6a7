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

**The lowest live branch node stays below the +0.1 V budget with the real clock chain (bench im3,
schematic).** With the tones set for at least 0.1 Vpp at the IF and the detector's second cut on
the lines (CI rehearsal run): +0.034 V at tt, +0.039 V at ss_cold, +0.046 V at ss_hot and
+0.027 V at ff_hot; with the first cut it was -0.091 V at tt. Not fixed, and listed in
`signoff/pending` (branch_node), because IM3 holds with a wide margin: -75.4, -78.3, -70.9 and
-77.4 dBc in the same runs, against the row's -50 dBc. Why it holds: the node stays above ground,
so an off switch sees no gate drive and its drain junction no forward bias; the budget's margin
of 0.1 V was meant for the turn-off kick, which takes a node to -0.09 V at most for about 40 ps
(feedthrough_min_v). Meeting the budget needs a node fraction near 0.3, about 1 dB more
conversion loss.

**The level ratio b/a sat 3.1 % low and capped HRR3 near 37 dB (bench corelevels and corehrr,
tt, schematic of commit 191a692).** The benches of the core alone gave a ratio error of -3.13 %,
a short-circuit current ratio error of -3.54 %, an output conductance spread of 0.43 % and HRR3
36.70 dB, HRR5 36.69 dB with ideal pulses. Cause: the resistors and the b-node balance MIM were
sized on the kit's per-device model files, while every bench loads the combined model library,
in which the 0.69 um cells are 3 to 3.5 % lower and carry an area-only body capacitance. The
figures of 62 to 66 dB "with ideal pulses" that the earlier notes gave for that core came from a
scratch bench on those files, outside the project, and are withdrawn. Fix: both a-type resistors
re-sized on the combined library (R1a 57.98 um, Rw_a 15.22 um at first), every resistor a
0.69 um strip with type b as two strips in parallel, so that the corners' poly width moves every
strip alike, and the MIM deleted. `signoff run signoff/core.toml` on commit ddf0945, extracted,
over the four corners: ratio error 0.007 to 0.064 %, current ratio error 0.007 to 0.071 %,
conductance spread 0.001 to 0.022 %, one R1a strip 27.83 kohm at tt. The balance note below
moved both a-type lengths again.

**HRR3 at the reset codes was set by the core, not by the clock chain (bench hrr, commit
578a4db).** The earlier notes put the reset-code HRR3 of 33.7 to 34.2 dB at tt down to the clock
chain's untrimmed timing. The core of that version alone gave 36.70 dB with ideal pulses (the
note above), so the core's ratio error set that floor and the chain's timing took only a few
dB more. The reset-code figures on the re-sized core are in the datasheet's results.

## core layout

**The first DRC run found 50 via2, 16 metal3 and 128 metal4 errors.** Cause: via landing pads
were the cut plus the minimum enclosure only, and the MIM contact's metal4 was the size of the
contact. Fix: via2 pads 0.38 um, via3 pads 0.5 um, metal4 0.1 um beyond the MIM contact.

**The outer pulse lines carried 0.4 fF more than the inner ones (0.9 %).** Cause: beyond the
outer shields they saw other neighbours. Fix: one grounded line beyond each end of the bus;
spread 0.24 to 0.25 fF (0.5 %).

**RFN carried 1.8 fF more than RFP.** Cause: the guard ring ran 0.8 um from RFN. Fix: grounded
lines on both sides of the RF pair; the two differ by 0.3 fF.

**Each pulse line carried 51.6 fF of wiring.** Cause: shields 0.3 um from the lines. Fix: 0.6 um
gaps, 46.4 fF, three times the 15 fF estimated for the whole run before the core was drawn.
The edges at the switch gates slow from 53 to 73 ps (rise) at tt under that load.

**HRR3 with ideal pulses was 46.3 to 48.4 dB on the extracted re-sized core (bench corehrr,
four corners), 57.2 to 61.5 dB on its schematic.** Cause: the drawn wiring puts 2.67 fF on each a
node and 4.06 fF on each b node, a ratio of 1.52 where the branch types need more on the b side,
so the b nodes' transfer leads at 3 f_LO. The same deck on the extracted netlist with a capacitor
added at every b node (scratch runs, tt) gave HRR3 48.1, 60.1, 64.4, 63.0, 58.6 and 44.7 dB for
0, 1.25, 1.5, 1.75, 2 and 4 fF, and 41.8 dB with 1 fF on the a nodes instead. Moving the
node-to-node or the line-to-node coupling to ground moved HRR5 at ss_hot by under 0.7 dB, so
neither is the cause. The kit's smallest MIM (1 um square, about 2.4 fF) is too coarse a step,
so each b node got a pw2nd junction diode. A 1 um square diode gave HRR3 57.9 to 62.9 dB but
HRR5 54.2 dB at ss_hot (signoff run signoff/core.toml, extracted): HRR5 peaked at a smaller
balance than HRR3 (54.57, 54.27 and 53.52 dB at 1.25, 1.5 and 1.75 fF), so the types differ by
more than a delay there. A wider a-type switch lifted HRR5 at ss_hot and lowered HRR3 at ff_hot.
Sweeping the a switch width and the diode side together on the extracted netlist (corehrr's
deck, four corners) gave a worst row of 55.1, 55.4, 55.9, 57.1 and 58.3 dB at 4.85 um and
1.1 um, 4.95 and 1.15, 5.05 and 1.2, 5.2 and 1.25, 5.4 and 1.35. The wider a switch moved the
static levels by -0.21 to -0.34 % (b/a) through its lower on-resistance, so R1a and Rw_a were
re-fitted from bench corelevels at tt (one 0.32 um step of R1a and one 0.08 um step of Rw_a gave
the slopes). Fix: a switch 5.4 um, R1a 58.22 um, Rw_a 15.28 um, diode 1.47 um square (about
2.5 fF at 0.5 V). `signoff run signoff/core.toml` on the drawn core: ratio error within 0.102 %,
current ratio within 0.108 %, conductance spread within 0.046 %, HRR3 63.93, 62.22, 59.56 and
60.05 dB and HRR5 59.17, 64.42, 62.10 and 58.28 dB at tt, ss_cold, ss_hot and ff_hot, within
1.7 dB of those at twice the IF load.

**HRR5 sits below HRR3 at tt and ff_hot because of the coupling between neighbouring branch
nodes (bench d10, run N).** Bench d10 runs corehrr's and corebranch's decks on variants of the
extracted core and prints HRR3, HRR5, the b-against-a delay and the spread of the b/a node ratio
over the four outputs at 3 and 5 f_LO. With the kit's resistors the core gives HRR3 63.93,
62.22, 59.55 and 60.05 dB and HRR5 59.17, 64.42, 62.10 and 58.28 dB at tt, ss_cold, ss_hot and
ff_hot, and the node ratio spreads by 0.33 to 0.62 % at 3 f_LO and 0.80 to 1.31 % at 5 f_LO. A
spread that grows with frequency is a level error that differs from output to output, and it
weighs more on HRR5. The variants split it.

| variant | HRR3 tt / ff_hot (dB) | HRR5 tt / ff_hot (dB) | spread at 5 f_LO, tt (%) |
|---|---|---|---|
| the kit's resistors | 63.93 / 60.05 | 59.17 / 58.28 | 1.00 |
| ideal resistors, no end capacitance | 62.25 / 63.85 | 60.37 / 61.73 | 0.83 |
| branch-node coupling moved to ground | 56.47 / 62.03 | 62.17 / 72.30 | 0.01 |
| all wiring capacitance removed | 48.26 / 51.51 | 50.65 / 53.94 | 0.00 |

The kit's resistor is a plain resistor with half its body capacitance at each end. Bench d10
shows this, since ideal resistors with those end capacitors give the kit's figures within
0.002 dB. Removing the end capacitance leaves HRR5 below HRR3 at tt and ff_hot, so it is not the
cause. The b-against-a delay is 0.77 and 0.64 ps at 3 and 5 f_LO at tt and -0.10 and -0.09 ps at
ff_hot. A delay alike at both harmonics rejects them alike, so the delay is not the cause either.
Moving only the 0.18 fF capacitors between neighbouring branch nodes to ground, with each node
keeping its load, removes the spread at every corner (0.01 to 0.02 %) and puts HRR5 above HRR3
at every corner. A coupling capacitor between two nodes loads each by an amount that depends
on the other node's RF phase, and the array's neighbour pattern differs from output to output.
The same variant also lengthens the b-against-a delay to 1.45 to 3.65 ps, since the diode was
sized with that coupling in place, so HRR3 drops. The note above saw HRR5 at ss_hot move by under
0.7 dB when the same coupling went to ground, on the core before the diode. With the diode in
place the move costs 4.8 dB at ss_hot, through that longer delay. Not fixed: HRR5 meets its 55 dB at every corner
(58.28 dB at worst). A layout that gives every branch node the same neighbours, followed by a new
diode size, would remove the cause.

**The wanted-over-image ratio fell to 59.4 dB on the extracted core (128 dB on the schematic).**
Cause: 0.31 to 0.46 fF between neighbouring branch heads; the same netlist with that coupling
moved to ground gave 98 dB. Fix: grounded metal1 strips between branches, 0.18 to 0.33 fF and
62.2 dB. The rest couples through the resistor heads below metal1 and the MIM top-plate wiring.

## mixer benches

**The small-signal benches took 27 minutes of CI, hrr alone 13.8 min at tt for three records.**
Fix: hrr takes two records, the wanted tones at f_LO + 10 and f_LO + 20 MHz, then the third
harmonic's tone at 3 f_LO + 10 MHz and the fifth's at 5 f_LO + 20 MHz together, so HRR5 is read
at 20 MHz IF against the wanted tone at the same IF (the IF filter cancels from the ratio). im3
takes one record, its tones set from a fixed gain instead of a first transient, and every bench
uses KLU. hrr at tt: 7.5 min against 11.6 min for the same two records without KLU, HRR3 42.95
against 42.96 dB.

**Device bypass raised a numerical floor under IM3 (bench im3, tt).** With `option klu
bypass=1` the same deck gave -77.6 dBc, with `option klu` alone -88.6 dBc, and bypass saved
only 9 % of the run time (4.3 against 4.7 min). Fix: the small-signal benches use KLU without
bypass.

**im3's first fixed level did not reach 0.1 Vpp at ss_hot.** The tones were set from a gain of
0.065 at 30 MHz IF, and ss_hot reached 0.0984 Vpp per tone (gain 0.0640); post.py refused the
record. Fix: the level is set from a gain of 0.062, 3 % under ss_hot's, so tt runs 0.110 Vpp,
about 0.8 dB above the row's level, which reads IM3 about 1.7 dB high there.

**`signoff sim --at cload=2` never changed the IF load.** bench/fixture.spice set
`.param cload=1`, and signoff reads the parameter only from a deck that names it. Fix: each deck
that includes the fixture sets `cload=1` on its own parameter line, which signoff's value
overrides.

**A 10 ps step cap read HRR3 6.5 dB low at the reset codes (bench hrr, tt).** Scratch copies
of the deck with the step capped at 5, 10 and 20 ps (core of commit ddf0945, clock chain before
the trunk balance) gave HRR3 50.93, 44.43 and 51.16 dB and HRR5 47.38, 44.39 and 47.72 dB, in
815, 531 and 345 s. In bench pulses the same three caps moved every width alike by about 2 ps
and the differences between lines by up to 0.6 ps, and the core alone with ideal pulses read
61.22, 62.90 and 59.63 dB (61.27 dB at 2 ps). Fix: hrr caps the step at 20 ps, which also cuts
its run time by about a third. corehrr and im3 keep 10 ps. whole did not gain: at tt with eight
simulations on the machine it took 55 min with the 10 ps cap (3,307 s) and ran past 60 min with
20 ps, so it keeps 10 ps. The trim search took 523 s for two samples side by side with the
20 ps cap (mismatch at tt and 1.62 V, samples 1 and 2), against 605 to 1,065 s a sample before.

## clock chain

**The chain never started: RUN stayed low (bench pulses, tt).** Cause: the first c2dff was an
inverting flop. Its master stage gives m = not D and the slave took sb = not m, so Q = not sb was
not D; with D tied high the reset retimer never released. Fix: the slave stages exchanged
(s = not m, sb = not mb, so Q = not sb = D), and the master's reset moved to pull m high (m = 1
stores D = 0) with the reset device in the nfet stack, so reset still gives Q = 0.

**The Johnson counters divided by 6 and 7 at ss_cold (bench pulses).** Cause: the master's keeper
was an always-on weak inverter; at ss_cold the two-high pfet stack of the master could only pull
m to 0.54 V against it, and the counter lost edges. Fix: a clocked keeper (on only while the
master is opaque), which never fights the write.

**Counter B took the first edge at ss_cold, and the order monitor reset the chain for ever
(bench pulses).** Cause: both counters were released by one RB retimed on CKB; RB reached the
flops about 380 ps after the CKB edge, and A's master needs about 100 ps more to write, which
does not fit in the 417 ps to the next CK edge. B's master, open while CK is high, wrote first.
Every retry came back at the same phase. Fix: B is released from A's own state: a flop on CKB
sets B's reset release (RBB) at the first CKB edge at which A is in state 00, and holds it; B
then takes the CKB edge right after A's first CK edge, whatever the delay from CKB to RB.
rstsync gained the ports QA0, QA2 (A's flop outputs) and RBB for this. (Replaced: see the next
note.)

**With B released from A's state, the chain never started at tt (benches startup, conv and
pulses: RUN low, the IF silent).** Cause: the flop that released B sampled NOR(QA0, QA2) on the
CKB edge 417 ps after the CK edge that moved A; A's output takes about 160 ps at tt, and the
NOR, OR and inverter in front of the flop's master did not settle in the 257 ps left. The flop
read A as still in state 00, B started one CKB period late (ph1 135 degrees after ph0), the order
monitor reset the chain, and every retry came back at the same phase. Any counter B with its
own state has this hand-over somewhere. A follower had it as well: a c2dff on CKB sampling ph0
missed ph0's falling edge at ss_cold (A's output 200 ps after CK, 203 ps left for B's master).
Fix: counter B is two latches (blatch, the slave half of c2dff) open while CKB is high, fed by
A's complementary outputs. A moves while they hold, and they pass A's new state at the next CKB
edge, so B is A half a period later by construction: no start-up order, no set-up time; a late
A edge is passed late, never lost. rstsync lost the B-release logic and is back to the
architecture's ports (RST_N CK CKB PH0 PH1 PH3 RB RUN VDD VSS); the order monitor stays.
Each A output carries one master input and one latch input, and B's outputs carry the same as
dummies. At ss_cold (a 22 ns transient from the pulses deck): ph0 to ph1 412 ps, ph1 to ph2
431 ps, RUN at 16.7 ns, no order error.

**Pulses 560 ps wide, overlapping by 140 ps, edges 98 ps (bench pulses, tt, first run with the
real core as load).** Cause: each stage stretched the high time: the line buffer's first
inverter (pfet 3.5 um against nfet 1.5 um, into the 36 fF of the trim bank) rose slower than it
fell (+57 ps), the NAND3 ended the pulse through one 1.5 um pfet (+35 ps), and the switch driver
was sized for 65 fF where the core's 38 um of switch gate plus wire is about 100 fF. Fix: phbuf
pfet 6 um, NAND3 pfets 3 um and NAND2 nfets 4 um, swdrv 8/4 then 24/10 um. Same bench at tt:
widths 394-407 ps, gaps 12.7-19.5 ps at vdd/2, edge 53 ps, clock chain 3.32 mW; ff_hot: gaps
14.2-19.8 ps, edge 49 ps. At ss_cold (after the release fix) one gap is -1.4 ps and the widths
spread 394-426 ps: not met yet (gap budget 5-25 ps at every corner).

**The clock chain cost too much to simulate (first cut: clkgen 718 MOSFETs, rstsync 226 of
them).** rstsync's six C2MOS flops only act at start-up, but their clocked devices are evaluated
at every time step. Fix: rstsync uses a 13-device single-phase flop with reset (tspcflop), which
takes a rising D at the clock edge and drops Q only under reset, all that a start-up chain of
static data needs; unused tap cells keep only their input stage with one nfet as its load, and
counter B's sixteen output dummies became eight of the summed widths. clkgen has 555 MOSFETs
(rstsync 97). bench startup at tt, ss_cold and ff_hot: ready_ns 12.7, 12.9 and 12.5 ns; bench
pulses at tt: widths within 0.63 ps and gaps within 0.11 ps of the first cut. The order
monitor's re-reset path has not been exercised: no bench case produces a wrong order.

**The first rstsync with single-phase flops moved counter B 0.7 ps earlier against A (bench
pulses, tt: w0 1.1 ps narrower, gaps 0.7 to 0.9 ps wider).** Cause: the first cut's two C2MOS
retimer flops loaded the clock trunk, CK more than CKB. The new flops load only CKB, and less.
Dummy gates at the old devices' widths, with channels at the rails, did not restore the timing,
because a MOS capacitor at a rail loads an edge differently from a clocked stack. Doubling these
dummies moved B's edges 11 ps against A's and the gaps by 6 to 10 ps, so the trunk load sets the
pulse gaps. Fix: the dummy widths (8.35 and 1.92 um on CK, a 0.5 um pfet on CKB) were set by a
sweep of the CK and CKB dummies on bench pulses at tt.

**The trim moved the end of a pulse 1.3 times as far as the start of another, so the search
chased a moving mean (whole at tt, decision trace; bench trim).** A trim on line m moves the
start of p_m and the end of p_(m+3). In a 330 ns decision trace of the whole circuit at tt, one
code on line 3 moved p3's start by 4.9 ps and p6's end by 6.7 ps. Each code therefore changed the
sum of the eight widths, so the mean the detector compares against drifted as the search went
on, and along the forward chain each line had to make up 1.3 times its predecessor's change. The
whole run of that version at tt (without device bypass) ended with codes 8 1 6 5 1 8 3 7, p7
35 ps under the mean and a width rms of 16.2 ps. Bench trim, which now prints the ranges of the
pulse start and end it makes through pgate's two inputs, gave 74.7 and 97.2 ps at tt (ratio
1.30). Cause: each unit's nfet switch sat in series with the trim node, so it stopped conducting
as the node rose past VDD - Vth and loaded the node's rising edge more than its falling one.
Switching the caps' bottom plates to VSS instead reversed the ratio to 0.63, since the single
node's two edges are then set by the pfet and nfet strengths, and balancing those gave 1.007 at
tt but 1.29 at ss_cold. Fix: phbuf puts the trim on two inner nodes after equal inverters, so
each edge of the line passes one node pulled up and one pulled down, and a third inverter's
p-to-n ratio restores the line duty.
trim4 has one switch and one MIM a bit, the MIM sides chosen for the kit's 0.15 um widening.
With inverters of p 4.8 and n 2.4 um on the two nodes, bench trim gave a start-to-end ratio
of 0.986 to 1.038 over the four corners but an LSB of 11.67 ps at ss_cold against the budget of
10 ps (6.26 ps at tt). The 1 x 1 um unit is the kit's minimum MIM, so the drive sets the LSB:
inverters of p 6.4 and n 3.2 um give, at tt, ss_cold, ss_hot and ff_hot, an LSB of 4.75, 8.76,
7.92 and 3.01 ps and a start-to-end ratio of 0.983, 1.008, 0.983 and 0.954 (bench trim). The LSB
spreads by 2.9 times from ss_cold to ff_hot, more than the budget's 10 to 3.6 ps allows, and
the ff_hot end is the one missed: the range there is 45 ps, still wider than the 30 ps of
trimmable skew budgeted. A unit of nfet gate capacitance instead of MIM gave 4.0 to 4.8 ps over
the corners but moved the pulse end 1.14 to 1.21 times the start, and was dropped. Bench pulses:
gaps 16.7 to 25.0 ps at tt, 9.2 to 23.5 ps at ss_cold, 41.3 to 53.4 ps at ss_hot (the known
miss), 14.9 to 22.5 ps at ff_hot; edges 53.3 ps at tt and 69.6 ps at ss_cold as before;
clkgen power 3.50 mW at tt against 3.22 mW. Bench startup: 12.7 ns at tt (with the smaller
inverters), 13.0 ns at ss_cold. clkgen has 531 MOSFETs (555 before).

**Bench startup passed a clock that stopped after three good cycles.** The walk ended at the
first missing P0 rise and kept the run of good cycles before it. Fix: a window whose last good
cycle starts more than two LO cycles before the window's end fails (1e6 ns). Bench startup at tt
and ss_cold gave the same ready times as before (12.71 and 12.99 ns); no case with a stopping
clock has been run against the new check. Bench pulses now also prints failing widths and
largest gap when a line does not start or a measure finds nothing.

**The pulse gaps were 41 to 53 ps at ss_hot (bench pulses).** Cause: along the chain the pulse
start passes the nfet edge of the odd stages and the pfet edge of the even ones, and the pulse
end the opposite. The start path held about 53 ps more nfet delay than the end path at tt, mostly
the NAND3 3-stack and phbuf's 0.8 um third nfet, against 17 ps more pfet delay in the end path
and -19 ps from the blatch outputs. ss_hot slows the nfet most against the pfet, so the excess
grew to about 85 ps; at ss_cold the slow pfet cancelled it (9 to 23 ps). Fix: pgate, the line
driver and swdrv resized so that the two paths' nfet delays and pfet delays balance each on its
own, and the gap follows the corner's speed. Gaps 6.9 to 15.1 ps at tt, 9.0 to 22.8 at ss_cold,
12.1 to 23.9 at ss_hot, 6.5 to 13.5 at ff_hot (bench pulses, schematic core). Measured at 0.4 V
instead of vdd/2 the pulses still overlap by 15 to 19 ps, as before at three corners.

**The trim LSB spread 2.9 times over the corners, 3.0 ps at ff_hot (bench trim).** Cause: a
1 x 1 um MIM unit divided by an inverter's drive. A resistor ahead of the node does not help:
by the kit's model the smallest MIM alone spreads about 1.64 times over the cap corners (its
edge term runs from 0.03 to 0.35 fF/um, read from the model, not simulated), and with
res_high_po the LSB still spread 2.8 to 2.9 times in scratch runs. Fix: trim4 uses nfet gate
varactors (2^b x 0.7 um, l 0.4 um) whose channels a set bit switches to VSS. Their charge falls
as the threshold rises and the supply drops, in step with the drive. phbuf puts equal banks on
N1 and N2 after equal drivers with matched input edges and equal receivers, so each line edge
sees one fully and one partly loaded node. LSB 4.74, 5.73, 6.15 and 4.40 ps at tt, ss_cold,
ss_hot and ff_hot (1.40 times), edge_ratio 0.974 to 1.034, monotonic (bench trim, schematic
core). clkgen has 635 MOSFETs, the whole circuit 1,007.

**A varactor trim moved the pulse end 1.05 to 1.15 times the start when the two trimmed stages
differed (bench trim).** Cause: the second driver was fed by a faster edge than the counter
gives the first, and the receivers carried unequal loads; a varactor loads a node's two edges
differently, so any difference between the stages shows in edge_ratio. Fix: a p 1.2 / n 0.6 um
inverter predrives N2, and M3 carries 6 um of gate in all.

**The switch-gate edge was 69.6 ps at ss_cold against 60 ps (bench pulses, schematic core).**
Cause: the swdrv rise, from a 24 um pfet driven by a 4 um nfet stage. Fix: stage 1 p 18 / n 6.5
um and stage 2 pfet 30 um: 58.8 ps at ss_cold and 45.4 ps at tt with the estimated 15 fF of line
wire.

**The drawn core loads each pulse line with 46 fF of wire, three times the estimate, and the
edges slowed to 84 ps at ss_cold (bench pulses on the extracted core).** Gaps stayed within
about 1 ps of the budget's ends (4.98 ps at ff_hot, 25.7 ps at ss_cold). Scaling both swdrv
stages by 1.45 gave 64 ps at ss_cold but moved the gaps to 32 to 46 ps, since stage 1 loads
pgate's NAND2 and sets the gap balance.

**Counter B's lines were 5.6 ps longer than A's at tt, 7.7 at ss_cold, 8.0 at ss_hot and 4.9 at
ff_hot (bench pulses, duty_ab_ps).** Cause: the trunk dummies in rstsync loaded CK with 28.5 um
of gate against 24 um on CKB, so CK crossed 2 to 3 ps after CKB. Counter A rises on CK and falls
on CKB, counter B the reverse, so the skew entered the two duties with opposite signs. A scratch
copy of the pulses deck with a 50 % input gave 5.23 ps against 5.60 at tt, so the 49.5 % input
duty adds only about 0.4 ps, since each counter's edges come from one kind of clock edge. Fix:
the CK pfet dummy is 3.85 um, giving 24 um of gate on each trunk. Bench pulses then gives
duty_ab -0.08, 0.77, 0.22 and -0.07 ps and gaps of 9.2 to 12.7, 12.6 to 19.7, 15.7 to 20.4 and
8.8 to 11.3 ps at tt, ss_cold, ss_hot and ff_hot, and 4.31 mW at tt (4.33 before). Bench trim at
tt still gives an LSB of 4.74 ps, monotonic.

**The clock chain draws 4.31 mW at tt against its share of about 3.9 mW (bench pulses, power_mw;
not fixed in this version).** A scratch copy of the pulses deck with one supply source a block,
each node's charge booked to the block that drives it, split it at tt as ckrx 0.62, counters 0.26,
rstsync 0.02, phbuf and trim4 0.83, tap cells and dummy input stages 0.09, pgate 0.61, and swdrv
with the switch gates 1.88 mW. The line itself (about 150 fF) costs about 1.2 mW of swdrv's share
and the driver's second-stage gate 0.64 mW, and that stage's pfet sets the line's rise, so swdrv
is the floor. A smaller receiver output stage (5.5/2.75 um), pgate at 0.7 of its sizes and swdrv
re-balanced reached 4.08 mW with every figure of bench pulses met at the four corners, but the
ff_hot gaps fell to 6.11 ps (budget 5) and the change was not run through bench mismatch, so it
was not taken. phbuf and trim4 at 0.65 of their sizes reached 3.82 mW in the same scratch deck
but raised the untrimmable line-duty spread of a one-line scratch mismatch bench about 1.4 to
1.6 times.

## detector

**The integrator's reset carried ripple (bench ddet, tt).** With the hold switches closed during
reset, the ripple current through the integrator resistors crossed the X-Y short, and X - Y sat
at about 0.6 mV, locked to the LO phase, when the window opened: -0.4 LSB of common error and
-1.2 LSB of offset. Fix: the hold switches close only during the window, so the short carries no
current and X - Y starts at zero. Both window edges come from the window flops through one
device: the window is two LO periods within 15 ps at tt and 63 ps at ss_cold.

**The single-phase flops of the window counter glitched, and the reference mux's edge came
late (bench ddet, tt).** A glitch of the third stage at the clock edge reset X - Y in mid-window
and left a 41 ps window, and the weak pull-up of the pseudo-nmos mux made its output fall 480 ps
late, which moved the window's phase. Fix: weak third-stage devices on the glitching side, a
1 um pull-up, and a low-threshold inverter after the mux. A third RC section in both channels
halved the ripple but slowed the settling (an 8-LSB code step left -1.0 LSB at two cycles), so
the channels keep two sections.

**The first windowed detector misses its budgets (bench ddet).** Residual after the step-1
correction, mean over the lines: direct -0.20, -0.05 and -0.34 LSB, exchanged -0.32, -0.23 and
-0.42 LSB at tt, ss_cold and ff_hot (budget 0.1), per-line spread up to 0.43 LSB (budget 0.15);
an 8-LSB code step leaves -0.46, -0.71 and -0.25 LSB after two cycles (budget 0.25); strobe path
and comparator 5.04 ns for 0.5 LSB at ss_cold against about 4.8 ns; 1 LSB about 1.2 to 1.6
times the comparator's noise (budget 4; a hand estimate from the input pair's bias, 0.5 mV, not
a noise simulation). Cause: a passive integrator keeps the averagers' ripple in proportion to
its own time constant, and so does the signal, so with a window of two LO periods the ripple
residual in LSB is set by the averagers' filtering and N alone; the comparator needs 4.5 ns for
0.33 mV at ss_cold.

**The comparator missed the read time at ss_cold (5.04 ns against about 4.8, bench ddet).**
Cause: the pfet cross pair at l = 0.3 um regenerated slowly, and both outputs sat near the nfet
threshold for about 3 ns. Fix: w = 8, l = 0.15 um. A scratch deck gave 1.3 ns against 4.0 ns
for a 1 mV input, and the strobe path and comparator now take 2.04 ns at ss_cold.

**The common residual sat at -0.25 LSB at tt where an ideal model of the averagers gave +0.05
(bench ddet).** The first cause given here, a length-dependent voltage coefficient of the
res_high_po model, is wrong: the kit's res_high_po is linear, its voltage-coefficient lines are
commented out in models_resistors.spice, and its body capacitance sits at its two ends. Ideal
resistors halved the error, which fits a difference in the body capacitance between a 5 kohm
resistor and the mean's 40 kohm legs. Fix: each line's resistor is eight legs identical to the
mean's, which took the error from -0.27 to -0.01 LSB in a short deck.

**The per-line spread followed the decision order, not the line (bench ddet).** Cause: between
windows X and Y floated, each strobe's kickback pulled their common mode down (to 0.08 V against
0.22 V), and the integrator loaded the averagers only from the window's opening. Fix: the hold
switches stay closed through the reset, so the load on both averagers is the same at all times.
The spread fell to 0.01 to 0.06 LSB. Integrator capacitors of 0.5 pF gave 40 % more signal, but
the kickback drove X and Y to about 0 V and ss_cold failed to resolve, so they stay at 0.8 pF.

**The common residual moved with the corner after the resistor fix (tt -0.007, ss_cold +0.16
LSB).** Cause: a w = 0.5 um switch per mean leg does not match a w = 4 um switch carrying eight
legs, since narrow and wide devices differ in on-resistance. Fix, at tt and ss_cold only: widths
w = 5 and 0.625 um give -0.06 and +0.04 LSB; ff_hot stays at -0.21 LSB (open). A trial
with a w = 0.625 um switch per leg in every line path (64 switches, each leg then the same as a
leg of the mean) gave -0.13, -0.21 and -0.07 LSB at tt, ff_hot and ss_cold, and one w = 5 um
switch of eight fingers gave -0.13, -0.22 and -0.05 LSB: the switches do not cause the ff_hot
residual, and neither trial was kept. The residual follows the averagers' filtering instead:
with every averager capacitor 1.3 times larger, the ff_hot residual fell from -0.22 to -0.14 LSB
(bench ddet), as the second harmonic of the selected line's ripple, which the exchange cannot
separate from the signal, is filtered by two poles. It also lengthened the code-step settling at
ff_hot from 5.4 to 7.1 ns, and meeting 0.1 LSB needs about 1.6 times the capacitance, which
needs a longer SETTLE and a longer calibration (calibration_time in signoff/pending); not kept.

**The second cut trades settling time and the noise ratio (bench ddet).** A window of two LO
periods with SETTLE = 3 meets the common residual (-0.06 and +0.04 LSB at tt and ss_cold), the
per-line spread (0.06 and 0.02 LSB) and the code step (-0.01 and -0.03 LSB) at 116 MOSFETs, but
a decision takes 9 cycles (10 after a change of SEL), so the calibration takes 320 cycles,
1.067 us against the 0.9 us budget. The signal fell to 0.52 and 0.39 mV per LSB, because the
integrator's load now stays on the averagers: kT/C of X - Y alone (0.10 mV) leaves 1 LSB at 5.1
and 4.3 times that noise, and with the comparator's noise estimated as in the first cut the
ratio is below 1 (budget 4, not met). A window of three periods was better (0.74 mV per LSB at
tt) but took 125 MOSFETs. At ff_hot the comparator's memory (about 0.2 mV, bench cmp) is as large
as half an LSB, and bench cmp's falling decision fails there.

**The comparator remembered its last decision (bench cmp: hysteresis 0.21 mV at ff_hot, where
the falling decision failed, and -0.49 mV at ss_hot).** Two causes. The output latch's set and
clear nfets hung directly on XH and YH, so the one that discharged the latch's high side coupled
back into its own gate, and which side that was depended on the last decision. The reset nfets
of 1 um did not clear DP, DQ, XH and YH in the strobe's 1.4 ns low time at ss_hot. Fix: two
inverters buffer XH and YH to the latch, and the reset nfets are 4 um. Bench cmp then gave a
hysteresis of one ramp step (0.1 mV, the bench's resolution) at tt, ss_cold, ss_hot and ff_hot,
offsets under 0.001 mV, and decisions in 835, 1673, 1208 and 589 ps (709 and 1523 ps at tt and
ss_cold before). Bench ddet's figures did not move, since it reads X - Y ahead of the
comparator.

**The common residual moved with the corner again (bench ddet: -0.21 LSB at ff_hot, +0.12 at
ss_hot, budget 0.1).** Cause: the selected averager's ripple, through two routes that linear
scratch models of the signal path separated. The EN and SEL switches' on-resistance moves with
the ripple on A_k and rectifies it into a DC error in the selected path only (about +0.19 LSB at
ss_hot and -0.05 at ff_hot against ideal switches), and the even ripple harmonics are not
cancelled by the half-period exchange (-0.15 to -0.27 LSB with the window opened at the start of
P_SEL). Leakage and CHOP's charge injection are not the cause. Fix: EN switches 20 um (2.5 um a
mean leg), SEL switches and their dummy 8 um (16 um loaded the bus and slowed a change of SEL),
and the window opens on the fall of P_REF, 0.7 to 1.2 ns after P_SEL starts, with a 0.6 um mux
pull-up. Bench ddet: common residual +0.006, +0.050, +0.053 and -0.057 LSB, spread 0.031, 0.018,
0.029 and 0.035 LSB at tt, ss_cold, ss_hot and ff_hot. The trim search bench opens its windows
one slot later to match.

**The per-line spread at ff_hot (0.155 LSB) was line 0 alone, read during start-up (bench
ddet).** Cause: the X/Y common mode was still settling at the first decision. Fix: the bench runs
an unread pair on line 7 first. With equal ideal pulses, odd and even lines read within 0.03 LSB
at every corner, so the detector has no parity of its own.

**Detector and comparator took 124 MOSFETs against 120.** Cause: the comparator's memory fix had
added two inverters per side. Fix: one inverter per side, with the latch set and cleared by 3 um
pfets from the inverted outputs. Bench cmp: offset -0.0006 mV and hysteresis 0.108 mV (one ramp
step, the bench's resolution) at every corner, decisions in 799, 1603, 1183 and 569 ps at tt,
ss_cold, ss_hot and ff_hot.

**The noise ratio misses its budget of 4.** 1 LSB is 0.37 to 0.70 mV over the corners. kT/C of
X - Y alone is 0.09 to 0.12 mV, so ss_hot reaches only 3.3 times before any comparator noise, and
a hand estimate puts the comparator at 0.3 to 0.4 mV (not simulated). Not fixed: meeting it needs
about three times the signal per LSB, a longer window or lower-impedance averagers.

## calibration logic

**Setup at the slow corner missed by 7.7 ns (flow, first cut).** Registering both outcomes of
a decision in one stage still missed by 2.54 ns, because the flow mapped the adders to the kit's
full-adder cells (about 0.9 ns a carry at ss_n40C_1v60), and with a 1.4 ns gated clock tree and
0.9 ns clock-to-Q a 6-bit add with its rounding and clamp does not fit in 3.333 ns. Fix: a
seven-stage pipeline with one short add a stage works out both possible next states during the
wait, so the decision edge only selects one; adders are mapped by ABC. The next misses were the
clock gate's check (-0.10 ns) and the sequencer's chain of priorities into about 90 flops
(-0.98 ns), fixed by launching the gate's enable from a flop on the ungated clock and by a flat
sequencer. Setup slack +0.042 ns, hold +0.133 ns, no route violation (bench flow).

**With SETTLE = 3 the same logic missed setup by 0.45 ns (flow).** The new constant moved
synthesis and placement, and the p7 test's sum of a code and the offset (a 4-bit and a 6-bit
operand in one stage) became the worst path, through a weak or3 of 1.0 ns at ss_n40C_1v60. A
tighter ABC target (1.0 ns) and a setup margin for repair (0.4 ns) gave -0.45 and -0.51 ns.
Fix: both p7 test sums are split in halves over two stages, as the step-0 sums are; the ninth
cycle of a decision leaves room for the extra stage. Setup +0.071 ns, hold +0.109 ns, no route
violation (bench flow).

**Loading the search result as the balance biased every step by half an LSB (tests/tb_cal_sar.sv,
case A).** A search ending at c brackets the balance in (c, c+1). Along the chains of lines
3, 6, 1, 4 and 5, 2, 7 the bias built up to about 2 LSB of edge drift while every width stayed
within 1.1 LSB. Fix: the logic loads round(c + 1/2 -+ o), breaking ties up after a direct search
and down after an exchanged one, so the rounding alternates along each chain. Case A's worst
code error went from 2.11 to 0.62 LSB.

## trim search bench

**The shared library ignored signoff's start-up file.** libngspice does not read `.spiceinit`
from `SPICE_USERINIT_DIR`, so `num_threads` and `ngbehavior=hsa` were unset. Fix:
bench/mismatch.py sends each line of that file as a command before loading the circuit; a test
device then drew the same current as under the ngspice executable.

**`reset` after `alterparam` undid every `alter`.** `reset` re-reads the netlist, so the PWL
vectors set by `alter` returned to their netlist values while the mismatch sample stayed. Fix:
every level in the bench is a PWL source or resistor changed by `alter` alone; no analysis uses
`alterparam` or `reset`.

**The comparator's threshold is needed before the search, but a forced-input test fits only
after it.** Fix: the threshold comes from the first analysis's own strobes (the tightest bracket
between the highest X - Y read as 0 and the lowest read as 1), and the searched-codes analysis
repeats it with X and Y forced through 2 kohm as a check (cmp_check_mv). With the gain pair at
line 3's code 4 (about +-2 mV) one planted sample read CMP 1 in all eleven windows and the run
failed; with the pair at code 0 (about +-4.5 mV) the bracket closed. In one sample the check fell
outside the bracket; those runs used the comparator before its memory fix (detector, above).

**At 1.62 V the comparator's threshold sat about 3 mV low (four sample runs at tt, before the
comparator's memory fix).** The threshold was -2.5 to -3.6 mV, 24 to 36 ps of static error,
against -0.37 mV at 1.8 V without mismatch, over the detector budget of 2 LSB. One unplanted
sample's direct search on line 3 ran to code 15 and ended with CAL_OK 0. Not separated yet:
supply against mismatch.

**A sample runs over its 10 minute budget.** 263 ns plus 126 ns simulated took 605 to 966 s on
one thread with the machine loaded to 8 to 11 of its 8 cores (1.75 to 2.5 s per simulated ns).
Eleven detector windows of about 6.5 LO periods each and a 126 ns searched-codes record leave
little to cut.

**Sample 9 stopped because its comparator had not decided 2 ns after a window (CI rehearsal on
commit 60fa250).** The window on p5 at code 15 left X - Y at -1.04 mV, about 0.1 mV from the
threshold, and CMP crossed mid-supply 1.2 ns after the strobe, just as the bench read it. The
logic reads CMP 2.4 LO periods after the window closes, where it had long decided. Holding STRB
until the logic's read lengthened the first analysis from 263 to 329 ns and its run from 449 to
540 s (sample 9, beside other runs on this machine), so the bench keeps its 2 ns read. Fix: an
undecided answer is counted (cmp_undecided) and left out of the threshold's bracket; the search
uses X - Y alone. In the CI rehearsal on commit e0d1205 sample 9 ran in 473 s with CAL_OK 1 and
HRR3 35.7 dB after the search (36.3 dB before), its threshold bracket -1.10 to -0.83 mV.

**`make sweep-mismatch` ran bench whole once, without mismatch.** Cause: `signoff sim --samples`
draws samples only for rows that have them, and whole's rows have none. Fix: the target runs
`signoff/sweep-mismatch.toml`, which adds a stretch row with samples on whole's CAL_OK, so whole
runs once for each sample (run L of `doc/design_review.rst`, samples 1 to 6).

## whole-circuit bench

**The whole-circuit bench takes about 70 minutes on one thread at tt, against a budget of 8
(R10).** Measured on this version: the calibration transient (2.1 us of
simulated time, to the end of the HRR3 records) took 3,848 s (64 min) at tt on one thread, with
seven other simulations running on the machine's eight cores; the reset-code HRR3 transient
(250 ns) adds about 8 min more at the same rate (an estimate, not run in that session). Cause: the circuit has
about 1,350 MOSFETs (clock chain 750, detector 320, logic output buffers 170, core 48, comparator
23) and about 8,000 circuit equations with the kit's models, and something switches at 1.2 GHz
throughout, so the time step stays near its 10 ps cap (8.7 ps on average, 3.8 Newton iterations
a step, about 20 ms a step). One ngspice profile (20 ns of the calibration deck at tt): 2,302
steps, 8,731 iterations, 31 s of device evaluation, 8 s of matrix factoring, 35 s of netlist
expansion. The calibration itself needs 524 LO cycles (1.75 us: 33 decisions, each after the
architecture's 12 LO cycles of settling), so at about 1.7 s a simulated nanosecond the budget
cannot be met by simulator options: KLU cut the factoring time by about half and device bypass
the evaluation by about a fifth (both used now); a larger step cap gave fewer steps but more
iterations a step; method=gear, trtol and abstol changes gave nothing. What was done: the
searched-codes HRR3 runs on in the calibration transient (no second start of the clock chain),
the two-tone record and the HRR3 records follow DONE at fixed times (six LO cycles of margin),
and mismatch samples skip the reset-code HRR3 run, which no row reads there. Not fixed: 24 runs
of this length (4 corners and 20 mismatch samples) need about 3.5 hours on 8 cores, so
`signoff/cattail.toml` keeps the bench's 8-minute budget as its time-out and the whole-circuit
rows stayed open; `make whole` ran it at tt with the time-outs multiplied (a configuration since removed, now that whole fits its own time-out).
CI (`.ci/run` on a fresh clone with an empty HOME, this machine's 8 cores, with one to three
other simulations of the project running beside it): 3,090 s (51.5 min) against the 30-minute aim, of which sign-off
3,087 s, and 3,045 s in a second run with one whole run beside it; its 24 whole-circuit runs, each stopped at 8 minutes, take about 24 of those minutes.
Meeting the budget needs a circuit or simulation about nine times cheaper, for example a
detector with far fewer devices (its decoder alone is 150) and a shorter settling rule.

**The calibration railed two lines at tt (whole, the run above): CAL_OK 0, codes 8 1 6 0 0 7 1 6,
widths rms 12.9 ps after it.** Cause: the bench's planted skew was larger than intended, not a
fault of the detector. A 260 ns deck of the same circuit at tt with X, Y, STB, CMP, P0 and P3
saved (the first four decisions of step 1, line 3, direct) gave one strobe per request, CMP
following X - Y, and at line-3 codes 8, 4, 2 and 1: p3 29.3, 12.6 and 3.2 ps narrower and 1.7 ps
wider than p0, X - Y -19.3, -10.8, -4.9 and -3.4 mV. That is a straight line of 0.51 mV a ps
(2.7 mV a LSB) through -4.3 mV at p3 = p0, i.e. zero where p3 is about 8 ps wider than p0, near
the mean of the eight widths (the odd lines are wider at tt, bench pulses). So the detector read
the widths right, and p3 reached the mean only at about code 0: the 3 x 3 um capacitor added
31 ps to line 3 (trim deck with the same capacitor on node N: 165.8 against 134.6 ps at code 8),
5.9 LSB where 4 was intended, and on top of the line's own offset that used the whole range.
The later steps, each on a pulse whose other edge line 3 had moved, followed it towards their
rails. Fix: the plant is now 2 x 2 um, +14.8 ps (2.8 LSB) in the same trim deck. Still open
beside it: bench ddet's settling (70 ns against the 40 ns the logic waits) and ripple (0.40 LSB
against 0.15).

**With the plant at 2.8 LSB the search ends without a rail but does not equalise the widths
(whole at tt, second run): CAL_OK 0, codes 8 4 7 5 3 9 5 8, widths 366-399 ps (rms 10.0 ps; p7
366 ps, p4 and p5 385 ps, the others 392-399 ps); HRR3 41.2 dB with the searched codes against
47.1 dB with the reset codes; sideband 47.7 dB; 3.35 mW after DONE; 4,260 s on one thread with CI
running beside it.** Not fixed. p7 takes minus the sum of the other seven errors, so a common
bias of each reading shows there seven times: bench ddet's ripple at the strobe (0.40 LSB, which
the exchange does not remove) alone gives about 2.8 LSB (15 ps), and the 40 ns the logic waits
is short of the detector's 70 ns settling. Next: a detector that settles in 12 LO cycles with
ripple under 0.15 LSB (R4), then this run again.

**With the windowed detector's first cut the search still does not equalise the widths (whole at
tt).** A whole run at tt with ddet's first cut and a draft of the logic ended with DONE at
984.4 ns, CAL_OK 0, codes 8 1 6 4 2 9 3 7, widths 366 to 412 ps (rms 16.0 ps), HRR3 with the
searched codes 39.5 dB, 3.34 mW, in 33.0 min on one thread with up to five other simulations on
the machine (931 MOSFETs, 1,225 ns simulated). A 450 ns deck of the same circuit with the final
logic, saving X, Y, STB, CMP, SEL, CHOP, the trims and the pulse lines, covered the first 15
decisions; each decision's answer was set against the widths measured at the pulse lines. Direct
readings cross zero where p_SEL is about 11 ps wider than the mean and exchanged ones where it is
about 7 ps narrower: an offset of 9 ps (2.3 codes of 3.9 ps at that line) that step 1 can only
estimate to half a code, and a common 2 ps (half a code) that the exchange does not remove. The
comparator read 0 at X - Y = +0.18 mV and 1 at -0.22 mV, so a decision within about 0.3 mV
(1.7 ps) of the threshold is not reliable. Each step then errs by one to one and a half codes,
and the chains of lines carry the errors on. Next: a detector with less offset and a cleaner
comparator (the architecture's budgets), then this run again.

**With the detector's second cut the search still leaves the widths unequal (whole, every
corner, CI rehearsal: `.ci/run` on a fresh clone at commit 470bc27).** tt: CAL_OK 0, codes
8 4 6 5 1 8 5 6, widths 361.5 to 402.8 ps (rms 12.9 ps, p7 the narrow one), HRR3 with the
searched codes 42.0 dB against 44.2 dB at the reset codes (bench hrr), 4.02 mW after DONE.
ss_cold: CAL_OK 0, rms 24.6 ps, HRR3 36.4 dB. ss_hot: CAL_OK 0, rms 18.7 ps, HRR3 35.8 dB.
ff_hot: CAL_OK 1, rms 5.3 ps against the 3 ps budget, HRR3 43.4 dB. DONE at 1071 ns at every
corner. The forward chain's lines (6, 1, 4) end far below mid-code at ss_cold and ss_hot (codes
3, 1, 1 and 1, 0, 1): each step leaves its pulse off the mean by about the same amount in the
same direction, and every later line of the chain starts from the edge that step left. A
560 ns decision trace of this cut at tt (the first 17 decisions, each set against the widths
measured at the pulse lines at vdd/2) shows why: line 3's direct readings cross zero where p3 is
about 1 ps wider than the mean, its exchanged ones where it is about 6 ps narrower, and the
exchanged gain is 0.11 mV a ps against 0.16 direct; line 6's direct readings cross zero where
p6 is about 3 ps narrower. So in the whole circuit the detector's zero moves by about a code from
line to line, which no single step-1 offset removes, and the exchanged and direct gains differ,
which the half-sum of step 1 does not allow for. The detector bench, fed by ideal pulses of
known width, shows neither. Not fixed: the next step is to find which of the lines' own edge
shapes and the channels' unequal loading sets these two, in the detector bench with the clock
chain's pulses. Run times on one thread with the CI run on all eight cores: 44.5 min at
tt, 42.2, 39.9 and 48.1 min at ss_cold, ss_hot and ff_hot, for 1,313 ns simulated and 927
MOSFETs (bench/mosfets.py: clkgen 555, core 48, detector 97, comparator 19, logic and CMP
buffers 208).
The whole CI rehearsal took 2,911 s (48.5 min) against the 60 min budget and the 30 min aim;
the four whole runs set it.

**Device bypass made the detector's readings in the whole circuit wander (decision trace, tt).**
The trace above was run with `option klu bypass=1`, as bench whole was. The same 330 ns deck run
without bypass, and once more with reltol 1e-4, gave readings that agree to 0.01 mV and lie on
one straight line per line and exchange state: direct zero +3.1 ps and exchanged -2.3 ps on line
3, direct zero +2.9 ps on line 6, gain 0.105 mV a ps direct and 0.103 exchanged. With bypass
the same decisions read up to 0.6 mV (4 ps of width) off that line, which was the moving zero
and the unequal gains reported above. Fix: bench whole runs without bypass, like the other
benches; the run time did not grow (the trace took 6.7 min for 330 ns without bypass). The
whole runs without bypass still did not converge (tt: CAL_OK 0, width rms 16.2 ps; ss_cold
24.6, ss_hot 20.5, ff_hot 11.4 ps), for the reason in the clock-chain note on the trim's two
edges.

**With the balanced trim the search converges at tt and leaves the trim's quantization at the
slow corners (whole at every corner, `signoff sim` on commit e878338).** tt: CAL_OK 1, codes
8 9 8 6 7 9 7 9, widths 389.4 to 396.1 ps (rms 2.22 ps), HRR3 46.2 dB with the searched codes
against 42.0 dB at the reset codes (bench hrr), sideband 72.9 dB, 4.39 mW after DONE. ss_cold:
CAL_OK 1, rms 3.63 ps, HRR3 38.9 dB. ss_hot: CAL_OK 1, rms 3.45 ps, HRR3 39.4 dB. ff_hot:
CAL_OK 0, rms 4.94 ps, HRR3 55.6 dB. The width at vdd/2, at 0.5 V and the pulse area agree within
0.2 ps on every line at tt, ss_cold and ff_hot, so the widths are what the detector sees. At
ss_cold the eight residuals are -4.3, +3.8, -3.7, +2.4, -4.3, +5.0, -1.3 and +2.4 ps, close to
half the LSB of 8.76 ps there, the trim's resolution (at the reset codes, bench pulses at
ss_cold without the planted skew, the even pulses are about 14 ps narrower than the odd ones, so
most lines need a correction). The sum rule then gives p7 the others' rounding. At ff_hot the LSB is 3.0 ps
and the residuals are not rounding: lines 1 and 3 end 6.7 and 5.8 ps wide and p7 10.6 ps
narrow, which the final p7 test reports as CAL_OK 0. Bench ddet's unmet ff_hot figures (common
residual -0.21 LSB of the bench's 5 ps LSB, the comparator's memory) are the likely cause; not
traced yet. Run times on one thread, four whole runs side by side on the eight cores: 28.6 min
at tt, 25.6, 25.2 and 32.2 min at ss_cold, ss_hot and ff_hot, for 1,313 ns simulated and 903
MOSFETs. Alone on the machine the run at tt took 26.9 min with the same figures, so the bench's
time-out is 54 min. The CI rehearsal on this version (`.ci/run` on a fresh clone at commit
54e67fe with an empty HOME) gave the same whole figures at every corner and took 1,940 s
(32.3 min) against the 60 min budget and the 30 min aim; the four whole runs set it. A second
rehearsal at commit 7d49981, after the startup bench's new check, gave the same figures in
2,372 s.

**Both whole runs at tt failed at the very end: the last record ended a few ps after the
transient (bench whole).** Cause: each deck stopped exactly where its last 100 ns record ends,
and the record starts at the first time point at which node seg takes its index, a few ps after
the nominal start, so the record ran past the transient. Fix: one function (records_stop) sets
both decks' stops 1 ns past the last record, and one (seg_source) writes both decks' record
indices. The figures of both runs were read from their raw files by the same code with the last
record taken 20 ps earlier.

**With the drawn core, the varactor trim and the comparator's memory fix, whole ran past its
time-out and calibrated poorly (CI rehearsal on commit 578a4db).** At tt, ss_cold and ff_hot
whole ran longer than its 60 min time-out with eight jobs on the machine (four whole runs beside
four samples of bench mismatch) and gave no figure. At ss_hot it ended with CAL_OK 1, DONE at
1,071.75 ns, codes 8 9 8 6 9 8 8 8, but widths of 389 to 395 ps on the even pulses against 397
to 407 ps on the odd ones (5.11 ps rms) and HRR3 31.9 dB with the searched codes, 4.25 mW. In
the same run, bench mismatch's trim search equalised the widths of its samples (1.6 to 10.1 ps
rms after, 5.7 to 16.9 before) but left HRR3 within about 1.5 dB of its reset-code value (31.3
to 37.9 dB in samples 1 to 12). Cause: the core of that version capped HRR3 near 37 dB with
ideal pulses (core section, the level ratio note); the 62 dB once given here for the core came
from the withdrawn scratch bench. Fix: the re-sized core.

**With the re-sized core, the balanced trunk and the detector fix, the search still leaves the
widths just above 3 ps rms at ss_hot and ff_hot (CI rehearsal on commit 60fa250).** whole ended
with CAL_OK 1 at every corner and widths of 2.07, 2.78, 3.57 and 3.09 ps rms at tt, ss_cold,
ss_hot and ff_hot, HRR3 with the searched codes 53.1, 52.3, 50.2 and 58.8 dB. At ss_hot the odd
pulses end 397 to 403 ps wide and the even ones 391 to 396 ps, although bench pulses puts the A
and B lines' duties within 0.22 ps there at the reset codes and bench ddet reads odd and even
lines alike with ideal pulses. The detector reads a pulse's area while the widths are measured
at vdd/2, so a shape difference between the odd and even pulses would show this way; not traced
yet. The trim search on 19 mismatch samples at 1.62 V left 17 above 3 ps rms (3.16 to
10.15 ps) with the comparator threshold at -4.19 to +3.44 mV, and sample 9 stopped because the
comparator had not resolved 2 ns after a window whose input was near its threshold.

**At ss_hot the searched lines carry one common error of about half an LSB (whole's record in the
CI rehearsal on commit 60fa250).** Each step sets one pulse whose other edge is already final, so
rounding alone would leave every searched pulse within half an LSB (3.1 ps at ss_hot) of the
mean. p1 ends 5.5 ps wider than the mean, p4 5.9 ps narrower and p5 4.0 ps wider. Taken in the
sense in which the step-1 offset enters each step (opposite for exchanged and for end-moving
steps), the six searched pulses lie 1.0 to 5.9 ps on one side, 3.6 ps (0.58 LSB) on average. The
offset that step 1 measures is a whole number of half LSBs, from two searches that each round, so
it can be wrong by up to half an LSB, and that error reaches every later step. The input duty
error adds a position error between the two counters: bench pulses at ss_hot (reset codes, CKP at
49.5 %) has the odd pulses 9.4 ps wider than the even ones while the lines' duties agree within
0.22 ps, and the trim can move counter B's lines against A's only in whole LSBs. At ff_hot the
forward steps of lines 6, 1 and 4 end 3.8 to 5.1 ps on one side and the three end-moving steps
within 1.4 ps, which a common offset error alone does not explain; not traced yet. Not fixed: a
finer offset estimate (a second exchanged pair, for example) costs eight decisions, about 0.24 us
of a calibration already over its budget, and a finer trim meets the 3.6 ps floor at ff_hot (4.40
ps now).


**CI cannot meet its 60 min by scheduling: its benches add up to 70 min on eight cores (run K,
the rehearsal at commit 3287fe0).** Read from the run folders' file times, the benches of
`signoff/cattail.toml` ran 33,624 s in all: whole 14,527 s at four corners, mismatch 11,340 s for
20 samples, startup 1,814, hrr 1,366, im3 1,236, conv 1,179, ifbw 1,163, flow 401, pulses 335,
trim 247 and logic 17 s. Spread perfectly over eight cores that is 70 min, before the planted
fault's 330 s and the core's configuration. The spec stage took 4,249 s, which is whole's run at
ff_hot, and the other benches kept the remaining cores busy until its end. So no order of the
benches and no time-out brings CI under 60 min; the benches' own work has to fall by about a
third.

**Simulator options do not make whole cheap enough (whole's deck from run K's ff_hot folder, cut
to 150 ns, six variants run side by side).** Each variant ran ngspice on the same deck with
`rusage all` after the transient. The project's settings (KLU, trapezoidal, 10 ps step cap) took
293.6 s, with 19,753 accepted and 3,139 rejected steps and 87,774 iterations, of which 220 s were
device evaluation. A 20 ps cap took 310.1 s (5,461 rejected steps), a 30 ps maximum step with the
10 ps print step 296.9 s, Gear integration 419.7 s, and the sparse solver in place of KLU
383.5 s. A relative tolerance of 2e-3 took 260.2 s, 11 % less, and was not adopted, since the
detector's readings, which differ by 0.5 mV a code, were not checked under it. The step stays
near 7.6 ps because something switches at 1.2 GHz throughout, and device evaluation takes three
quarters of the time, so the cost follows the number of transistors and the simulated time.

**The trim's most significant bit adds about a quarter LSB at mid-code (bench trim, run K).** The
step from code 7 to code 8 is 5.93 ps at tt against 4.49 to 5.01 ps for the other steps, and
7.87 ps at ss_hot against 5.81 to 6.60 ps (5.05 against 4.28 to 4.58 ps at ff_hot). whole's
searched codes lie between 6 and 9 at every corner in the same run, so several searches round
across that widest step. Not fixed, and its share of the residual widths is not measured.

**A search that ends with a whole-LSB offset estimate rounds across a full LSB (read from
rtl/cal_sar.sv).** A search ends knowing that the detector's balance lies between its last code
and the next. Corrected by the step-1 offset, the pulse's true balance then lies in an interval
one LSB wide. When the offset estimate is an odd number of half LSBs, that interval is centred
on a code and the new code is within half an LSB. When it is a whole number of LSBs (the
estimate is cd0 - c half LSBs, from two searches), the interval is centred between two codes and
the tie rule picks one of them, which can be up to one LSB off. Every step after step 1 shares
that estimate, so at a corner where it comes out whole, every searched pulse carries up to a
full LSB of rounding, in the sense in which the offset enters its step. That fits the half-LSB
common error of the searched pulses at ss_hot (note above). A finer estimate costs decisions,
and the calibration is already over its time budget.

**Bench mismatch reads its windows at tt only (hand runs at the four corners without mismatch,
with whole's planted skew).** At ss_cold and ss_hot it stopped with "window on p5 (chop 0)
planned to close at 200.23 ns: 0 strobes near it", since it looks for STB 0.2 ns before to
1.0 ns after the planned close, a span taken from the flops' delay at tt and 1.62 V. The trim
search on the strobe model can therefore not stand in for whole at the slow corners. At ff_hot
(1.98 V) its codes 8 8 8 6 7 9 7 9 differ by one from whole's (run K) on lines 4 and 6.

**Bench mismatch failed in sample 11 of the sweep with whole's planted skew (run O).** Its
eleven windows all read CMP 1, so the comparator's threshold was not bracketed and the bench
stopped. Cause: with the planted skew added, that sample's readings all lie on one side of its
threshold; without the skew (CI's run of the same sample) the bench finishes. Not fixed: the
windows' levels are set by the reset codes and the skew, and widening them needs more windows
in the first analysis. The record keeps the failure.
