// ============================================================================
// kb_cal_fsm.sv    word-line pulse calibration and sweep controller
// ============================================================================

`timescale 1ns/1ps

module kb_cal_fsm (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        u_cen,
    input  logic        u_wen,
    input  logic [3:0]  u_a,
    input  logic [15:0] u_d,
    input  logic        sweep_req,
    input  logic [15:0] m_q,

    output logic        m_cen,
    output logic        m_wen,
    output logic [3:0]  m_a,
    output logic [15:0] m_d,
    output logic [2:0]  m_code,
    output logic [15:0] u_q,
    output logic        busy,
    output logic        cal_fail,
    output logic [7:0]  sweep_map
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [15:0] PATTERN   = 16'hA5C3;
    localparam logic [3:0]  CAL_ROW   = 4'd15;
    localparam logic [2:0]  CODE_MAX  = 3'd7;
    localparam logic [5:0]  LAST_SLOT = 6'd32;
    localparam logic [5:0]  IDLE_SLOT = 6'd33;

    typedef enum logic [2:0] {
        MODE_START,
        MODE_SEARCH,
        MODE_VERIFY,
        MODE_IDLE,
        MODE_SWEEP
    } mode_t;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    // Falling-edge domain
    logic        sync_meta, sync_run;
    mode_t       mode;
    logic [5:0]  slot;
    logic        fsm_cen, fsm_wen;
    logic [15:0] fsm_d;
    logic [2:0]  code_reg;
    logic [2:0]  chosen;
    logic        first_ok;
    logic        req_seen, req_pending;

    // Access in flight, one and two falling edges old
    logic        pipe1_read, pipe1_last, pipe1_inv;
    logic [2:0]  pipe1_code;
    logic        pipe2_read, pipe2_last, pipe2_inv;
    logic [2:0]  pipe2_code;

    // Read data, taken on the falling edge
    logic [15:0] q_sample;

    // ------------------------------------------------------------------------
    // Port ownership
    // ------------------------------------------------------------------------
    // The user port is a plain multiplexer, so its setup and hold are to the
    // macro's own rising edge. Only the state machine's drive is registered.
    // The code changes on the falling edge that issues the access it is meant
    // for, and the macro captures it on the rising edge with the address, so
    // a pulse that runs past the falling edge keeps its own code.

    assign m_cen  = busy ? fsm_cen : u_cen;
    assign m_wen  = busy ? fsm_wen : u_wen;
    assign m_a    = busy ? CAL_ROW : u_a;
    assign m_d    = busy ? fsm_d   : u_d;
    assign m_code = code_reg;
    assign u_q    = m_q;

    // ------------------------------------------------------------------------
    // Read data capture
    // ------------------------------------------------------------------------
    // A read issued on a falling edge is captured by the macro on the next
    // rising edge, and its Q is taken on the falling edge after that, 10 ns
    // into the access. Q then holds until the next read opens the latch, so
    // the hold of q_sample does not rest on the macro's fastest Q.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            q_sample <= '0;
        else
            q_sample <= m_q;
    end

    // ------------------------------------------------------------------------
    // Slot decode
    // ------------------------------------------------------------------------
    // Slot 0 writes the inverse pattern at the longest code. Slots 1 to 32
    // step the codes, four accesses each: pattern write, read, inverse write,
    // read. Slot 33 is left idle while the last read is judged.

    logic [4:0] slot_step;
    logic [2:0] slot_code;
    logic [1:0] slot_phase;

    assign slot_step  = slot[4:0] - 5'd1;
    assign slot_code  = slot_step[4:2];
    assign slot_phase = slot_step[1:0];

    // ------------------------------------------------------------------------
    // Read judgement
    // ------------------------------------------------------------------------
    // The access in pipe2 was issued two falling edges ago, so its Q is the
    // one taken on the falling edge before. An unknown Q fails.

    logic q_match, judge_first, judge_last, code_pass;

    always_comb begin
        if (q_sample == (pipe2_inv ? ~PATTERN : PATTERN))
            q_match = 1'b1;
        else
            q_match = 1'b0;
    end

    assign judge_first = pipe2_read && !pipe2_last;
    assign judge_last  = pipe2_read &&  pipe2_last;
    assign code_pass   = first_ok && q_match;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    mode_t      mode_next;
    logic [5:0] slot_next;
    logic       issue, finish, final_fail, start_sweep;
    logic [2:0] final_code;

    assign start_sweep = (mode == MODE_IDLE) && (req_pending || (sweep_req && !req_seen));

    always_comb begin
        mode_next  = mode;
        slot_next  = slot;
        issue      = 1'b0;
        finish     = 1'b0;
        final_code = code_reg;
        final_fail = cal_fail;

        case (mode)
            MODE_START: begin
                if (sync_run) begin
                    mode_next = MODE_SEARCH;
                    slot_next = '0;
                    issue     = 1'b1;
                end
            end

            // The next code's write is already out when a code's last read
            // is judged, and it is the first access of the verification.
            MODE_SEARCH: begin
                if (judge_last && code_pass && pipe2_code != CODE_MAX) begin
                    mode_next = MODE_VERIFY;
                end else if (judge_last && (code_pass || pipe2_code == CODE_MAX)) begin
                    finish     = 1'b1;
                    final_code = CODE_MAX;
                    final_fail = 1'b1;
                end
                if (!finish && slot != IDLE_SLOT) begin
                    slot_next = slot + 6'd1;
                    issue     = (slot != LAST_SLOT);
                end
            end

            MODE_VERIFY: begin
                if (judge_last) begin
                    finish     = 1'b1;
                    final_code = code_pass ? chosen : CODE_MAX;
                    final_fail = !code_pass;
                end else if (slot_code == chosen && slot_phase != 2'd3) begin
                    slot_next = slot + 6'd1;
                    issue     = 1'b1;
                end
            end

            MODE_SWEEP: begin
                if (judge_last && pipe2_code == CODE_MAX) begin
                    finish     = 1'b1;
                    final_code = chosen;
                end else if (slot != IDLE_SLOT) begin
                    slot_next = slot + 6'd1;
                    issue     = (slot != LAST_SLOT);
                end
            end

            MODE_IDLE: begin
                if (start_sweep) begin
                    mode_next = MODE_SWEEP;
                    slot_next = '0;
                    issue     = 1'b1;
                end
            end

            default: mode_next = MODE_IDLE;
        endcase

        if (finish)
            mode_next = MODE_IDLE;
    end

    // Access of the slot being issued
    logic [4:0] issue_step;
    logic       issue_first, issue_write, issue_inv, issue_last;
    logic [2:0] issue_code;

    assign issue_step  = slot_next[4:0] - 5'd1;
    assign issue_first = (slot_next == 6'd0);
    assign issue_write = issue_first || !issue_step[0];
    assign issue_inv   = issue_first ||  issue_step[1];
    assign issue_last  = !issue_first && (issue_step[1:0] == 2'd3);
    assign issue_code  = issue_first ? CODE_MAX : issue_step[4:2];

    // ------------------------------------------------------------------------
    // Sequencer registers
    // ------------------------------------------------------------------------

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_meta   <= 1'b0;
            sync_run    <= 1'b0;
            mode        <= MODE_START;
            slot        <= '0;
            busy        <= 1'b1;
            cal_fail    <= 1'b0;
            sweep_map   <= '0;
            fsm_cen     <= 1'b1;
            fsm_wen     <= 1'b1;
            fsm_d       <= '0;
            code_reg    <= CODE_MAX;
            chosen      <= CODE_MAX;
            first_ok    <= 1'b0;
            req_seen    <= 1'b0;
            req_pending <= 1'b0;
            pipe1_read  <= 1'b0;
            pipe1_last  <= 1'b0;
            pipe1_inv   <= 1'b0;
            pipe1_code  <= '0;
            pipe2_read  <= 1'b0;
            pipe2_last  <= 1'b0;
            pipe2_inv   <= 1'b0;
            pipe2_code  <= '0;
        end else begin
            // Reset release synchroniser
            sync_meta <= 1'b1;
            sync_run  <= sync_meta;

            mode      <= mode_next;
            slot      <= slot_next;

            // Sweep request edge, held until the port is free
            req_seen <= sweep_req;
            if (start_sweep)
                req_pending <= 1'b0;
            else if (sweep_req && !req_seen)
                req_pending <= 1'b1;

            if (judge_first)
                first_ok <= q_match;

            if (mode == MODE_SEARCH && mode_next == MODE_VERIFY)
                chosen <= pipe2_code + 3'd1;

            if (mode == MODE_SWEEP && judge_last)
                sweep_map[pipe2_code] <= code_pass;

            if (start_sweep) begin
                busy      <= 1'b1;
                sweep_map <= '0;
            end

            if (finish) begin
                busy     <= 1'b0;
                cal_fail <= final_fail;
                chosen   <= final_code;
            end

            // Macro drive
            pipe2_read <= pipe1_read;
            pipe2_last <= pipe1_last;
            pipe2_inv  <= pipe1_inv;
            pipe2_code <= pipe1_code;

            if (issue) begin
                fsm_cen    <= 1'b0;
                fsm_wen    <= !issue_write;
                // A read drives the inverse of the word it expects, so a
                // write word line that opens in a read corrupts the word.
                fsm_d      <= (issue_inv ^ !issue_write) ? ~PATTERN : PATTERN;
                code_reg   <= issue_code;
                pipe1_read <= !issue_write;
                pipe1_last <= issue_last;
                pipe1_inv  <= issue_inv;
                pipe1_code <= issue_code;
            end else begin
                fsm_cen    <= 1'b1;
                fsm_wen    <= 1'b1;
                pipe1_read <= 1'b0;
                pipe1_last <= 1'b0;
                pipe1_inv  <= 1'b0;
                pipe1_code <= '0;
                if (finish)
                    code_reg <= final_code;
            end
        end
    end

endmodule
