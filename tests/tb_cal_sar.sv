// tb_cal_sar: self-checking Icarus bench of rtl/cal_sar.sv around a behavioural plant.
//
// Plant: eight line delays d_m = skew_m + (code_m - 8) * LSB, LSB = 5 ps; pulse k starts on
// line k and ends on line k+5, so its width is p_k = T/8 + d_(k+5) - d_k (T/8 = 416.7 ps).
// Detector and comparator: x - y = +-(p_SEL - mean(p)) (the sign is CHOP, which exchanges the
// channels) plus a static offset; CMP = (x - y > 0). CMP goes unknown just after each STRB
// request and resolves between the first and the second clk edge after it, so a design that
// samples CMP at edge 1 reads x. Line skews are drawn with a fixed seed, within +-30 ps of line 0
// (a delay common to all lines changes no width).
//
// Checks (each failure printed as "FAIL: ..."; then "failures = n", "reset_unknowns = n" (output
// samples with an unknown bit after reset) and a last line "PASS" or "FAILED n"):
//   - no output unknown from one clk cycle after reset asserts, in every case
//   - reset values: trims 8, SEL 0, CHOP 0, STRB 0, EN 1, DONE 0, CAL_OK 0
//   - STRB high for exactly one cycle; >= SETTLE cycles between any change of TRIM/SEL/CHOP
//     and the next request; nothing changes between a request and CMP's sampling edge
//   - DONE within 600 cycles of reset release; 34 decisions; EN = 0, STRB = 0 at DONE
//   - case A (fixed skews, offset +1.3 LSB): all widths within 1.5 LSB of the mean, CAL_OK = 1
//   - case B (same plant, CMP stuck at 0): CAL_OK = 0, DONE within 600 cycles
//   - case C (reset asserted mid-search, then released): reset values at once, completes
//   - case K (a fixed plant, meant for the logic-alone ngspice deck bench/cosim.sp, which is
//     not built yet): CAL_OK = 1, widths within 1.5 LSB; its codes are printed
//   - after DONE, the gated clock stops and no output moves for 100 cycles
//   - sweep: NSWEEP plants (skews +-15 ps of line 0, offsets +-2 LSB, fixed seed); statistics
//     printed, and any case with CAL_OK = 1 but a width off by more than 3 LSB counted a failure
//     (the p7 test must catch it)

