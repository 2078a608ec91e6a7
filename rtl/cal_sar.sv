// Pulse-line trim search

`timescale 1ns/1ps

module cal_sar #(
    parameter int SETTLE      = 3,     // code change to window request, ph0 cycles
    parameter int SETTLE_SEL  = 4,     // same after a change of SEL
    parameter int INIT_SETTLE = 7,     // same for the first decision after reset
    parameter int NWIN        = 2,     // detector window, LO periods
    parameter bit ALT_CHOP    = 1'b1   // steps 2-7 alternate direct and exchanged
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    output logic [7:0]  sel,
    output logic [7:0]  ref_line,
    output logic        chop,
    output logic        strb,
    output logic        en,
    output logic [31:0] trim,
    output logic        done,
    output logic        cal_ok
);

    localparam logic [3:0] MID      = 4'b1000;
    localparam int         LONGEST  = (INIT_SETTLE > SETTLE_SEL ? INIT_SETTLE : SETTLE_SEL) + NWIN + 3;
    localparam int         CW       = $clog2(LONGEST + 1);
    localparam int         REQUEST  = NWIN + 4;   // cycles left when STRB rises
    localparam logic [CW-1:0] LEFT_CODE   = CW'(SETTLE + NWIN + 3);
    localparam logic [CW-1:0] LEFT_SEL    = CW'(SETTLE_SEL + NWIN + 3);
    localparam logic [CW-1:0] LEFT_INIT   = CW'(INIT_SETTLE + NWIN + 3);

    // Keep every decision longer than the candidate pipeline (seven stages)
    localparam int SHORTEST = SETTLE + NWIN + 4;
    if (SHORTEST < 8) begin : too_short
        $error("cal_sar: SETTLE + NWIN + 4 must be at least 8");
    end

    // Search state, changed only at a decision edge
    typedef struct packed {
        logic [2:0]        step;     // 0-6 searches, 7 the p7 test
        logic              xchg;     // exchanged pass of step 0
        logic [1:0]        bitn;     // bit under trial
        logic [3:0]        sar;      // code under trial
        logic [3:0]        cd0;      // step 0 direct result
        logic signed [5:0] o2;       // twice the offset, half LSB
        logic [3:0]        l7;       // line 7 searched code
        logic              railed;
        logic              hi_ok;    // p7 narrower at code + 3
        logic [31:0]       trim;
        logic [7:0]        sel;
        logic [7:0]        ref_line;
        logic              chop;
        logic              en;
        logic              done;
        logic              cal_ok;
        logic [CW-1:0]     left;     // length of the next decision
    } search_t;

    search_t state;
    search_t cand [2];               // next state for CMP = 0 and CMP = 1
    search_t chosen;
    logic [31:0] cand_trim [2];      // trim of each candidate
    logic [31:0] chosen_trim;

    // Clock gate.
    // Clock the gate's enable from clk itself, since through the gated tree and the latch it
    // would reach the gate after the next rising edge at the slow corner. The gate then stops
    // one edge after DONE.
    logic gclk, run;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) run <= 1'b1;
        else        run <= ~state.done;
    end
    cg u_cg (.clk(clk), .en(run), .gclk(gclk));

    // Reset synchroniser
    logic [1:0] rst_q;
    logic       rst_ni;
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) rst_q <= 2'b00;
        else        rst_q <= {rst_q[0], 1'b1};
    end
    assign rst_ni = rst_q[1];

    // Step tables
    function automatic logic [2:0] line_of(input logic [2:0] s);
        case (s)
            3'd0: line_of = 3'd3;  3'd1: line_of = 3'd6;  3'd2: line_of = 3'd1;
            3'd3: line_of = 3'd4;  3'd4: line_of = 3'd5;  3'd5: line_of = 3'd2;
            default: line_of = 3'd7;
        endcase
    endfunction

    function automatic logic [2:0] pulse_of(input logic [2:0] s);
        case (s)
            3'd0: pulse_of = 3'd3;  3'd1: pulse_of = 3'd6;  3'd2: pulse_of = 3'd1;
            3'd3: pulse_of = 3'd4;  3'd4: pulse_of = 3'd0;  3'd5: pulse_of = 3'd5;
            3'd6: pulse_of = 3'd2;  default: pulse_of = 3'd7;
        endcase
    endfunction

    // Exchanged on lines 1, 5 and 7
    function automatic logic chop_of(input logic [2:0] s);
        chop_of = ALT_CHOP && (s == 3'd2 || s == 3'd4 || s == 3'd6);
    endfunction

    function automatic logic fwd_of(input logic [2:0] s);
        fwd_of = (s <= 3'd3) || (s == 3'd7);
    endfunction

    function automatic logic [7:0] one_hot(input logic [2:0] k);
        one_hot = 8'b1 << k;
    endfunction

    // Line k + 4 for line k
    function automatic logic [7:0] opposite(input logic [7:0] s);
        opposite = {s[3:0], s[7:4]};
    endfunction

    // Candidate pipeline, free running on a state that holds for the whole decision.
    // Stage k is valid k edges after the decision edge, so the last is ready before the
    // next decision edge and that edge only selects between two registered candidates.
    // A search ending at c brackets the balance in (c, c + 1), so a new code is
    // round(c + 1/2 -+ o), that is c + floor((1 + up -+ 2 o) / 2) with up the tie direction.
    // Ties go up after a direct search and down after an exchanged one, so that along each
    // chain of lines the tie errors alternate instead of adding up.
    localparam int NSRC = 7;
    localparam int KEEP = 0, TRY = 1, CENTRE = 2, FIN = 3, HIGH = 4, LOW = 5, SEARCHED = 6;

    logic [3:0] trial;
    assign trial = 4'b0001 << state.bitn;

    function automatic logic [3:0] clamp(input logic signed [6:0] v);
        if (v < 0)        clamp = 4'd0;
        else if (v > 15)  clamp = 4'd15;
        else              clamp = v[3:0];
    endfunction

    // Decoded step
    typedef struct packed {
        logic       test_first;   // p7 test at code + 3
        logic       test_last;    // p7 test at code - 3
        logic       trying;       // a search with bits left
        logic       end_direct;   // step 0 direct pass ends
        logic       end_last;     // step 6 ends
        logic       end_step;     // another search ends
        logic       first_step;
        logic [7:0] line;         // line of this step
        logic [7:0] next_line;
        logic [7:0] next_pulse;
        logic       next_chop;
        logic [2:0] next_step;
        logic [1:0] shift_pick;   // offset sum this step rounds with
    } decode_t;

    function automatic decode_t decode_of(input search_t s);
        logic ending, direct_pass;
        ending      = (s.step != 3'd7) && (s.bitn == 2'd0);
        direct_pass = (s.step == 3'd0) && !s.xchg;
        decode_of.test_first = (s.step == 3'd7) && (s.bitn == 2'd1);
        decode_of.test_last  = (s.step == 3'd7) && (s.bitn != 2'd1);
        decode_of.trying     = (s.step != 3'd7) && (s.bitn != 2'd0);
        decode_of.end_direct = ending && direct_pass;
        decode_of.end_last   = ending && (s.step == 3'd6);
        decode_of.end_step   = ending && !direct_pass && (s.step != 3'd6);
        decode_of.first_step = (s.step == 3'd0);
        decode_of.line       = one_hot(line_of(s.step));
        decode_of.next_line  = one_hot(line_of(s.step + 1'b1));
        decode_of.next_pulse = one_hot(pulse_of(s.step + 1'b1));
        decode_of.next_chop  = chop_of(s.step + 1'b1);
        decode_of.next_step  = s.step + 1'b1;
        decode_of.shift_pick = {fwd_of(s.step) ^ s.chop, ~s.chop};
    endfunction

    // Source of each line's next code
    function automatic logic [NSRC-1:0] plan_of(input decode_t d, input int m);
        logic this_line, next_line;
        this_line         = |(d.line & (8'b1 << m));
        next_line         = |(d.next_line & (8'b1 << m));
        plan_of           = '0;
        plan_of[TRY]      = d.trying & this_line;
        plan_of[CENTRE]   = (d.end_direct & (m == 3)) | (d.end_step & next_line);
        plan_of[FIN]      = d.end_step & this_line;
        plan_of[HIGH]     = d.end_last & (m == 7);
        plan_of[LOW]      = d.test_first & (m == 7);
        plan_of[SEARCHED] = d.test_last & (m == 7);
        plan_of[KEEP]     = ~|plan_of;
    endfunction

    // Next state apart from the comparator's answer
    function automatic search_t control_of(input search_t s, input decode_t d);
        control_of      = s;
        control_of.left = LEFT_CODE;
        if (d.test_first) control_of.bitn = 2'd0;
        if (d.test_last) begin
            control_of.done     = 1'b1;
            control_of.en       = 1'b0;
            control_of.sel      = 8'd0;
            control_of.ref_line = 8'd0;
            control_of.chop     = 1'b0;
            control_of.left     = '0;
        end
        if (d.trying) control_of.bitn = s.bitn - 1'b1;
        if (d.end_direct | d.end_last | d.end_step) begin
            control_of.sar  = MID;
            control_of.bitn = 2'd3;
        end
        if (d.end_direct) begin
            control_of.xchg     = 1'b1;
            control_of.chop     = 1'b1;
            control_of.ref_line = opposite(s.sel);
        end
        if (d.end_last) begin
            control_of.step     = 3'd7;
            control_of.sel      = one_hot(pulse_of(3'd7));
            control_of.ref_line = one_hot(pulse_of(3'd7));
            control_of.chop     = 1'b0;
            control_of.bitn     = 2'd1;
            control_of.left     = LEFT_SEL;
        end
        if (d.end_step) begin
            control_of.step     = d.next_step;
            control_of.chop     = d.next_chop;
            control_of.sel      = d.next_pulse;
            control_of.ref_line = d.next_chop ? opposite(d.next_pulse) : d.next_pulse;
            control_of.left     = LEFT_SEL;
        end
    endfunction

    decode_t           dec_q;
    search_t           control_q;
    logic [NSRC-1:0]   plan_q [8];     // source of each line's next code, one-hot
    logic [3:0]        res_q [2];      // search result
    logic [3:0]        try_q [2];      // next trial code
    logic              rail_q [2];
    logic [2:0]        pair_low_q [2]; // cd0 + c + 1, low bits
    logic [3:0]        diff_low_q [2]; // cd0 - c, low bits
    logic [3:0]        first_q [2];    // step 0 code
    logic signed [5:0] o2_q [2];       // offset of step 0
    logic signed [6:0] inc_q [4];      // o2 + 1, o2 + 2, 1 - o2, 2 - o2
    logic signed [5:0] shift_q;        // this step's floor((1 + up -+ 2 o) / 2)
    logic signed [5:0] half_q;         // floor((2 o + 1) / 2)
    logic signed [5:0] high_shift_q;   // 3 + floor((2 o + 1) / 2)
    logic signed [5:0] low_shift_q;    // floor((2 o + 1) / 2) - 3
    logic signed [6:0] sum_q [2];
    logic [3:0]        fin_q [2];      // new code
    logic [2:0]        low_part_q;     // l7 + low shift, low two bits and carry
    logic [1:0]        l7_high_q;
    logic signed [6:0] low_sum_q;
    logic [3:0]        lo_q;           // line 7 at code - 3
    logic [2:0]        high_part_q [2];
    logic [1:0]        fin_high_q [2];
    logic signed [6:0] high_sum_q [2];
    logic [3:0]        hi_q [2];       // line 7 at code + 3

    always_ff @(posedge gclk) begin
        // Stage 1: decode, keep or drop the trial bit, offset sums
        dec_q <= decode_of(state);
        for (int b = 0; b < 2; b++) begin
            res_q[b] <= ((b[0] ^ state.chop) == fwd_of(state.step)) ? state.sar : (state.sar & ~trial);
            try_q[b] <= (((b[0] ^ state.chop) == fwd_of(state.step)) ? state.sar : (state.sar & ~trial))
                        | (trial >> 1);
        end
        inc_q[0] <= {state.o2[5], state.o2} + 7'sd1;
        inc_q[1] <= {state.o2[5], state.o2} + 7'sd2;
        inc_q[2] <= 7'sd1 - {state.o2[5], state.o2};
        inc_q[3] <= 7'sd2 - {state.o2[5], state.o2};

        // Stage 2: plan, control, low halves of the step 0 sums, halve
        for (int m = 0; m < 8; m++) plan_q[m] <= plan_of(dec_q, m);
        control_q <= control_of(state, dec_q);
        for (int b = 0; b < 2; b++) begin
            pair_low_q[b] <= {1'b0, state.cd0[1:0]} + {1'b0, res_q[b][1:0]} + 3'd1;
            diff_low_q[b] <= {1'b0, state.cd0[2:0]} - {1'b0, res_q[b][2:0]};
            rail_q[b]     <= (res_q[b] == 4'd0) || (res_q[b] == 4'd15);
        end
        shift_q <= 6'(inc_q[dec_q.shift_pick] >>> 1);
        half_q  <= 6'(inc_q[0] >>> 1);

        // Stage 3: high halves, shift by the offset
        for (int b = 0; b < 2; b++) begin
            first_q[b] <= {({1'b0, state.cd0[3:2]} + {1'b0, res_q[b][3:2]} + {2'b00, pair_low_q[b][2]}),
                           pair_low_q[b][1]};
            o2_q[b]    <= $signed({2'b00, state.cd0[3], 3'b000})
                          - $signed({2'b00, res_q[b][3], 3'b000})
                          + $signed({{2{diff_low_q[b][3]}}, diff_low_q[b]});
            sum_q[b]   <= $signed({3'b000, res_q[b]}) + {shift_q[5], shift_q};
        end
        high_shift_q <= half_q + 6'sd3;
        low_shift_q  <= half_q - 6'sd3;

        // Stage 4: round and clamp
        for (int b = 0; b < 2; b++)
            fin_q[b] <= dec_q.first_step ? first_q[b] : clamp(sum_q[b]);
        low_part_q <= {1'b0, state.l7[1:0]} + {1'b0, low_shift_q[1:0]};
        l7_high_q  <= state.l7[3:2];

        // Stage 5: p7 test codes, high halves of the offset sums
        low_sum_q <= $signed({5'($signed({3'b000, l7_high_q}) + $signed(low_shift_q[5:2])
                                 + $signed({4'b0000, low_part_q[2]})), low_part_q[1:0]});
        for (int b = 0; b < 2; b++) begin
            high_part_q[b] <= {1'b0, fin_q[b][1:0]} + {1'b0, high_shift_q[1:0]};
            fin_high_q[b]  <= fin_q[b][3:2];
        end

        // Stage 6 and 7: high halves, round and clamp
        for (int b = 0; b < 2; b++) begin
            high_sum_q[b] <= $signed({5'($signed({3'b000, fin_high_q[b]}) + $signed(high_shift_q[5:2])
                                        + $signed({4'b0000, high_part_q[b][2]})),
                                      high_part_q[b][1:0]});
            hi_q[b]       <= clamp(high_sum_q[b]);
        end
        lo_q <= clamp(low_sum_q);
    end

    // Line codes from the plan
    function automatic logic [3:0] code_of(input logic [NSRC-1:0] plan, input logic [3:0] keep,
                                           input logic [3:0] try_code, input logic [3:0] fin,
                                           input logic [3:0] hi, input logic [3:0] lo,
                                           input logic [3:0] l7);
        code_of = ({4{plan[KEEP]}} & keep) | ({4{plan[TRY]}} & try_code) |
                  ({4{plan[CENTRE]}} & MID) | ({4{plan[FIN]}} & fin) | ({4{plan[HIGH]}} & hi) |
                  ({4{plan[LOW]}} & lo) | ({4{plan[SEARCHED]}} & l7);
    endfunction

    logic [1:0][31:0] trim_next;
    for (genvar b = 0; b < 2; b++) begin : answer
        for (genvar m = 0; m < 8; m++) begin : line
            assign trim_next[b][4*m +: 4] = code_of(plan_q[m], state.trim[4*m +: 4], try_q[b],
                                                    fin_q[b], hi_q[b], lo_q, state.l7);
        end
    end

    // Stage 7: whole next state for each comparator answer
    function automatic search_t candidate_of(input search_t c, input decode_t d, input search_t s,
                                             input logic answer, input logic [3:0] res,
                                             input logic [3:0] try_code, input logic rail,
                                             input logic signed [5:0] o2_new,
                                             input logic [3:0] fin);
        logic wider;
        wider        = answer ^ s.chop;
        candidate_of = c;
        if (d.trying)                 candidate_of.sar = try_code;
        if (d.end_direct)             candidate_of.cd0 = res;
        if (d.end_step & d.first_step) candidate_of.o2 = o2_new;
        if (d.end_last)               candidate_of.l7  = fin;
        candidate_of.railed = c.railed | ((d.end_direct | d.end_last | d.end_step) & rail);
        if (d.test_first) candidate_of.hi_ok  = ~wider;
        if (d.test_last)  candidate_of.cal_ok = s.hi_ok & wider & ~s.railed;
    endfunction

    always_ff @(posedge gclk) begin
        for (int b = 0; b < 2; b++) begin
            cand[b]      <= candidate_of(control_q, dec_q, state, b[0], res_q[b], try_q[b],
                                         rail_q[b], o2_q[b], fin_q[b]);
            cand_trim[b] <= trim_next[b];
        end
    end

    // Decision sequencer
    logic          started;   // first decision begun
    logic [CW-1:0] left;      // cycles to the decision edge
    logic          decide;    // this edge is a decision edge
    logic          cmp_s;     // synchronised comparator
    logic          request;   // STRB one edge ahead

    assign chosen      = cmp_s ? cand[1] : cand[0];
    assign chosen_trim = cmp_s ? cand_trim[1] : cand_trim[0];

    // Search state
    always_ff @(posedge gclk or negedge rst_ni) begin
        if (!rst_ni) begin
            state          <= '0;
            state.bitn     <= 2'd3;
            state.sar      <= MID;
            state.l7       <= MID;
            state.trim     <= {8{MID}};
            state.en       <= 1'b1;
        end else if (decide) begin
            // Take the registered candidate of the sampled answer
            state      <= chosen;
            state.trim <= chosen_trim;
        end else if (!started) begin
            // Select p3 for the first decision
            state.sel      <= one_hot(pulse_of(3'd0));
            state.ref_line <= one_hot(pulse_of(3'd0));
        end
    end

    // Decision timing.
    // The last decision loads no length, so the one gated-clock edge after DONE requests nothing.
    always_ff @(posedge gclk or negedge rst_ni) begin
        if (!rst_ni) begin
            started <= 1'b0;
            left    <= '0;
            decide  <= 1'b0;
            cmp_s   <= 1'b0;
            request <= 1'b0;
        end else begin
            started <= 1'b1;
            decide  <= (left == CW'(1));
            if (!started)    left <= LEFT_INIT;
            else if (decide) left <= chosen.left;
            else             left <= left - 1'b1;
            if (left == CW'(REQUEST + 1)) request <= 1'b1;
            if (left == CW'(1)) begin
                cmp_s   <= cmp;
                request <= 1'b0;
            end
        end
    end

    // Launch STRB from clk itself, a clock tree earlier than the gated registers, since its
    // delay adds to the window's end and so to the comparator's read.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) strb <= 1'b0;
        else        strb <= request;
    end

    assign trim     = state.trim;
    assign sel      = state.sel;
    assign ref_line = state.ref_line;
    assign chop     = state.chop;
    assign en       = state.en;
    assign done     = state.done;
    assign cal_ok   = state.cal_ok;

endmodule

// Clock gate
module cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
    logic en_l;

    // Latch the enable while clk is low, so the gated clock cannot glitch
    always_latch begin
        if (!clk) en_l = en;
    end
    assign gclk = clk & en_l;
endmodule
