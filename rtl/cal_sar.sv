// cal_sar: start-up calibration of the eight pulse-line trims (architecture.md, "Calibration").
//
// The duty detector compares the width of pulse p_SEL with the mean of all eight pulses; the
// comparator answers CMP one strobe after each STRB request. With CHOP = 0, CMP = 1 means p_SEL
// is wider than the mean; with CHOP = 1 the channels are exchanged and the sense is inverted.
//
// Line 0 stays at mid-code. Seven 4-bit SAR searches, each on a pulse whose other edge is final:
//   step  line  pulse  sense                                            CHOP (ALT_CHOP = 1)
//    1     3     p3    fwd   (higher code moves the start later: narrower)  0 then 1
//    2     6     p6    fwd                                                   0
//    3     1     p1    fwd                                                   1
//    4     4     p4    fwd                                                   0
//    5     5     p0    back  (higher code moves the end later: wider)       1
//    6     2     p5    back                                                  0
//    7     7     p2    back                                                  1
// SAR from the MSB: fwd keeps the trial bit when the pulse reads wider, back when it reads
// narrower ("wider" = CMP xor CHOP).
// Step 1 is searched direct (c_d) and exchanged (c_x): o = (c_d - c_x)/2 is the static offset of
// detector and comparator in LSB, and step 1 loads round((c_d + c_x)/2). Steps 2-7 are searched
// once and load round(c - o) (fwd direct, back exchanged) or round(c + o) (fwd exchanged, back
// direct). Arithmetic is in half-LSB integers, rounding half up, clamped to 0..15. A search that
// ends at 0 or 15 has railed.
// Why steps 2-7 alternate CHOP: o is known to +-0.5 LSB only (two floored SAR results). Its error
// biases every later reading the same way in one CHOP state and the opposite way in the other;
// p7 takes minus the sum of the other seven width errors, so with all six direct it would carry
// six times the error (up to 3 LSB), with three and three it carries none. ALT_CHOP = 0 gives the
// all-direct order for comparison (tests/tb_cal_sar.sv prints both sweeps).
// The eighth test reads p7 (a higher line-7 code narrows it) with line 7 at code+3 (must read
// narrower) and at code-3 (must read wider), each one direct decision at a code shifted by +o,
// then restores line 7. CAL_OK = both as expected and no search railed.
// Then DONE = 1, EN = 0 (detector and comparator off), and the clock of every flop is gated off.
// DONE, CAL_OK and TRIM hold until reset.
//
// One decision (design review R9): trial code, SEL and CHOP are loaded at one clk edge; SETTLE
// cycles later STRB is high for one cycle (edge 0); CMP is sampled by one synchronising flop at
// edge 2 only; the search uses that value at edge 3 and loads the next trial code there.
// Decisions: 8 + 6 x 4 + 2 = 34. Cycles from reset release to DONE:
// 2 (reset synchroniser) + INIT_SETTLE + 3 + 33 x (SETTLE + 3) = 524 with the defaults
// (1.75 us at 300 MHz).
//
// clk: ph0 of the 300 MHz LO. rst_n: active low, asserted asynchronously, released through a
// two-flop synchroniser. All outputs are registered; reset: trims 8, SEL 0, CHOP 0, STRB 0,
// EN 1, DONE 0, CAL_OK 0.
// trim[4m+3:4m] is the code of line m; a higher code delays both edges of line m.

