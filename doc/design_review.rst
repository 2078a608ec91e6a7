Design review
=============

The architecture was reviewed three times, before and after the first cut and after the core
was drawn. This table keeps each finding with the case that fails, how much it matters, the fix
or the reason there is none, and the test or run that covers it. Severity is *high* where the
finding would fail a binding row, *medium* where it would eat a budget, and *low* where it costs
margin only. Each figure names its run under "Runs" below. From run H on, the core is the drawn
and extracted one and the other blocks are schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R1
     - Q lagged I, so the wanted tone landed at -f_IF in z = I + jQ and every HRR and
       function row failed by the bench's own rule.
     - high
     - Q leads I by two slots in the core's branch signs.
     - Every HRR figure and whole's sideband need the wanted tone at +f_IF
       (``bench/measure.py`` raises otherwise), and ``tests/test_measure.py`` refuses a
       record with I and Q swapped. Met: hrr reads the wanted tone at +f_IF at every corner (run A).
   * - R2
     - Off switches conduct at the IM3 level when a branch node swings below ground.
     - medium
     - Per-type R1 keeps each node within 0.4 of the RF per side, RF at a 0.5 V common mode.
       The +0.1 V node budget is not met (see status), and no further fix was made because
       IM3 holds with a wide margin.
     - Bench im3 prints node_min_v beside im3_dbc. Open, listed in ``signoff/pending``
       (branch_node): lowest live node +0.035 to +0.055 V at the four corners against +0.1 V, IM3 -70.7 dBc at worst (run A).
   * - R3
     - The output conductance changed from slot to slot, so the IF pole set an HRR3 floor.
     - high
     - R1a, R1b and Rw_a sized for one output conductance in every slot.
     - ``make sweep-cload`` runs hrr at the nominal and twice the IF load: HRR3 42.57 and 42.60 dB at tt, 37.90 and 38.08 dB at ss_hot, at 0.15 pF and twice that (run C). Met, within 2 dB.
   * - R4
     - The strobe ripple travelled with the signal through the exchange and biased every
       step, so p_7 ended 30 ps narrow and lines railed.
     - high
     - Replaced by the windowed detector (R11).
     - Bench ddet and whole, see R11.
   * - R5
     - The trim range and LSB did not add up over corners.
     - high
     - Four bits, LSB at least 3.6 ps at ff_hot, about 5 ps at tt, at most 10 ps at ss_cold.
     - Bench trim prints LSB, range, monotonicity and the ranges of the pulse start and end
       at every corner. With the varactor trim on the schematic core: LSB 4.74, 5.73, 6.15 and
       4.40 ps at tt, ss_cold, ss_hot and ff_hot, monotonic, start-to-end ratio 0.974 to 1.034
       (``signoff sim signoff/cattail.toml trim --corner C`` before the core was drawn). On the
       extracted core it runs in run G. The MIM trim before it spread 2.9 times over the
       corners (3.01 ps at ff_hot, run E); doc/design-notes.md, clock chain.
   * - R6
     - The comparator offset budget held only at nominal.
     - medium
     - Offset budget stated in mV at the worst corner, input pair at least 30 um^2.
     - Bench ddet prints the static error before the exchange: static error before the exchange -0.61 and +0.48 LSB at tt, -1.10 and +0.68 LSB at ff_hot, at nominal only (run B).. No mismatch run of
       the detector yet (the trim search, bench mismatch, is not built).
   * - R7
     - Equal widths do not put edges 45 degrees apart, so "1 ps rms residual" was out of
       reach.
     - medium
     - Untrimmable parts budgeted (1.5 ps sigma each), HRR3 split redone with 3 ps rms.
     - Row hrr3_mismatch (bench mismatch). Run G: HRR3 after the search at least 31.3 dB in
       samples 1 to 12, but within about 1.5 dB of the reset-code value while the widths fall
       to 1.6 to 10.1 ps rms, so a part of the error the widths cannot see remains. On the
       re-sized core every one of the 20 samples reaches 32.9 to 46.6 dB after the search (run
       K). Met; the widths stay above 3 ps rms in 18 samples (``signoff/pending``,
       calibration_residual).
   * - R8
     - A stopped clock, a runt edge or a metastable retimer restarted counter B at the wrong
       phase.
     - high
     - Keepers, a two-stage retimer, an order monitor, and counter B as two follower latches
       of A.
     - Bench startup: six release phases, a 20 ns stopped clock and a runt edge: ready in 12.6 to 13.0 ns at the four corners (run A). Met. The order monitor's re-reset path is not exercised by any case.
   * - R9
     - CMP changed inside the logic's sampling window, so capture flops went metastable.
     - high
     - One strobe per request, CMP read through a synchronising flop at least one clock
       period after the window's end, bridges with in_low = in_high.
     - Bench ddet prints the STB-to-CMP delay, bench logic the unknown outputs after reset,
       and whole reads every trim bit at a rail: 2.04 ns from the window's end to a settled CMP at ss_cold (run B); no unknown output after reset (run A); every trim bit at a rail in whole (run A). Met in simulation; the routed logic's late outputs at the slow corner are open (``signoff/pending``, logic_output_timing).
   * - R10
     - The CI budget was above the specification's aim.
     - medium
     - Cheaper whole circuit, one record a small-signal bench.
     - ``.ci/run`` wall time: 2,372 s (run A) against the 60 min budget and the 30 min aim. Open against the aim.
   * - R11
     - A strobed RC detector cannot both settle and reject the ripple in time.
     - high
     - The windowed detector: DC-exact averagers, a difference integrated over exactly
       N LO periods from a fixed phase of the selected line, exchanged windows half a period
       later.
     - Bench ddet at tt, ss_cold and ff_hot, and whole at every corner: the residuals meet
       their budgets at tt and ss_cold but not at ff_hot (run B). whole at tt: CAL_OK 1, widths
       2.22 ps rms, HRR3 46.2 dB; ss_cold and ss_hot: CAL_OK 1 with 3.63 and 3.45 ps rms (the
       trim's rounding); ff_hot: CAL_OK 0, 4.94 ps rms (run A). Open at ss_cold, ss_hot and
       ff_hot.
   * - V1
     - The fundamental ripple folded into the step-1 offset had no range budget.
     - medium
     - Moot with the window (V2): no ripple reaches the decision except the residual that
       the exchange timing folds into the offset.
     - Bench ddet prints the static error before the exchange: -0.61 / +0.48 LSB at tt, -1.10 / +0.68 LSB at ff_hot, within 2 LSB at nominal (run B).
   * - V2
     - No RC filter settles and rejects the even harmonics in time.
     - high
     - The windowed detector (R11).
     - Bench ddet, see R11.
   * - V3
     - Separate block decks of one mismatch sample are different silicon.
     - high
     - One ngspice run of one netlist a sample for the trim search.
     - Bench mismatch drives one libngspice run of one netlist a sample, with the drive
       sources in bench logic's instance order. Built; in run G its 20 samples ran (HRR3 after
       the search 31.3 to 37.9 dB in samples 1 to 12). Whether a mismatch sample is the same
       silicon in whole and in bench mismatch is not checked device by device. In samples 1 to
       20 the two searches' codes agree within 1 LSB a line in 15 of the 19 samples that both
       finished, by 2 LSB in samples 8, 19 and 20 and by 3 in sample 2 (run O). Bench mismatch
       with whole's planted skew failed in sample 11 (threshold not bracketed). whole's own
       calibration ends with CAL_OK 0 in 9 samples and its HRR3 is 32.9 to 51.0 dB.
   * - V4
     - The budgets of decisions, simulated time, devices and run time did not add up.
     - medium
     - Eight LO cycles a decision, whole at most 1.2 us simulated and 30 min on one thread,
       1,150 MOSFETs.
     - ``bench/mosfets.py`` and whole's run time: 903 MOSFETs, 1,313 ns simulated (run A),
       26.9 min on one thread at tt on an idle machine (run F). Open on the simulated time.
   * - V5
     - CMP could be read before the comparator decided at ss_cold.
     - high
     - CMP read NWIN + 3 clock edges after the request, at least two periods after the
       worst window end.
     - Bench ddet at ss_cold prints the STB-to-CMP delay against the time left: 2.04 ns at ss_cold against about 4.8 ns (run B). Met in simulation.
   * - V6
     - The passive integrator's residual does not fall with the window length.
     - medium
     - Rejection set by the integrator's time constant, signal by N.
     - Bench ddet's static error per SEL and CHOP state: residual mean -0.06 LSB at tt, +0.04 LSB at ss_cold, -0.21 LSB at ff_hot (run B).
   * - V7
     - A change of SEL settles slower than a code step.
     - medium
     - The first decision after a change of SEL waits longer.
     - tests/tb_cal_sar.sv counts the cycles, bench ddet prints both settling times: the first decision after a change of SEL waits four cycles, a code step three (tests/tb_cal_sar.sv); code-step error -0.01 to -0.03 LSB (run B).
   * - V8
     - A DC gain mismatch between the averagers is not corrected by the exchange.
     - medium
     - Equal source resistance and equal loading of both averagers.
     - Bench ddet's static error per line: spread 0.01 to 0.06 LSB at tt and ss_cold, 0.16 LSB at ff_hot (run B).

   * - C1
     - With the calibration doing nothing, whole would still pass every row.
     - high
     - whole plants an nfet varactor on each of line 3's trim nodes (2.6 to 3.4 LSB over the
       corners) and prints the calibrated figures only for CAL_OK 1 and widths within 3 ps rms.
     - whole printed them at tt and withheld them at ss_cold, ss_hot and ff_hot (run A). A
       dead-comparator fault is not built yet (``signoff/pending``, faults).
   * - C2
     - The logic could read the previous comparator decision.
     - high
     - As V5: CMP read NWIN + 3 edges after the request through a synchronising flop.
     - tests/tb_cal_sar.sv makes CMP unknown from the window's end until it resolves; 2.04 ns at
       ss_cold (run B).
   * - D1
     - The core's level ratio b/a was 3.1 % low, so the core alone capped HRR3 near 37 dB and
       no timing calibration could lift it.
     - high
     - Both a-type resistors re-sized on the combined model library that every bench loads.
     - Bench corelevels prints each slot's levels, b/a, the short-circuit current ratio, the
       output conductance spread and one R1a strip's value; rows core_ratio, core_current and
       core_gout. Old core: -3.13 %, -3.54 %, 0.43 % (run H0). Re-sized, extracted: within
       0.102 %, 0.108 % and 0.046 % at every corner (run H). Met.
   * - D2
     - The b-node balance MIM rested on a scratch bench outside the project and made HRR3 worse.
     - high
     - MIM deleted. The drawn wiring still loads the node types out of ratio, so each b node
       carries a 1.47 um square junction diode and the a switches are 5.4 um wide, both chosen
       with the committed corehrr deck on the extracted netlist at every corner.
     - Bench corehrr, rows core_hrr3, core_hrr5 and the same at twice the IF load: extracted,
       with neither HRR3 46.3 to 48.4 dB, with both HRR3 59.6 to 63.9 dB and HRR5 58.3 to
       64.4 dB, within 1.7 dB at twice the IF load (run H). Met.
   * - D3
     - The records blamed the clock chain for the reset-code HRR3.
     - medium
     - Design notes and the core layout page corrected: the core's ratio error set that floor.
     - The core of that version alone read 36.70 dB with ideal pulses (run H0); bench hrr at the
       reset codes on the re-sized core with the balanced clock trunk: HRR3 47.5 to 49.5 dB, HRR5
       43.0 to 49.9 dB over the four corners (run J). Met.
   * - D4
     - The detector's residual left a parity pattern at ss_hot and a narrow p7 at ff_hot.
     - high
     - Wide EN and SEL switches, so that their on-resistance no longer rectifies the averager's
       ripple, and the window opened on the fall of P_REF, where the even ripple harmonics
       leave little. With equal pulses the detector reads odd and even lines within 0.03 LSB,
       so the ss_hot pattern came from the clock chain's A and B lines (D3, bench pulses).
     - Bench ddet: common residual within 0.06 LSB and spread within 0.04 LSB at every corner
       (run B2). whole at ss_hot still ends with the odd pulses about 5 ps wider than the even
       ones (3.57 ps rms) and ff_hot at 3.09 ps rms (runs J and K). At ss_hot the searched
       pulses share an error of about half an LSB in the sense in which the step-1 offset
       enters each step, which fits that offset's half-LSB resolution (design notes, read from
       run J's record). The trim search leaves 18 of 20 mismatch samples above 3 ps rms (run K;
       sample 9, whose comparator had not decided 2 ns after one window, now leaves that read
       out of the threshold's bracket). The noise ratio and the static error at 3 sigma stay
       open in ``signoff/pending`` (detector_budgets).
   * - D5
     - Power at tt rose above its 4.5 mW budget.
     - medium
     - Not fixed. The clock chain draws 4.31 mW of it (bench pulses), swdrv and the line about
       1.9 mW. A smaller receiver, pgate and re-balanced swdrv reached 4.08 mW in bench pulses
       but thinned the ff_hot gaps and was not run through bench mismatch, so it was not taken.
     - whole at tt after DONE: 5.20 mW against 4.5 (limit 6 met) (run J). Open, listed in
       ``signoff/pending`` (power_budget).
   * - D6
     - The CI verdict depended on the machine's load.
     - high
     - The longest benches start first, their steps are capped at 20 ps, and their time-outs
       hold on a loaded machine.
     - whole's time-out is 90 min and it finished at all four corners, and every row's outcome
       in runs J and K is a figure, not a time-out. ``.ci/run`` took 3,749 s (run J) and 4,352 s
       (run K, whole at ff_hot 64 min) against the 60 min budget. Open against the budget
       (``signoff/pending``, ci_time).
   * - D7
     - Lengthening R1a alone broke the equal output conductance.
     - high
     - Both a-type resistors sized together with the a switch (R1a 58.22 um, Rw_a 15.28 um).
     - Bench corelevels' conductance spread 0.002 to 0.046 %, bench corehrr at the nominal and
       twice the IF load within 2.6 dB of each other (run H). Met.
   * - D8
     - Two resistor width classes parted over the device corners.
     - high
     - Every resistor a 0.69 um strip, type b as two in parallel.
     - Bench corelevels: ratio error 0.002 to 0.102 % over the four corners (run H). Met.
   * - D9
     - The sizing and the balance MIM came from the kit's per-device model files.
     - high
     - One library, the combined one. Bench corelevels prints one R1a strip's value (27.95 kohm
       at tt), the MIM is deleted and the design notes' figures from the other files withdrawn.
     - Run H. Met.
   * - D10
     - HRR5 sits below HRR3 with no named cause.
     - medium
     - Cause named, not fixed. The 0.18 fF capacitors between neighbouring branch nodes spread
       the b/a node ratio over the four outputs by 0.80 to 1.31 % at 5 f_LO (0.33 to 0.62 % at
       3 f_LO). Moved to ground, they leave no spread and HRR5 above HRR3 at every corner. The
       resistors' end capacitances and the type delay are not the cause. HRR5 meets its 55 dB
       row at every corner, so the layout keeps its neighbour pattern.
     - Bench d10 (``signoff/d10.toml``, outside CI) runs corehrr's and corebranch's decks on
       variants of the extracted core. HRR5 with the kit's resistors is 59.17, 64.42, 62.10 and
       58.28 dB at tt, ss_cold, ss_hot and ff_hot. It is 62.17, 59.95, 57.28 and 72.30 dB with
       the coupling moved to ground, above HRR3 (56.47, 52.34, 50.59 and 62.03 dB) at every
       corner (run N). ``signoff sim`` refuses bench corebranch alone, since its deck has no
       supply, so bench d10 runs that deck.
   * - D11
     - The budget row contradicted itself.
     - low
     - One row: ratio and current ratio within 0.2 %, conductance within 0.1 %, HRR at least 55 dB
       at the nominal and twice the IF load.
     - Rows core_ratio, core_current, core_gout, core_hrr3, core_hrr5, core_hrr3_2x and
       core_hrr5_2x in ``signoff/core.toml`` (run H). The type delay has no row: bench
       corebranch's node phases do not track corehrr's HRR3.
   * - D12
     - HRR3 and HRR5 before trim depend on CKP's duty, which the README did not state.
     - medium
     - The README states the clock's duty and the duty at which the benches drive CKP.
     - No bench varies the duty.

