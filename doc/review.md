# Review table

One row per finding of the design review of the architecture (R1-R10), and per case of the second
review of the plan (C1, C2), with the test or run that shows it handled, or "not yet" and why.
Figures name the bench, corner and view (schematic unless said otherwise) that made them; the
run that made each figure is listed under "Runs" at the end.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | Q lagged I: the wanted tone landed at -f_IF in z = I + jQ | core: Q's levels are I's two slots later in slot order (Q leads); tests/test_measure.py refuses a record with I and Q swapped (`hrr_db` raises); every HRR figure and whole's sideband_db need the wanted tone at +f_IF | partly: whole at tt (CAL_OK 0): sideband 47.7 dB with the wanted tone at +f_IF; the I/Q swap test passes (make test) |
| R2 | Off switches conduct at the IM3 level | im3 prints node_min_v, the lowest live branch-node voltage at 0.1 Vpp/tone IF | open: -0.10 V at tt on the clock chain (im3, tt; budget +0.1 V); IM3 itself -93.6 dBc there |
| R3 | Output conductance changed from slot to slot | core DC bench: output resistance per slot; hrr at 0.15 pF and at twice that load | partly: output resistance 2108/2109 ohm in every slot (core DC bench, ideal pulses, tt); hrr at twice the load not run: the fixture's own `.param cload=1` comes after the one `signoff sim --at cload=2` writes, so that run would not change the load (to be fixed in bench/fixture.spice) |
| R4 | Strobe ripple does not cancel under CHOP | bench ddet prints the ripple at the strobe in LSB and the settling time; whole prints cal_ok (the p7 check) | open: ripple 0.40 LSB (budget 0.15) and settling 70.2 ns (the logic waits 40) at tt (ddet, tt); whole at tt ended with CAL_OK 0, p7 30 ps narrower than the others |
| R5 | Trim range and LSB | bench trim prints the line delay at every code, LSB, smallest and largest step, range, monotonic | tt: LSB 5.30 ps (steps 4.78-5.53 ps), range 79.4 ps, monotonic (trim, tt); other corners not run yet |
| R6 | Comparator offset budget at the worst corner | cmp bench offset and resolve time; mismatch run at ss_cold | not yet: at ss_cold (no mismatch) offset -0.0006 mV, resolve 2958 ps for 0.5 LSB (cmp, ss_cold); no mismatch run |
| R7 | Equal widths do not put edges 45 degrees apart | hrr3_mismatch (20 samples at 1.62 V) | not yet: the samples of whole stop at its 8-minute budget in sign-off |
| R8 | A/B alignment lost after a clock glitch | bench startup: reset released at six phases of the clock, a 20 ns stopped clock, a runt edge; pulses in order and not overlapping | startup worst case 12.9 ns at tt, 14.2 ns at ss_cold and at ss_hot (limit 100); by design counter B now follows A through latches, so a glitch cannot leave them out of order for more than one LO cycle |
| R9 | CMP changed inside the logic's sampling window | one strobe per request; CMP sampled at the second ph0 edge; bridges in_low = in_high; whole prints no unknown codes | partly: rtl/cal_sar.sv samples CMP at the second ph0 edge after STRB and uses it at the third; bench ddet: 57 strobes for 57 requests at tt; bench/logic.spice uses in_low = in_high; whole at tt read every trim bit at a rail (whole fails on a bit between 10 % and 90 % of vdd); logic_reset: 0 unknown outputs after reset (bench logic) |
| R10 | CI budget | measured CI wall time and whole's one-thread run time | open: whole takes 70 min on one thread at tt (budget 8), so CI stops each of its 24 runs at 8 min and its rows stay open; CI wall time 3,090 s and 3,045 s in two runs (.ci/run on a fresh clone; aim 30 min) |
| C1 | With the calibration doing nothing, whole still passes every row | whole plants about 9 fF on line 3's trim node (+14.8 ps, 2.8 LSB at tt; it was 18 fF, 31 ps, in the run below) and prints hrr3_cal_db and sideband_db only when DONE and CAL_OK are high and the eight pulse widths with the searched codes have rms <= 3 ps; hrr3_pass is 0 otherwise | built; both runs at tt show the gate: the search railed (first run, plant 5.9 LSB) or left p7 30 ps narrow (second, 2.8 LSB), CAL_OK was 0 and whole printed no calibrated figure, although HRR3 with the searched codes (40.9 and 41.2 dB) would have passed 34. A [[fault]] with a dead comparator is pending (faults): whole stops at its 8-minute budget in sign-off, so it would fail by time-out, not by the check |
| C2 | The logic can read the previous comparator decision | rtl/cal_sar.sv samples CMP at the second ph0 edge after the request and uses it at the third; design/ddet.spice strobes on the first whole pulse of P_(SEL+2) after STRB; tests/tb_cal_sar.sv makes CMP unknown from the strobe until a resolve delay | open (pending: review_case_2): STRB to STB up to 3.54 ns at tt (ddet, tt, worst SEL), comparator 2.96 ns at ss_cold (cmp, ss_cold): about the 6.67 ns to the sampling edge; no run yet with both at ss_cold |

These cases of the second review are kept here (docs/review.md), not in a separate file, so the
review table stays one file in docs/.

## Runs

Every figure above is on the schematic, from this version:
- `signoff sim signoff/cattail.toml BENCH --corner C` for the benches hrr, conv, ifbw, im3,
  startup, pulses, trim, ddet, cmp, logic and flow (the corner named beside each figure);
- whole at tt: two runs of bench/whole.py with the header and cell netlist that
  `signoff sim signoff/cattail.toml whole --corner tt` writes (plant 5.9 LSB, then 2.8 LSB; their
  last records ended a few ps past the transients, since fixed; the figures were read from their
  raw files with those records taken 20 ps earlier);
- the core's output resistance per slot: the core's DC bench runs of its first cut
  (docs/design-notes.md, core).
CI: `.ci/run` on a fresh clone with an empty HOME: SIGNOFF OPEN, 3,090 s (docs/design-notes.md,
whole-circuit bench).