`timescale 1ns/1ps

module cal_sar #(
    parameter int SETTLE      = 12,   // ph0 cycles from a code change to the strobe request
    parameter int INIT_SETTLE = 24,   // ph0 cycles from reset release to the first request
    parameter bit ALT_CHOP    = 1'b1  // steps 2-7 alternate direct/exchanged (0: all direct)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    output logic [2:0]  sel,
    output logic        chop,
    output logic        strb,
    output logic        en,
    output logic [31:0] trim,
    output logic        done,
    output logic        cal_ok
);

    localparam logic [3:0]  MID      = 4'b1000;
    localparam logic [31:0] TRIM_MID = {8{MID}};
    localparam int          CW       = $clog2(INIT_SETTLE > SETTLE ? INIT_SETTLE : SETTLE);

    // Decision sequencer: S_INIT selects p3 at the first edge after reset release, S_WAIT counts settling, S_REQ holds STRB (edge 0 -> edge 1),
    // S_SYNC samples CMP (edge 2), S_DEC uses it (edge 3), S_DONE after the last decision.
    typedef enum logic [2:0] {S_INIT, S_WAIT, S_REQ, S_SYNC, S_DEC, S_DONE} state_t;

    state_t            state;
    logic [CW-1:0]     cnt;        // settling cycles left
    logic              cmp_s;      // synchronised comparator output
    logic [2:0]        step;       // 0..6: searches, 7: p7 test
    logic              xchg;       // second (exchanged) pass of step 0
    logic [1:0]        bitn;       // SAR bit under trial
    logic [3:0]        sar;        // SAR register, trial bit set
    logic [3:0]        cd0;        // step 0, direct result
    logic signed [5:0] o2;         // 2 o = c_d - c_x, half-LSB units
    logic [3:0]        l7;         // line 7's searched code, held through the p7 test
    logic              railed;     // a search ended at 0 or 15
    logic              hi_ok;      // p7 read narrower at code+3

    // ---- clock gate: latch the enable while clk is low, AND with clk ----
    logic gclk;
    cg u_cg (.clk(clk), .en(~done), .gclk(gclk));

    // ---- reset: asserted asynchronously, released on the second gclk edge ----
    logic [1:0] rst_q;
    logic       rst_ni;
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) rst_q <= 2'b00;
        else        rst_q <= {rst_q[0], 1'b1};
    end
    assign rst_ni = rst_q[1];

    // ---- step tables ----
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

    // CHOP of steps 1-6 (0-based): exchanged on lines 1, 5, 7 when ALT_CHOP
    function automatic logic chop_of(input logic [2:0] s);
        chop_of = ALT_CHOP && (s == 3'd2 || s == 3'd4 || s == 3'd6);
    endfunction

    function automatic logic fwd_of(input logic [2:0] s);
        fwd_of = (s <= 3'd3) || (s == 3'd7);
    endfunction

    // code = clamp(floor((h + 1) / 2), 0, 15) for h = 2 x value: round half up, then clamp
    function automatic logic [3:0] code_of_half(input logic signed [7:0] h);
        logic signed [7:0] r;
        r = (h + 8'sd1) >>> 1;
        if (r < 0)        code_of_half = 4'd0;
        else if (r > 15)  code_of_half = 4'd15;
        else              code_of_half = r[3:0];
    endfunction

    function automatic logic [31:0] put(input logic [31:0] t, input logic [2:0] m,
                                        input logic [3:0] c);
        put = t;
        put[{m, 2'b00} +: 4] = c;
    endfunction

    // ---- decision datapath (used in S_DEC) ----
    logic              wider;       // p_SEL read wider than the mean
    logic              keep;        // keep the trial bit
    logic [3:0]        res;         // SAR register after this decision
    logic [3:0]        trial_bit;
    logic              fwd;
    logic signed [7:0] c2;          // 2 x res
    logic signed [7:0] o2x;         // o2 sign-extended
    logic [3:0]        final_code;  // code loaded for the line of a finished search
    logic [3:0]        test_hi;     // line 7 at code+3, from the code just found
    logic [3:0]        test_lo;     // line 7 at code-3, from the held code

    always_comb begin
        fwd        = fwd_of(step);
        wider      = cmp_s ^ chop;
        keep       = fwd ? wider : ~wider;
        trial_bit  = 4'b0001 << bitn;
        res        = keep ? sar : (sar & ~trial_bit);
        c2         = $signed({4'b0000, res}) <<< 1;
        o2x        = {{2{o2[5]}}, o2};
        if (step == 3'd0)
            final_code = code_of_half($signed({4'b0000, cd0}) + $signed({4'b0000, res}));
        else if (fwd ^ chop)            // fwd direct or back exchanged: c - o
            final_code = code_of_half(c2 - o2x);
        else
            final_code = code_of_half(c2 + o2x);
        // p7 test codes, with the window shifted by +o (fwd sense of p7)
        test_hi = code_of_half(($signed({4'b0000, final_code}) <<< 1) + 8'sd6 + o2x);
        test_lo = code_of_half(($signed({4'b0000, l7}) <<< 1) - 8'sd6 + o2x);
    end

    // ---- sequencer ----
    always_ff @(posedge gclk or negedge rst_ni) begin
        if (!rst_ni) begin
            state  <= S_INIT;
            cnt    <= '0;
            cmp_s  <= 1'b0;
            step   <= 3'd0;
            xchg   <= 1'b0;
            bitn   <= 2'd3;
            sar    <= MID;
            cd0    <= 4'd0;
            o2     <= 6'sd0;
            l7     <= MID;
            railed <= 1'b0;
            hi_ok  <= 1'b0;
            sel    <= 3'd0;
            chop   <= 1'b0;
            strb   <= 1'b0;
            en     <= 1'b1;
            trim   <= TRIM_MID;
            done   <= 1'b0;
            cal_ok <= 1'b0;
        end else begin
            case (state)
                S_INIT: begin                           // first edge after release
                    sel   <= pulse_of(3'd0);
                    cnt   <= CW'(INIT_SETTLE - 2);
                    state <= S_WAIT;
                end
                S_WAIT: begin
                    if (cnt == '0) begin
                        strb  <= 1'b1;                  // edge 0
                        state <= S_REQ;
                    end else begin
                        cnt <= cnt - 1'b1;
                    end
                end
                S_REQ: begin                            // edge 1
                    strb  <= 1'b0;
                    state <= S_SYNC;
                end
                S_SYNC: begin                           // edge 2
                    cmp_s <= cmp;
                    state <= S_DEC;
                end
                S_DEC: begin                            // edge 3
                    state <= S_WAIT;
                    cnt   <= CW'(SETTLE - 1);
                    if (step == 3'd7) begin
                        // p7 test: first at code+3 (expect narrower), then code-3 (wider)
                        if (bitn == 2'd1) begin
                            hi_ok <= ~wider;
                            bitn  <= 2'd0;
                            trim  <= put(trim, 3'd7, test_lo);
                        end else begin
                            cal_ok <= hi_ok & wider & ~railed;
                            trim   <= put(trim, 3'd7, l7);
                            done   <= 1'b1;
                            en     <= 1'b0;
                            state  <= S_DONE;
                        end
                    end else if (bitn != 2'd0) begin
                        // next trial bit of the same search
                        sar  <= res | (trial_bit >> 1);
                        bitn <= bitn - 1'b1;
                        trim <= put(trim, line_of(step), res | (trial_bit >> 1));
                    end else begin
                        // search finished with result res
                        if (res == 4'd0 || res == 4'd15) railed <= 1'b1;
                        sar  <= MID;
                        bitn <= 2'd3;
                        if (step == 3'd0 && !xchg) begin
                            cd0  <= res;                // direct pass done: exchange
                            xchg <= 1'b1;
                            chop <= 1'b1;
                            trim <= put(trim, 3'd3, MID);
                        end else if (step == 3'd6) begin
                            // last search: line 7 final; start the p7 test at code+3
                            l7   <= final_code;
                            step <= 3'd7;
                            sel  <= pulse_of(3'd7);
                            chop <= 1'b0;
                            bitn <= 2'd1;
                            trim <= put(trim, 3'd7, test_hi);
                        end else begin
                            if (step == 3'd0)
                                o2 <= $signed({2'b00, cd0}) - $signed({2'b00, res});
                            chop <= chop_of(step + 1'b1);
                            step <= step + 1'b1;
                            sel  <= pulse_of(step + 1'b1);
                            trim <= put(put(trim, line_of(step), final_code),
                                        line_of(step + 1'b1), MID);
                        end
                    end
                end
                default: ;                              // S_DONE: clock gated off
            endcase
        end
    end

endmodule

// Clock gate: the enable passes a latch while clk is low, so the gated clock has no glitch.
module cg (
    input  logic clk,
    input  logic en,
    output logic gclk
);
    logic en_l;
    always_latch begin
        if (!clk) en_l = en;
    end
    assign gclk = clk & en_l;
endmodule