Runs
----

- Run H0: ``signoff sim`` of benches corelevels and corehrr at tt on the schematic core of
  commit 191a692, with a scratch configuration pointing at that file.
- Run H: ``signoff run signoff/core.toml`` on commit 1af039a (the drawn core of this version;
  run J repeats it).
- Run B2: ``signoff sim signoff/cattail.toml ddet --corner C`` and ``... cmp --corner C`` at the
  four corners on the detector of commit a88dc9b.
- Run J: ``.ci/run`` on a fresh clone at commit 60fa250 with an empty HOME, 3,749 s. It ended
  SIGNOFF FAIL for ``signoff/cattail.toml`` only because its pending rows still described the
  earlier rehearsal and the reversed-trim-bus fault was no longer caught by hrr5_raw; the next
  commit mends both, with no change to the circuits or benches.
- Run K: ``.ci/run`` on a fresh clone at commit e0d1205 with an empty HOME, 4,352 s: SIGNOFF
  OPEN for ``signoff/cattail.toml`` (open: function and hrr3_cal at ss_hot and ff_hot,
  model_cl, logic_bench) and SIGNOFF PASS for ``signoff/core.toml``. Its circuits are those of
  run J; bench mismatch counts an undecided comparator, and the trim rows are new. The same
  run at commit 3287fe0 gave the same verdicts and whole figures in 4,623 s.
