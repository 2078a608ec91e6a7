// Trim search bench

`timescale 1ns/1ps

module tb_cal_sar;

    // Protocol, as rtl/cal_sar.sv defaults
    localparam int  SETTLE      = 3;
    localparam int  SETTLE_SEL  = 4;
    localparam int  INIT_SETTLE = 7;
    localparam int  NWIN        = 2;

    // Plant
    localparam real TCLK     = 10.0 / 3.0;   // ns, ph0 of the 300 MHz LO
    localparam real LSB      = 5.0;          // ps
    localparam real TSLOT    = 1000.0 * TCLK / 8.0;   // ps
    localparam real T_OUT    = 0.5;          // ns, logic output to the detector
    localparam real MARGIN   = 0.1;          // ns, STRB ahead of the reference edge
    localparam real RESOLVE_MIN = 0.3;       // ns, window end to CMP
    localparam real RESOLVE_MAX = 4.8;

    // Budgets
    localparam int  DECISIONS  = 34;
    localparam real BUDGET_US  = 0.9;
    localparam int  NSWEEP     = 200;

    // Cycles to DONE, from the protocol: synchroniser and first load, the first decision,
    // seven more after a change of SEL, and 26 after a code change
    localparam int  CYCLES = 3 + (INIT_SETTLE + NWIN + 4) + 7 * (SETTLE_SEL + NWIN + 4)
                             + 26 * (SETTLE + NWIN + 4);

    logic        clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;
    logic [7:0]  sel, ref_line;
    logic        chop, strb, en, done, cal_ok;
    logic [31:0] trim;

    cal_sar dut (.clk, .rst_n, .cmp, .sel, .ref_line, .chop, .strb, .en, .trim, .done, .cal_ok);

    always #(TCLK / 2.0) clk = ~clk;

    // Plant state
    real skew [0:7];        // ps, line delay at mid-code
    real skew_a [0:7];      // case A, kept for case C
    real offset_lsb;        // detector and comparator offset at X - Y
    real ripple_lsb;        // odd-harmonic residual of a window opened on P_SEL
    bit  stuck0, stuck1;
    int  seed;

    function automatic int index_of(input logic [7:0] v);
        index_of = -1;
        for (int k = 0; k < 8; k++) if (v == (8'b1 << k)) index_of = k;
    endfunction

    function automatic logic [7:0] opposite(input logic [7:0] s);
        opposite = {s[3:0], s[7:4]};
    endfunction

    function automatic real delay_ps(input int m);
        delay_ps = skew[m] + (real'(trim[4*m +: 4]) - 8.0) * LSB;
    endfunction

    function automatic real width(input int k);
        width = TSLOT + delay_ps((k + 5) % 8) - delay_ps(k);
    endfunction

    function automatic real mean_width();
        real s = 0.0;
        for (int k = 0; k < 8; k++) s += width(k);
        mean_width = s / 8.0;
    endfunction

    // Rising edge of pulse line k in LO period n
    function automatic real edge_ns(input int k, input int n);
        edge_ns = TCLK / 2.0 + n * TCLK + k * TCLK / 8.0 + delay_ps(k) / 1000.0;
    endfunction

    // Checks
    int  failures = 0;
    int  unknowns = 0;
    bit  armed = 1'b0;
    int  decisions = 0;
    int  sample_misses = 0;

    task automatic fail(input string msg);
        failures++;
        if (failures <= 30) $display("FAIL: %s (t = %0.3f ns)", msg, $realtime);
        if (failures == 30) $display("(further failures counted, not printed)");
    endtask

    // Check outputs for unknowns at every change
    always @(negedge clk or posedge clk or sel or ref_line or chop or strb or en or trim or done or cal_ok)
        if (armed && (^{sel, ref_line, chop, strb, en, trim, done, cal_ok}) === 1'bx) begin
            unknowns++;
            fail($sformatf("unknown output: sel=%b ref=%b chop=%b strb=%b en=%b trim=%h done=%b cal_ok=%b",
                           sel, ref_line, chop, strb, en, trim, done, cal_ok));
        end

    // Protocol monitor, sampled just after each clk edge
    logic [31:0] trim_p;
    logic [7:0]  sel_p, ref_p;
    logic        chop_p, strb_p;
    int  code_age, strb_age;
    bit  sel_moved, first_after_reset;

    always @(posedge clk) begin : monitor
        int need;
        #0.05;
        if (armed && rst_n) begin
            if ({trim, sel, ref_line, chop} !== {trim_p, sel_p, ref_p, chop_p}) begin
                if (strb) fail("codes changed while STRB high");
                sel_moved = (sel !== sel_p);
                code_age  = 0;
            end else begin
                code_age++;
            end
            if (strb && !strb_p) begin
                decisions++;
                need = first_after_reset ? INIT_SETTLE : (sel_moved ? SETTLE_SEL : SETTLE);
                if (code_age < need)
                    fail($sformatf("STRB %0d cycles after a code change (< %0d)", code_age, need));
                if (strb_age + 1 < 2) fail($sformatf("STRB low for %0d cycles (< 2)", strb_age + 1));
                if (index_of(sel) < 0 || ref_line !== (chop ? opposite(sel) : sel))
                    fail($sformatf("request with sel=%b ref=%b chop=%b", sel, ref_line, chop));
                if (!en) fail("request with EN low");
                first_after_reset = 1'b0;
                strb_age = 0;
            end else if (!strb && strb_p) begin
                if (strb_age + 1 != NWIN + 4)
                    fail($sformatf("STRB high for %0d cycles, not %0d", strb_age + 1, NWIN + 4));
                strb_age = 0;
            end else begin
                strb_age++;
            end
            if (done && (sel !== 8'd0 || ref_line !== 8'd0 || en !== 1'b0 || strb !== 1'b0))
                fail("after DONE: sel, ref, EN or STRB not low");
        end
        {trim_p, sel_p, ref_p, chop_p, strb_p} = {trim, sel, ref_line, chop, strb};
    end

    // Detector and comparator: window on P_REF, answer from the codes then loaded
    logic strb_a;
    always @(strb) strb_a <= #(T_OUT) strb;

    always @(posedge strb_a) begin : detector
        int  k_sel, k_ref, n;
        real t_open, phase, signal, xy;
        logic answer;
        k_sel = index_of(sel);
        k_ref = index_of(ref_line);
        if (k_sel >= 0 && k_ref >= 0) begin
            // Open on the first reference edge after STRB
            n = int'($floor(($realtime - TCLK) / TCLK));
            if (n < 0) n = 0;
            while (edge_ns(k_ref, n) < $realtime + MARGIN) n++;
            t_open = edge_ns(k_ref, n);
            #(t_open - $realtime);

            // Integrate NWIN whole periods
            #(NWIN * TCLK);
            cmp = 1'bx;

            // Sign of the ripple follows the window's phase against P_SEL
            phase  = (t_open - edge_ns(k_sel, 0)) / TCLK;
            phase  = phase - $floor(phase);
            signal = (width(k_sel) - mean_width()) / LSB + ripple_lsb * $cos(2.0 * 3.14159265 * phase);
            xy     = (chop ? -signal : signal) + offset_lsb;
            answer = stuck0 ? 1'b0 : (stuck1 ? 1'b1 : (xy > 0.0));
            #(RESOLVE_MIN + (RESOLVE_MAX - RESOLVE_MIN) * $urandom_range(0, 1000) / 1000.0);
            cmp = answer;
        end
    end

    // Count reads of an unresolved comparator
    always @(posedge dut.gclk)
        if (armed && rst_n && dut.left == 1 && cmp === 1'bx) sample_misses++;

    int gclk_edges = 0;
    always @(posedge dut.gclk) gclk_edges++;

    // Procedures
    task automatic check_reset_values(input string where);
        if (trim !== 32'h8888_8888 || sel !== 8'd0 || ref_line !== 8'd0 || chop !== 1'b0 ||
            strb !== 1'b0 || en !== 1'b1 || done !== 1'b0 || cal_ok !== 1'b0)
            fail($sformatf("%s: reset values wrong: trim=%h sel=%b ref=%b chop=%b strb=%b en=%b done=%b cal_ok=%b",
                           where, trim, sel, ref_line, chop, strb, en, done, cal_ok));
    endtask

    // Assert reset between edges, check it, release it off-edge
    task automatic do_reset(input string where);
        #(0.37 * TCLK);
        rst_n = 1'b0;
        #(TCLK) armed = 1'b1;
        check_reset_values(where);
        #(3.21 * TCLK);
        decisions = 0;
        first_after_reset = 1'b1;
        strb_age = 2;
        rst_n = 1'b1;
    endtask

    task automatic run_cal(input string name, output int cycles);
        real t_release;
        do_reset(name);
        t_release = $realtime;
        cycles = -1;
        fork
            begin wait (done === 1'b1); cycles = int'($ceil(($realtime - t_release) / TCLK)); end
            begin #((CYCLES + 50) * TCLK); end
        join_any
        disable fork;
        if (cycles != CYCLES)
            fail($sformatf("%s: DONE after %0d cycles, not %0d", name, cycles, CYCLES));
        if (decisions != DECISIONS)
            fail($sformatf("%s: %0d decisions, not %0d", name, decisions, DECISIONS));
        #(0.1);
        if (en !== 1'b0 || strb !== 1'b0 || sel !== 8'd0 || ref_line !== 8'd0)
            fail($sformatf("%s: at DONE en=%b strb=%b sel=%b ref=%b", name, en, strb, sel, ref_line));
    endtask

    // Ideal code of line m: its delay equal to line 0's
    function automatic real ideal_code(input int m);
        ideal_code = 8.0 - (skew[m] - skew[0]) / LSB;
    endfunction

    // Partner of each searched line: the other edge of its pulse, final when it is searched
    function automatic int partner(input int m);
        partner = (m == 3 || m == 5) ? 0 : (m == 6) ? 3 : (m == 1) ? 6 : (m == 4) ? 1 :
                  (m == 2) ? 5 : 2;
    endfunction

    // Ideal code of line m against its partner's loaded code
    function automatic real step_ideal(input int m);
        step_ideal = 8.0 + (delay_ps(partner(m)) - skew[m]) / LSB;
    endfunction

    // Worst distance of a searched code from its ideal, or from its step's ideal
    function automatic real worst_error(input bit per_step);
        real e, w = 0.0;
        for (int m = 1; m < 8; m++) begin
            e = real'(trim[4*m +: 4]) - (per_step ? step_ideal(m) : ideal_code(m));
            if (e < 0) e = -e;
            if (e > w) w = e;
        end
        worst_error = w;
    endfunction

    function automatic real worst_width(input int lo, input int hi);
        real m = mean_width(), w = 0.0, d;
        for (int k = lo; k <= hi; k++) begin
            d = width(k) - m;
            if (d < 0) d = -d;
            if (d > w) w = d;
        end
        worst_width = w / LSB;
    endfunction

    task automatic show_plant(input string name);
        $display("%s: skews (ps, line 0 first) %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f, offset %0.2f LSB, ripple %0.2f LSB",
                 name, skew[0], skew[1], skew[2], skew[3], skew[4], skew[5], skew[6], skew[7],
                 offset_lsb, ripple_lsb);
    endtask

    task automatic show_result(input string name, input int cycles);
        string s = "", c = "";
        for (int k = 0; k < 8; k++) s = {s, $sformatf(" %0.2f", (width(k) - mean_width()) / LSB)};
        for (int m = 0; m < 8; m++) c = {c, $sformatf(" %0d", trim[4*m +: 4])};
        $display("%s: done %0d cycles (%0.3f us), %0d decisions, cal_ok %b, codes%s, worst code error %0.2f, worst step error %0.2f, width - mean (LSB):%s",
                 name, cycles, cycles * TCLK / 1000.0, decisions, cal_ok, c, worst_error(1'b0),
                 worst_error(1'b1), s);
    endtask

    task automatic draw_plant(input real span, input real offset_span, input real ripple_span);
        skew[0] = 0.0;
        for (int m = 1; m < 8; m++) skew[m] = span * ($dist_uniform(seed, -10000, 10000) / 10000.0);
        offset_lsb = offset_span * ($dist_uniform(seed, -10000, 10000) / 10000.0);
        ripple_lsb = ripple_span * ($dist_uniform(seed, -10000, 10000) / 10000.0);
    endtask

    // Every balance code, shifted by the static error either way, inside [1, 14)
    function automatic bit inside_range();
        real th, o = offset_lsb + ripple_lsb;
        if (o < 0.0) o = -o;
        inside_range = 1'b1;
        for (int m = 1; m < 8; m++) begin
            th = ideal_code(m);
            if (th - o < 1.0 || th + o >= 14.0) inside_range = 1'b0;
        end
    endfunction

    initial begin : main
        int  cycles, edges0, nok, nrail, nclose, nlate;
        real w6, w7, wmax6, wmax7, emax;
        real d, dmax;
        logic [31:0] trim_done;
        logic        cal_ok_done;
        string misses = "";

        seed = 20251222;
        void'($urandom(seed));
        {stuck0, stuck1} = 2'b00;
        #(2.0 * TCLK);

        // Case A: skews within 30 ps, offset 1.3 LSB, ripple 0.8 LSB
        $display("case A: main calibration");
        do begin
            draw_plant(30.0, 0.0, 0.0);
            offset_lsb = 1.3;
            ripple_lsb = 0.8;
        end while (!inside_range());
        show_plant("A");
        run_cal("A", cycles);
        show_result("A", cycles);
        for (int m = 0; m < 8; m++) skew_a[m] = skew[m];
        if (cal_ok !== 1'b1) begin fail("A: CAL_OK 0 inside the trim range"); misses = {misses, " A"}; end
        if (worst_error(1'b0) > 1.0) begin
            fail($sformatf("A: a code is %0.2f off its ideal (> 1)", worst_error(1'b0)));
            misses = {misses, " A"};
        end
        $display("decisions = %0d", decisions);
        $display("cycles_to_done = %0d", cycles);
        $display("cal_time_us = %0.3f", cycles * TCLK / 1000.0);
        if (cycles * TCLK / 1000.0 > BUDGET_US)
            $display("calibration time %0.3f us over the %0.1f us budget", cycles * TCLK / 1000.0, BUDGET_US);

        // Case D: DONE holds the codes with the clock gated
        $display("case D: DONE holds");
        trim_done   = trim;
        cal_ok_done = cal_ok;
        #(2.0 * TCLK);
        edges0 = gclk_edges;
        #(100.0 * TCLK);
        if (gclk_edges != edges0) fail($sformatf("D: %0d gated-clock edges after DONE", gclk_edges - edges0));
        if (trim !== trim_done || done !== 1'b1 || en !== 1'b0 || cal_ok !== cal_ok_done) begin
            fail("D: outputs moved after DONE");
            misses = {misses, " D"};
        end

        // Case B: comparator stuck either way
        $display("case B: stuck comparator");
        stuck0 = 1'b1;
        run_cal("B0", cycles);
        show_result("B0", cycles);
        if (cal_ok !== 1'b0) begin fail("B0: CAL_OK 1 with CMP stuck at 0"); misses = {misses, " B0"}; end
        stuck0 = 1'b0;
        stuck1 = 1'b1;
        run_cal("B1", cycles);
        show_result("B1", cycles);
        if (cal_ok !== 1'b0) begin fail("B1: CAL_OK 1 with CMP stuck at 1"); misses = {misses, " B1"}; end
        stuck1 = 1'b0;

        // Case R: line 5 needs code -2, so its search rails
        $display("case R: railed search");
        for (int m = 0; m < 8; m++) skew[m] = 0.0;
        skew[5] = 50.0;
        offset_lsb = 1.3;
        ripple_lsb = 0.8;
        show_plant("R");
        run_cal("R", cycles);
        show_result("R", cycles);
        if (dut.state.railed !== 1'b1) begin fail("R: no rail at code -2"); misses = {misses, " R"}; end
        if (cal_ok !== 1'b0) begin fail("R: CAL_OK 1 after a railed search"); misses = {misses, " R"}; end

        // Case C: reset in the middle of a search, on case A's plant
        $display("case C: reset mid-search");
        for (int m = 0; m < 8; m++) skew[m] = skew_a[m];
        offset_lsb = 1.3;
        ripple_lsb = 0.8;
        do_reset("C0");
        #(123.0 * TCLK);
        #(0.4 * TCLK);
        rst_n = 1'b0;
        #(0.01);
        check_reset_values("C (asserted mid-search)");
        #(2.3 * TCLK);
        run_cal("C", cycles);
        show_result("C", cycles);
        if (cal_ok !== 1'b1 || worst_error(1'b0) > 1.0) begin
            fail("C: no calibration after a reset mid-search");
            misses = {misses, " C"};
        end

        // Case K: fixed plant for the logic-alone deck
        $display("case K: fixed plant");
        skew[0] = 0.0;  skew[1] = 7.0;   skew[2] = -9.0;  skew[3] = 12.0;
        skew[4] = -4.0; skew[5] = 10.0;  skew[6] = -13.0; skew[7] = 5.0;
        offset_lsb = 1.3;
        ripple_lsb = 0.8;
        show_plant("K");
        run_cal("K", cycles);
        show_result("K", cycles);
        if (cal_ok !== 1'b1 || worst_error(1'b0) > 1.0) begin
            fail("K: no calibration on plant K");
            misses = {misses, " K"};
        end

        // Sweep: skews within 15 ps, offset within 2 LSB, ripple within 1 LSB
        $display("sweep: %0d plants", NSWEEP);
        nok = 0; nrail = 0; nclose = 0; nlate = 0; wmax6 = 0.0; wmax7 = 0.0; emax = 0.0; dmax = 0.0;
        for (int i = 0; i < NSWEEP; i++) begin
            draw_plant(15.0, 2.0, 1.0);
            run_cal($sformatf("S%0d", i), cycles);
            w6 = worst_width(0, 6);
            w7 = worst_width(7, 7);
            if (cal_ok === 1'b1) nok++;
            if (dut.state.railed) nrail++;
            if (worst_error(1'b0) <= 1.0) nclose++;
            if (cal_ok === 1'b1 && (w6 > 3.0 || w7 > 3.0))
                fail($sformatf("S%0d: CAL_OK 1 with widths %0.2f and %0.2f LSB off", i, w6, w7));
            if (cal_ok === 1'b1 && w7 > 1.5) nlate++;
            if (w6 > wmax6) wmax6 = w6;
            if (w7 > wmax7) wmax7 = w7;
            if (worst_error(1'b0) > emax) emax = worst_error(1'b0);
            d = worst_error(1'b1);
            if (d > dmax) dmax = d;
            if (cal_ok !== 1'b1 || worst_error(1'b0) > 1.0) begin
                show_plant($sformatf("S%0d", i));
                show_result($sformatf("S%0d", i), cycles);
            end
            if (i % 50 == 49) $display("sweep: %0d plants run", i + 1);
        end
        $display("sweep: cal_ok %0d of %0d, railed %0d, codes within 1 of ideal %0d, cal_ok with p7 over 1.5 LSB %0d, worst p0-p6 %0.2f LSB, worst p7 %0.2f LSB, worst code error %0.2f, worst step error %0.2f",
                 nok, NSWEEP, nrail, nclose, nlate, wmax6, wmax7, emax, dmax);

        $display("sample_misses = %0d", sample_misses);
        if (sample_misses != 0) fail($sformatf("%0d comparator reads before it resolved", sample_misses));
        if (misses != "") $display("missed cases:%s", misses);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        if (failures == 0) $display("PASS");
        else               $display("FAILED %0d", failures);
        $finish;
    end

endmodule
