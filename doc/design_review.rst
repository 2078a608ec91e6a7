Design review
=============

The architecture was reviewed twice before and after the first cut. This table keeps each
finding with the case that fails, how much it matters, the fix or the reason there is none,
and the test or run that covers it. Severity is *high* where the finding would fail a binding
row, *medium* where it would eat a budget, and *low* where it costs margin only. Figures are
on the schematic and name their run under "Runs" below.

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
       to 1.6 to 10.1 ps rms, so a part of the error the widths cannot see remains. Open.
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
       silicon in whole and in bench mismatch is not checked device by device.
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

Runs
----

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