- Run L: ``make sweep-mismatch SWEEP_SAMPLES=6 SWEEP_JOBS=8``, simulated on commit 9e14911 and
  recorded in ``doc/sweeps/mismatch.txt`` by the script of commit 39a7636.
- Run M: ``signoff sim signoff/core.toml corehrr --corner tt,ff_hot --schematic`` on commit
  39a7636 (the core of run H, without its extracted capacitances).
- Run O: ``make sweep-mismatch SWEEP_SAMPLES=20 SWEEP_JOBS=8`` on a clean clone at commit
  4edc40f (circuits of run K), recorded in ``doc/sweeps/mismatch.txt``. Samples 1 to 6 repeat
  run L's figures exactly.
- Run N: ``make sweep-d10`` on commit dc9d98b (``signoff sim signoff/d10.toml d10 --corner C``
  at the four corners on the drawn core of run H), recorded in ``doc/sweeps/d10.txt``.
- Run A: ``.ci/run`` on a fresh clone at commit 7d49981 with an empty HOME, which runs
  ``signoff run`` on ``signoff/cattail.toml`` and ``signoff/core.toml`` (SIGNOFF OPEN for both,
  2,372 s; an earlier rehearsal of the same circuit at commit 54e67fe gave the same figures in
  1,940 s).
- Run B: ``signoff sim signoff/cattail.toml ddet --corner C`` and ``... cmp --corner C`` at tt,
  ss_cold and ff_hot on the detector of this version.
- Run C: ``make sweep-cload``, recorded in ``doc/sweeps/cload.txt``, on the clock chain before the
  trim moved to two nodes (not run again since).
- Run D: the first cut's whole runs and the 450 ns decision trace (``doc/design-notes.md``,
  whole-circuit bench).
- Run E: ``signoff sim signoff/cattail.toml trim --corner C`` at the four corners on this
  version.
- Run F: ``signoff sim signoff/cattail.toml whole --corner tt`` alone on the machine.
- Run G: ``.ci/run`` on a fresh clone at commit 578a4db with an empty HOME (the drawn core,
  the varactor trim, the comparator without memory, bench mismatch). whole timed out at tt,
  ss_cold and ff_hot; its figures at ss_hot and bench mismatch's are in ``signoff/pending`` and
  ``doc/design-notes.md``. Figures of runs A to F describe the earlier version.
