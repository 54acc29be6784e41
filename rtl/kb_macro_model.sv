// ============================================================================
// kb_macro_model.sv    real-number timing model of the macro
// ============================================================================

`timescale 1ns/1ps

module kb_macro_model #(
    // Every time is in ns at one corner. The model bench measures each one
    // on its blocks alone and passes it in at elaboration. The defaults are
    // an earlier fit at ss, 0.9 V, -20 C.

    // kb_control: CLK to CLKG, pulse-ladder deck
    parameter real T_CLKG    = 0.70,
    // kb_wl_pulse: CLKG to PULSE, pulse-ladder deck
    parameter real T_START   = 1.14,
    // kb_wl_pulse: PULSE width of each code, pulse-ladder deck
    parameter real W0        = 1.34,
    parameter real W1        = 1.70,
    parameter real W2        = 2.14,
    parameter real W3        = 2.71,
    parameter real W4        = 3.46,
    parameter real W5        = 4.43,
    parameter real W6        = 5.69,
    parameter real W7        = 7.37,
    // kb_wl_pulse: PULSE rise to LE fall at each code, pulse-ladder deck
    parameter real LE0       = 1.17,
    parameter real LE1       = 1.53,
    parameter real LE2       = 1.94,
    parameter real LE3       = 2.48,
    parameter real LE4       = 3.18,
    parameter real LE5       = 4.08,
    parameter real LE6       = 5.27,
    parameter real LE7       = 6.83,
    // kb_row_driver and kb_column: PULSE to RBL at the sense trip in a read
    // of 0, the row run's PULSE to RWL plus the column run's RWL to the trip
    parameter real T_BITLINE = 1.02,
    // kb_precharge_sense: RBL at the trip to the latch node at half VDD, column run
    parameter real T_SENSE   = 0.39,
    // kb_precharge_sense: latch node to Q at half VDD into the Q load, column run
    parameter real T_Q       = 0.42,
    // row and column runs: PULSE width at which the write word line falls as the cell flips
    parameter real W_WRITE   = 0.43,
    // kb_control flop: setup and hold of every input to the rising CLK, flop probe run
    parameter real T_SETUP   = -0.07,
    parameter real T_HOLD    = 0.47
) (
    input  logic        clk,
    input  logic        cen,
    input  logic        wen,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [2:0]  code,
    output logic [15:0] q
);

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------
    // A read passes when LE closes after the latch node has taken the 0, and
    // a write when the word line stays open until the cell flips. LE closes
    // ahead of PULSE's fall by a share that changes with the code, so each
    // code has its own LE time. Q follows the transparent output latch, so
    // it is unknown from the opening of LE until the read of a 0 has
    // discharged RBL past the trip, and the code sets only whether the read
    // passes, not when Q settles:
    //
    //   t_open   = T_CLKG + T_START
    //   t_access = T_CLKG + T_START + T_BITLINE + T_SENSE + T_Q
    //   read  passes  when  LE(code) > T_BITLINE + T_SENSE
    //   write passes  when  W(code)  > W_WRITE

    localparam real T_OPEN   = T_CLKG + T_START;
    localparam real T_ACCESS = T_CLKG + T_START + T_BITLINE + T_SENSE + T_Q;
    localparam real T_LATCH  = T_BITLINE + T_SENSE;

    localparam real T_TAKE        = (T_HOLD > 0.0) ? T_HOLD : 0.0;
    localparam real T_OPEN_LEFT   = (T_OPEN > T_TAKE) ? T_OPEN - T_TAKE : 0.0;
    localparam real T_ACCESS_LEFT = T_ACCESS - T_TAKE;

    function automatic real width(input logic [2:0] selected);
        case (selected)
            3'd0:    return W0;
            3'd1:    return W1;
            3'd2:    return W2;
            3'd3:    return W3;
            3'd4:    return W4;
            3'd5:    return W5;
            3'd6:    return W6;
            default: return W7;
        endcase
    endfunction

    function automatic real le_close(input logic [2:0] selected);
        case (selected)
            3'd0:    return LE0;
            3'd1:    return LE1;
            3'd2:    return LE2;
            3'd3:    return LE3;
            3'd4:    return LE4;
            3'd5:    return LE5;
            3'd6:    return LE6;
            default: return LE7;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Array
    // ------------------------------------------------------------------------
    // The cells power up unknown. A failed write leaves its word unknown, and
    // a failed read gives an unknown Q and leaves the word as it was, since
    // the read stack of the 8T cell does not disturb it.

    logic [15:0] word [16];
    logic [15:0] q_next;

    initial begin
        for (int row = 0; row < 16; row++)
            word[row] = 'x;
        q = 'x;
    end

    // ------------------------------------------------------------------------
    // Setup and hold
    // ------------------------------------------------------------------------
    // The input flops of kb_control capture on the rising edge. The inputs
    // are taken T_HOLD after the edge, and each input that changed after
    // T_SETUP before the edge is unknown in that access. The clock buffers
    // delay the flops' own edge, so T_SETUP can be negative.

    realtime changed_cen, changed_wen, changed_a, changed_d, changed_code, last_edge;

    initial begin
        changed_cen  = -1.0e9;
        changed_wen  = -1.0e9;
        changed_a    = -1.0e9;
        changed_d    = -1.0e9;
        changed_code = -1.0e9;
    end

    always @(cen)  changed_cen  = $realtime;
    always @(wen)  changed_wen  = $realtime;
    always @(a)    changed_a    = $realtime;
    always @(d)    changed_d    = $realtime;
    always @(code) changed_code = $realtime;

    // ------------------------------------------------------------------------
    // Access
    // ------------------------------------------------------------------------

    logic        held_cen, held_wen;
    logic [3:0]  held_a;
    logic [15:0] held_d;
    logic [2:0]  held_code;

    always @(posedge clk) begin
        last_edge = $realtime;
        #(T_TAKE);
        held_cen  = (changed_cen  > last_edge - T_SETUP) ? 'x : cen;
        held_wen  = (changed_wen  > last_edge - T_SETUP) ? 'x : wen;
        held_a    = (changed_a    > last_edge - T_SETUP) ? 'x : a;
        held_d    = (changed_d    > last_edge - T_SETUP) ? 'x : d;
        held_code = (changed_code > last_edge - T_SETUP) ? 'x : code;
        access();
    end

    // The access is entered T_TAKE after the edge, so its delays count from
    // there.
    task automatic access();
        logic pass;

        if (held_cen === 1'b1)
            return;

        if (held_cen !== 1'b0 || (held_wen !== 1'b0 && held_wen !== 1'b1) || (^held_a) === 1'bx || (^held_code) === 1'bx) begin
            // An access that may or may not have taken place can have
            // written any word.
            if (held_wen !== 1'b1)
                for (int row = 0; row < 16; row++)
                    word[row] = 'x;
            q <= #(T_OPEN_LEFT) 'x;
            return;
        end

        if (held_wen == 1'b0) begin
            pass = width(held_code) > W_WRITE;
            word[held_a] = pass ? held_d : 'x;
        end else begin
            pass = le_close(held_code) > T_LATCH;
            q_next = pass ? word[held_a] : 'x;
            q <= #(T_OPEN_LEFT) 'x;
            q <= #(T_ACCESS_LEFT) q_next;
        end
    endtask

endmodule