`timescale 1ns/1ps

module tb_cal_sar #(
    parameter bit ALT_CHOP = 1'b1        // passed to the design (0: steps 2-7 all direct)
);

    localparam real TCLK    = 10.0 / 3.0;     // ns, ph0 of the 300 MHz LO
    localparam real LSB     = 5.0;            // ps
    localparam real TSLOT   = 416.7;          // ps
    localparam int  SETTLE  = 12;
    localparam int  MAXCYC  = 600;
    localparam int  NSWEEP  = 200;

    logic        clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;
    logic [2:0]  sel;
    logic        chop, strb, en, done, cal_ok;
    logic [31:0] trim;

    cal_sar #(.ALT_CHOP(ALT_CHOP)) dut (.clk, .rst_n, .cmp, .sel, .chop, .strb, .en, .trim, .done, .cal_ok);

    always #(TCLK / 2.0) clk = ~clk;

    // ---------------- plant ----------------
    real    skew [0:7];        // ps
    real    skew_a [0:7];      // case A's plant, kept for case C
    real    off_lsb;           // comparator + detector offset, LSB, referred to x - y
    bit     stuck0;            // CMP stuck at 0
    int     seed;

    function automatic real dly(input int m);
        dly = skew[m] + (real'(trim[4*m +: 4]) - 8.0) * LSB;
    endfunction

    function automatic real width(input int k);
        width = TSLOT + dly((k + 5) % 8) - dly(k);
    endfunction

    function automatic real mean_width();
        real s = 0.0;
        for (int k = 0; k < 8; k++) s += width(k);
        mean_width = s / 8.0;
    endfunction

    // ---------------- checks ----------------
    int  failures = 0;
    bit  xcheck = 1'b0;        // armed one cycle after reset asserts
    int  decisions;
    real t_change = 0.0, t_req = 0.0;
    bit  in_req = 1'b0;

    int  unknowns = 0;         // output samples with an unknown bit after reset

    task automatic fail(input string msg);
        failures++;
        if (failures <= 30) $display("FAIL: %s (t = %0.3f ns)", msg, $realtime);
        if (failures == 30) $display("(further failures counted, not printed)");
    endtask

    always @(trim or sel or chop) begin
        t_change = $realtime;
        if (in_req) fail("TRIM/SEL/CHOP changed between a request and CMP's sampling edge");
    end

    // request: check settling and one-cycle width, then answer like the comparator
    always @(posedge strb) begin : answer
        real diff, xy, dly_ns;
        int  s;
        decisions++;
        if ($realtime - t_change < SETTLE * TCLK - 0.01)
            fail($sformatf("request %0.2f cycles after a code change (< %0d)",
                           ($realtime - t_change) / TCLK, SETTLE));
        t_req  = $realtime;
        in_req = 1'b1;
        diff   = width(sel) - mean_width();
        xy     = (chop ? -diff : diff) + off_lsb * LSB;
        s      = $urandom_range(0, 999);
        dly_ns = TCLK * (1.05 + 0.9 * s / 1000.0);      // between edge 1 and edge 2
        #0.2 cmp = 1'bx;
        #(dly_ns - 0.2) cmp = stuck0 ? 1'b0 : (xy > 0.0);
    end

    always @(negedge strb) begin
        if (in_req && ($realtime - t_req < TCLK - 0.01 || $realtime - t_req > TCLK + 0.01))
            fail($sformatf("STRB high for %0.3f ns, not one cycle", $realtime - t_req));
    end

    // the sampling edge (edge 2) ends the request window; changes at edge 3 are allowed
    always @(posedge clk) begin
        if (in_req && $realtime - t_req > 1.5 * TCLK) #0.001 in_req = 1'b0;
    end

    // no unknown output once armed, at every clk edge and every output change
    always @(negedge clk or posedge clk or sel or chop or strb or en or trim or done or cal_ok)
        // (^{...} === 1'bx: Icarus 13's $isunknown misreads a concatenation)
        if (xcheck && (^{sel, chop, strb, en, trim, done, cal_ok}) === 1'bx) begin
            unknowns++;
            fail($sformatf("unknown output: sel=%b chop=%b strb=%b en=%b trim=%h done=%b cal_ok=%b",
                           sel, chop, strb, en, trim, done, cal_ok));
        end

    int gclk_edges = 0;
    always @(posedge dut.gclk) gclk_edges++;

    // ---------------- procedures ----------------
    task automatic check_reset_values(input string where);
        if (trim !== 32'h8888_8888 || sel !== 3'd0 || chop !== 1'b0 || strb !== 1'b0 ||
            en !== 1'b1 || done !== 1'b0 || cal_ok !== 1'b0)
            fail($sformatf("%s: reset values wrong: trim=%h sel=%b chop=%b strb=%b en=%b done=%b cal_ok=%b",
                           where, trim, sel, chop, strb, en, done, cal_ok));
    endtask

    // assert reset (async, between edges), check it, release it off-edge
    task automatic do_reset(input string where);
        #(0.37 * TCLK) in_req = 1'b0;
        rst_n = 1'b0;
        #(TCLK) xcheck = 1'b1;
        check_reset_values(where);
        #(3.21 * TCLK) rst_n = 1'b1;
        decisions = 0;
    endtask

    // run one calibration from reset; returns cycles to DONE (or -1)
    task automatic run_cal(input string name, output int cycles);
        real t_rel;
        do_reset(name);
        t_rel  = $realtime;
        cycles = -1;
        fork
            begin wait (done === 1'b1); cycles = int'(($realtime - t_rel) / TCLK + 0.999); end
            begin #((MAXCYC + 50) * TCLK); end
        join_any
        disable fork;
        if (cycles < 0 || cycles > MAXCYC)
            fail($sformatf("%s: DONE after %0d cycles (> %0d)", name, cycles, MAXCYC));
        if (decisions != 34)
            fail($sformatf("%s: %0d decisions, not 34", name, decisions));
        #(0.1);
        if (en !== 1'b0 || strb !== 1'b0)
            fail($sformatf("%s: at DONE en=%b strb=%b", name, en, strb));
    endtask

    function automatic real worst_dev(input int lo, input int hi);
        real m = mean_width(), w = 0.0, d;
        for (int k = lo; k <= hi; k++) begin
            d = width(k) - m;
            if (d < 0) d = -d;
            if (d > w) w = d;
        end
        worst_dev = w / LSB;
    endfunction

    task automatic show_plant(input string name);
        $display("%s: skews ps (rel. line 0) %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f, offset %0.2f LSB",
                 name, skew[0], skew[1], skew[2], skew[3], skew[4], skew[5], skew[6], skew[7], off_lsb);
    endtask

    task automatic show_result(input string name, input int cycles);
        string s = "";
        for (int k = 0; k < 8; k++) s = {s, $sformatf(" %0.2f", (width(k) - mean_width()) / LSB)};
        $display("%s: done %0d cycles (%0.3f us), %0d decisions, cal_ok %b, trim %h, width - mean (LSB):%s",
                 name, cycles, cycles * TCLK / 1000.0, decisions, cal_ok, trim, s);
    endtask

    // skews within +-span ps of line 0, from the bench seed
    task automatic draw_plant(input real span, input real off_span);
        skew[0] = 0.0;
        for (int m = 1; m < 8; m++) skew[m] = span * ($dist_uniform(seed, -10000, 10000) / 10000.0);
        off_lsb = off_span * ($dist_uniform(seed, -10000, 10000) / 10000.0);
    endtask

    // a plant inside the trim range: every line's balance code, shifted by the offset either
    // way, lies in [1, 14) so no search can rail
    function automatic bit inside_range();
        real th, o = (off_lsb < 0.0) ? -off_lsb : off_lsb;
        inside_range = 1'b1;
        for (int m = 1; m < 8; m++) begin
            th = 8.0 - skew[m] / LSB;
            if (th - o < 1.0 || th + o >= 14.0) inside_range = 1'b0;
        end
    endfunction

    initial begin : main
        int  cycles, edges0, nok, nrail, nbad, nlate, nsweep_ok;
        real w6, w7, wmax6, wmax7;
        logic [31:0] trim_done;
        logic [2:0]  sel_done;

        seed = 20251222;
        void'($urandom(seed));

        // outputs before any reset are unknown; the first reset must clear them
        #(2.0 * TCLK);

        // ---- case A: skews up to +-30 ps of line 0, the first such draw inside the range ----
        do begin
            draw_plant(30.0, 0.0);
            off_lsb = 1.3;
        end while (!inside_range());
        stuck0  = 1'b0;
        show_plant("A");
        run_cal("A", cycles);
        show_result("A", cycles);
        if (cal_ok !== 1'b1) fail("A: CAL_OK = 0 on a plant inside the trim range");
        for (int m = 0; m < 8; m++) skew_a[m] = skew[m];
        if (worst_dev(0, 7) > 1.5)
            fail($sformatf("A: a width is %0.2f LSB off the mean (> 1.5)", worst_dev(0, 7)));
        // clock gated, everything holds
        trim_done = trim; sel_done = sel;
        #(2.0 * TCLK);
        edges0 = gclk_edges;
        #(100.0 * TCLK);
        if (gclk_edges != edges0) fail($sformatf("A: %0d gated-clock edges after DONE", gclk_edges - edges0));
        if (trim !== trim_done || sel !== sel_done || done !== 1'b1 || en !== 1'b0)
            fail("A: outputs moved after DONE");

        // ---- case B: same plant, CMP stuck at 0 ----
        stuck0 = 1'b1;
        run_cal("B", cycles);
        show_result("B", cycles);
        if (cal_ok !== 1'b0) fail("B: CAL_OK = 1 with CMP stuck at 0");
        stuck0 = 1'b0;

        // ---- case R: line 5 needs code -2, outside the range: the search rails ----
        for (int m = 0; m < 8; m++) skew[m] = 0.0;
        skew[5] = 50.0;
        off_lsb = 1.3;
        show_plant("R");
        run_cal("R", cycles);
        show_result("R", cycles);
        if (dut.railed !== 1'b1) fail("R: a search needing code -2 did not rail");
        if (cal_ok !== 1'b0) fail("R: CAL_OK = 1 after a railed search");

        // ---- case C: reset in the middle of a search, on the plant of case A ----
        for (int m = 0; m < 8; m++) skew[m] = skew_a[m];
        off_lsb = 1.3;
        do_reset("C0");
        #(200.0 * TCLK);
        #(0.4 * TCLK) in_req = 1'b0;
        rst_n = 1'b0;
        #(0.01);
        check_reset_values("C (asserted mid-search)");
        #(2.3 * TCLK) rst_n = 1'b1;
        run_cal("C", cycles);
        show_result("C", cycles);
        if (cal_ok !== 1'b1) fail("C: CAL_OK = 0 after a reset mid-search");
        if (worst_dev(0, 7) > 1.5) fail("C: widths not within 1.5 LSB after a reset mid-search");

        // ---- case K: a fixed plant, meant for bench/cosim.sp (not built yet) to compare its
        //      codes with (cal_ok 1 expected) ----
        skew[0] = 0.0;  skew[1] = 7.0;   skew[2] = -9.0; skew[3] = 12.0;
        skew[4] = -4.0; skew[5] = 10.0;  skew[6] = -13.0; skew[7] = 5.0;
        off_lsb = 1.3;
        show_plant("K");
        run_cal("K", cycles);
        show_result("K", cycles);
        $display("K: codes %0d %0d %0d %0d %0d %0d %0d %0d", trim[3:0], trim[7:4], trim[11:8],
                 trim[15:12], trim[19:16], trim[23:20], trim[27:24], trim[31:28]);
        if (cal_ok !== 1'b1) fail("K: CAL_OK = 0 on plant K");
        if (worst_dev(0, 7) > 1.5) fail("K: widths not within 1.5 LSB on plant K");

        // ---- sweep ----
        nok = 0; nrail = 0; nbad = 0; nlate = 0; nsweep_ok = 0; wmax6 = 0.0; wmax7 = 0.0;
        for (int i = 0; i < NSWEEP; i++) begin
            draw_plant(15.0, 2.0);
            run_cal($sformatf("S%0d", i), cycles);
            w6 = worst_dev(0, 6);
            w7 = worst_dev(7, 7);
            if (cal_ok === 1'b1) nok++;
            if (cal_ok === 1'b1 && w6 <= 1.5 && w7 <= 1.5) nsweep_ok++;
            if (cal_ok === 1'b1 && (w6 > 3.0 || w7 > 3.0)) begin
                nbad++;
                fail($sformatf("S%0d: CAL_OK = 1 with widths %0.2f / %0.2f LSB off", i, w6, w7));
            end
            if (w6 > wmax6) wmax6 = w6;
            if (w7 > wmax7) wmax7 = w7;
            if (dut.railed) nrail++;
            if (cal_ok === 1'b1 && w7 > 1.5) nlate++;
            if (cal_ok !== 1'b1 || w6 > 1.5 || w7 > 1.5) begin
                show_plant($sformatf("S%0d", i));
                show_result($sformatf("S%0d", i), cycles);
            end
        end
        $display("sweep: %0d plants (skew +-15 ps of line 0, offset +-2 LSB): cal_ok %0d, railed %0d, all widths within 1.5 LSB with cal_ok %0d, cal_ok with p7 off > 1.5 LSB %0d, worst p0-p6 %0.2f LSB, worst p7 %0.2f LSB",
                 NSWEEP, nok, nrail, nsweep_ok, nlate, wmax6, wmax7);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        if (failures == 0) $display("PASS");
        else               $display("FAILED %0d", failures);
        $finish;
    end

endmodule
