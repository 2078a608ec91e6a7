# Review table

One row per finding of the design review of the architecture (R1-R10), and per case of the second
review of the plan (C1, C2), with the test or run that shows it handled, or "not yet" and why.
Figures name the bench, corner and view (schematic unless said otherwise) that made them; the
run that made each figure is listed under "Runs" at the end.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | Q lagged I: the wanted tone landed at -f_IF in z = I + jQ | core: Q's levels are I's two slots later in slot order (Q leads); tests/test_measure.py refuses a record with I and Q swapped (`hrr_db` raises); every HRR figure and whole's sideband_db need the wanted tone at +f_IF | TBD |
| R2 | Off switches conduct at the IM3 level | im3 prints node_min_v, the lowest live branch-node voltage at 0.1 Vpp/tone IF | TBD |
| R3 | Output conductance changed from slot to slot | core DC bench: output resistance per slot; hrr at 0.15 pF and at twice that load | TBD |
| R4 | Strobe ripple does not cancel under CHOP | ddet bench prints the ripple at the strobe in LSB; whole prints cal_ok (the p7 check) | TBD |
| R5 | Trim range and LSB | trim bench prints LSB and range | TBD |
| R6 | Comparator offset budget at the worst corner | cmp bench offset, mismatch run at ss_cold | TBD |
| R7 | Equal widths do not put edges 45 degrees apart | hrr3_mismatch (20 samples at 1.62 V) | TBD |
| R8 | A/B alignment lost after a clock glitch | startup bench: four release phases, a stopped clock, a runt edge | TBD |
| R9 | CMP changed inside the logic's sampling window | one strobe per request; CMP sampled at the second ph0 edge; bridges in_low = in_high; whole prints no unknown codes | TBD |
| R10 | CI budget | measured CI wall time and whole's one-thread run time | TBD |
