# Review table

One row per finding of the design review of the architecture (R1-R10), and per case of the second
review of the plan (C1, C2), with the test or run that shows it handled, or "not yet" and why.
Figures name the bench, corner and view (schematic unless said otherwise) that made them; the
run that made each figure is listed under "Runs" at the end.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | Q lagged I: the wanted tone landed at -f_IF in z = I + jQ | core: Q's levels are I's two slots later in slot order (Q leads); tests/test_measure.py refuses a record with I and Q swapped (`hrr_db` raises); every HRR figure and whole's sideband_db need the wanted tone at +f_IF | not yet: whole has not completed a run; the swap test passes (make test) |
| R2 | Off switches conduct at the IM3 level | im3 prints node_min_v, the lowest live branch-node voltage at 0.1 Vpp/tone IF | open: 0.074 V with ideal pulses at tt (budget 0.1 V; design-notes.md); not rerun on the clock chain |
| R3 | Output conductance changed from slot to slot | core DC bench: output resistance per slot; hrr at 0.15 pF and at twice that load | not yet: output resistance 2108/2109 ohm in every slot (core DC bench, ideal pulses, tt); hrr at both loads not rerun on the clock chain |
| R4 | Strobe ripple does not cancel under CHOP | ddet bench prints the ripple at the strobe in LSB; whole prints cal_ok (the p7 check) | not yet: bench ddet exists; its figures at every corner not recorded yet |
| R5 | Trim range and LSB | trim bench prints LSB and range | not yet: bench/trim.sp not written |
| R6 | Comparator offset budget at the worst corner | cmp bench offset, mismatch run at ss_cold | not yet: bench cmp at tt prints offset -0.0006 mV, resolve 1175 ps (schematic, no mismatch) |
| R7 | Equal widths do not put edges 45 degrees apart | hrr3_mismatch (20 samples at 1.62 V) | not yet: whole has not run |
| R8 | A/B alignment lost after a clock glitch | startup bench: four release phases, a stopped clock, a runt edge | not yet: bench/startup.sp not written; bench pulses shows the chain starting in order at tt, ss_cold and ff_hot after the counter-B release fix |
| R9 | CMP changed inside the logic's sampling window | one strobe per request; CMP sampled at the second ph0 edge; bridges in_low = in_high; whole prints no unknown codes | partly: rtl/cal_sar.sv samples CMP at the second ph0 edge after STRB and uses it at the third; bench/logic.spice uses in_low = in_high; whole has not run |
| R10 | CI budget | measured CI wall time and whole's one-thread run time | not yet: .ci/run has not run whole; no time measured |
| C1 | With the calibration doing nothing, whole still passes every row | whole plants about 18 fF on line 3's trim node (about 4 LSB) and prints hrr3_cal_db and sideband_db only when DONE and CAL_OK are high and the eight pulse widths with the searched codes have rms <= 3 ps; hrr3_pass is 0 otherwise | built, not run yet: whole has not completed a run; a [[fault]] with a dead comparator is on the pending list |
| C2 | The logic can read the previous comparator decision | rtl/cal_sar.sv samples CMP at the second ph0 edge after the request and uses it at the third; design/ddet.spice strobes on the first whole pulse of P_(SEL+2) after STRB; tests/tb_cal_sar.sv makes CMP unknown from the strobe until a resolve delay | open: no run yet shows CMP settled before that edge for every SEL at ss_cold (pending: review_case_2) |

These cases of the second review are kept here (docs/review.md), not in a separate file, so the
review table stays one file in docs/.
