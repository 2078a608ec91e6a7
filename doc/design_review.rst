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
       record with I and Q swapped. Met: hrr reads the wanted tone at +f_IF at tt (run 1).
   * - R2
     - Off switches conduct at the IM3 level when a branch node swings below ground.
     - medium
     - Per-type R1 keeps each node within 0.4 of the RF per side, RF at a 0.5 V common mode.
       The +0.1 V node budget is not met (see status), and no further fix was made because
       IM3 holds with a wide margin.
     - Bench im3 prints node_min_v beside im3_dbc. Open, listed in ``signoff/pending``
       (branch_node): RUN_R2.
   * - R3
     - The output conductance changed from slot to slot, so the IF pole set an HRR3 floor.
     - high
     - R1a, R1b and Rw_a sized for one output conductance in every slot.
     - ``make sweep-cload`` runs hrr at the nominal and twice the IF load: RUN_R3.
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
     - Bench trim prints LSB, range and monotonicity at every corner: RUN_R5.
   * - R6
     - The comparator offset budget held only at nominal.
     - medium
     - Offset budget stated in mV at the worst corner, input pair at least 30 um^2.
     - Bench ddet prints the static error before the exchange: RUN_R6. No mismatch run of
       the detector yet (the trim search, bench mismatch, is not built).
   * - R7
     - Equal widths do not put edges 45 degrees apart, so "1 ps rms residual" was out of
       reach.
     - medium
     - Untrimmable parts budgeted (1.5 ps sigma each), HRR3 split redone with 3 ps rms.
     - Row hrr3_mismatch (bench mismatch). Not yet: bench mismatch is not built.
   * - R8
     - A stopped clock, a runt edge or a metastable retimer restarted counter B at the wrong
       phase.
     - high
     - Keepers, a two-stage retimer, an order monitor, and counter B as two follower latches
       of A.
     - Bench startup: six release phases, a 20 ns stopped clock and a runt edge: RUN_R8.
   * - R9
     - CMP changed inside the logic's sampling window, so capture flops went metastable.
     - high
     - One strobe per request, CMP read through a synchronising flop at least one clock
       period after the window's end, bridges with in_low = in_high.
     - Bench ddet prints the STB-to-CMP delay, bench logic the unknown outputs after reset,
       and whole reads every trim bit at a rail: RUN_R9.
   * - R10
     - The CI budget was above the specification's aim.
     - medium
     - Cheaper whole circuit, one record a small-signal bench.
     - ``.ci/run`` wall time: RUN_R10.
   * - R11
     - A strobed RC detector cannot both settle and reject the ripple in time.
     - high
     - The windowed detector: DC-exact averagers, a difference integrated over exactly
       N LO periods from a fixed phase of the selected line, exchanged windows half a period
       later.
     - Bench ddet at tt, ss_cold and ff_hot, and whole at every corner: RUN_R11.
   * - V1
     - The fundamental ripple folded into the step-1 offset had no range budget.
     - medium
     - Moot with the window (V2): no ripple reaches the decision except the residual that
       the exchange timing folds into the offset.
     - Bench ddet prints the static error before the exchange: RUN_V1.
   * - V2
     - No RC filter settles and rejects the even harmonics in time.
     - high
     - The windowed detector (R11).
     - Bench ddet, see R11.
   * - V3
     - Separate block decks of one mismatch sample are different silicon.
     - high
     - One ngspice run of one netlist a sample for the trim search.
     - Bench mismatch. Not yet: not built.
   * - V4
     - The budgets of decisions, simulated time, devices and run time did not add up.
     - medium
     - Eight LO cycles a decision, whole at most 1.2 us simulated and 30 min on one thread,
       1,150 MOSFETs.
     - ``bench/mosfets.py`` and whole's run time: RUN_V4.
   * - V5
     - CMP could be read before the comparator decided at ss_cold.
     - high
     - CMP read NWIN + 3 clock edges after the request, at least two periods after the
       worst window end.
     - Bench ddet at ss_cold prints the STB-to-CMP delay against the time left: RUN_V5.
   * - V6
     - The passive integrator's residual does not fall with the window length.
     - medium
     - Rejection set by the integrator's time constant, signal by N.
     - Bench ddet's static error per SEL and CHOP state: RUN_V6.
   * - V7
     - A change of SEL settles slower than a code step.
     - medium
     - The first decision after a change of SEL waits longer.
     - tests/tb_cal_sar.sv counts the cycles, bench ddet prints both settling times: RUN_V7.
   * - V8
     - A DC gain mismatch between the averagers is not corrected by the exchange.
     - medium
     - Equal source resistance and equal loading of both averagers.
     - Bench ddet's static error per line: RUN_V8.

Runs
----

RUNS
