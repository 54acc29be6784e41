// ============================================================================
// kb_fsm_smoke.sv    Icarus self-check of calibration logic and checker
// ============================================================================

`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// Behavioural macro
// ----------------------------------------------------------------------------
// Inputs are taken on the rising edge. A read's Q goes unknown 1 ns later
// and is valid 8 ns after the edge, so a compare taken one edge early or
// late sees X, and Q holds through writes. A code whose bit in pass_map is
// clear fails in the way fail_mode selects. WRITE_IN_READ models a write
// word line that opens in a read and wins over the read, and Q_IN_WRITES a
// latch that opens in every access.

module kb_smoke_macro #(
    parameter logic [7:0] PASS_MAP   = 8'hFF,
    parameter int         ALIAS_FROM = -1,
    parameter int         ALIAS_TO   = -1,
    parameter int         STUCK_WORD = -1,
    parameter int         STUCK_BIT  = 0,
    parameter bit         DEAD_Q        = 1'b0,
    parameter bit         WRITE_IN_READ = 1'b0,
    parameter bit         Q_IN_WRITES   = 1'b0
) (
    input  logic        clk,
    input  logic        cen,
    input  logic        wen,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [2:0]  code,
    output logic [15:0] q
);

    localparam int READ_FAIL      = 0;
    localparam int WRITE_DROP     = 1;
    localparam int WRITE_ONE_FAIL = 2;

    logic [7:0]  pass_map  = PASS_MAP;
    int          fail_mode = READ_FAIL;
    logic [15:0] word [16];
    int          unknown_inputs = 0;
    int          accesses       = 0;

    task automatic power_up();
        for (int i = 0; i < 16; i++)
            word[i] = 16'h0000;
        // Row 15 wakes up holding the calibration pattern
        word[15] = 16'hA5C3;
    endtask

    initial begin
        power_up();
        q = 16'h0000;
    end

    always @(posedge clk) begin
        if (cen !== 1'b1) begin : access
            int          row;
            logic        good;
            logic [15:0] data;

            accesses++;
            if ((^{cen, wen, a, code}) === 1'bx || (wen === 1'b0 && (^d) === 1'bx))
                unknown_inputs++;

            row  = (int'(a) == ALIAS_FROM) ? ALIAS_TO : int'(a);
            good = pass_map[code];

            if (wen === 1'b0) begin
                if (good || fail_mode == READ_FAIL)
                    word[row] = d;
                else if (fail_mode == WRITE_ONE_FAIL)
                    word[row] = {d[15:1], d[0] & word[row][0]};
                if (row == STUCK_WORD)
                    word[row][STUCK_BIT] = 1'b0;
                if (Q_IN_WRITES)
                    q <= #1 16'hFFFF;
            end else begin
                if (WRITE_IN_READ)
                    word[row] = d;
                data = word[row];
                if (!good && fail_mode == READ_FAIL)
                    data = data ^ 16'h0100;
                q <= #1 16'hxxxx;
                q <= #8 DEAD_Q ? 16'hxxxx : data;
            end
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Testbench
// ----------------------------------------------------------------------------

module kb_fsm_smoke;

    localparam logic [15:0] PATTERN = 16'hA5C3;

    logic clk = 1'b0;
    always #10 clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // Calibration rule written out separately from the state machine
    function automatic logic [3:0] rule(input logic [7:0] map);
        int first;
        first = -1;
        for (int k = 7; k >= 0; k--)
            if (map[k])
                first = k;
        if (first < 0 || first == 7 || !map[first + 1])
            return {1'b1, 3'd7};
        return {1'b0, 3'(first + 1)};
    endfunction

    // Rising edges from a release just after a rising edge to busy falling:
    // two for the reset synchroniser, then four a code up to the guard code's
    // last read and two more until that read is judged.
    function automatic int cal_length(input logic [7:0] map);
        for (int k = 0; k < 7; k++)
            if (map[k])
                return 4 * k + 12;
        return 36;
    endfunction

    // ------------------------------------------------------------------------
    // State machine on its own
    // ------------------------------------------------------------------------

    logic        rst_n = 1'bx;
    initial #1 rst_n = 1'b0;
    logic        u_cen = 1'b1, u_wen = 1'b1, sweep_req = 1'b0;
    logic [3:0]  u_a = '0;
    logic [15:0] u_d = '0;
    logic [15:0] m_q, m_d, u_q;
    logic        m_cen, m_wen, busy, cal_fail;
    logic [3:0]  m_a;
    logic [2:0]  m_code;
    logic [7:0]  sweep_map;

    kb_cal_fsm dut (
        .clk, .rst_n, .u_cen, .u_wen, .u_a, .u_d, .sweep_req, .m_q,
        .m_cen, .m_wen, .m_a, .m_d, .m_code, .u_q, .busy, .cal_fail, .sweep_map
    );

    kb_smoke_macro macro (
        .clk, .cen(m_cen), .wen(m_wen), .a(m_a), .d(m_d), .code(m_code), .q(m_q)
    );

    // Ownership and unknown outputs
    int  foreign_accesses = 0;
    int  unknown_outputs  = 0;
    bit  watch            = 1'b0;
    int  busy_rises       = 0;

    always @(posedge clk) begin
        if (busy && m_cen === 1'b0 && m_a !== 4'd15)
            foreign_accesses++;
    end

    always @(clk) begin
        if (watch && (^{m_cen, m_wen, m_a, m_d, m_code, busy, cal_fail, sweep_map}) === 1'bx)
            unknown_outputs++;
    end

    always @(posedge busy) busy_rises++;

    // Reset, release just after a rising edge or a falling edge, and count
    // the rising edges until busy falls.
    task automatic calibrate(input logic [7:0] map, input int mode, input bit after_fall,
                             output int cycles);
        rst_n = 1'b0;
        watch = 1'b0;
        macro.pass_map  = map;
        macro.fail_mode = mode;
        macro.power_up();
        #1 watch = 1'b1;
        if (after_fall)
            @(negedge clk);
        else
            @(posedge clk);
        #3 rst_n = 1'b1;
        cycles = 0;
        forever begin
            @(posedge clk);
            if (!busy || cycles > 100)
                break;
            cycles++;
        end
    endtask

    task automatic user_write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        u_cen = 1'b0;
        u_wen = 1'b0;
        u_a   = address;
        u_d   = data;
        @(negedge clk);
        u_cen = 1'b1;
        u_wen = 1'b1;
    endtask

    task automatic user_read(input logic [3:0] address, output logic [15:0] data);
        @(negedge clk);
        u_cen = 1'b0;
        u_wen = 1'b1;
        u_a   = address;
        @(negedge clk);
        u_cen = 1'b1;
        @(posedge clk);
        data = u_q;
    endtask

    task automatic wait_idle(output int cycles);
        cycles = 0;
        @(posedge clk);
        while (busy && cycles < 100) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    int worst_cal      = 0;
    bit fsm_finished   = 1'b0;
    bit bench_finished = 1'b0;

    initial begin : fsm_tests
        int          cycles, sweep_cycles, rises;
        logic [3:0]  want;
        logic [15:0] data;
        bit          all_ok;

        // Reset state
        #5;
        watch = 1'b1;
        check("reset: busy high", busy === 1'b1);
        check("reset: macro idle", m_cen === 1'b1);
        check("reset: outputs known",
              (^{m_cen, m_wen, m_a, m_d, m_code, busy, cal_fail, sweep_map}) !== 1'bx);

        // Every map, every failure mode, both release phases
        for (int mode = 0; mode < 3; mode++) begin
            for (int map = 0; map < 256; map++) begin
                calibrate(8'(map), mode, map[6], cycles);
                want   = rule(8'(map));
                all_ok = (m_code == want[2:0]) && (cal_fail == want[3]) && !busy;
                if (!all_ok)
                    $display("  map %02h mode %0d: code %0d fail %0d, rule %0d %0d",
                             map, mode, m_code, cal_fail, want[2:0], want[3]);
                check($sformatf("calibration map %02h mode %0d", map, mode), all_ok);
                check($sformatf("cal_cycles map %02h mode %0d", map, mode),
                      cycles == cal_length(8'(map)) + int'(map[6]) && cycles <= 64);
                if (cycles > worst_cal)
                    worst_cal = cycles;
            end
        end
        $display("calibration: worst cal_cycles = %0d", worst_cal);

        // The four maps of the review, by name
        calibrate(8'h00, 0, 1'b0, cycles);
        check("0x00: code 7 and cal_fail", m_code == 3'd7 && cal_fail);
        calibrate(8'h80, 0, 1'b0, cycles);
        check("0x80: code 7 and cal_fail", m_code == 3'd7 && cal_fail);
        calibrate(8'hE0, 0, 1'b0, cycles);
        check("0xE0: code 6", m_code == 3'd6 && !cal_fail);
        $display("calibration: 0xE0 takes %0d cycles", cycles);
        calibrate(8'hE8, 0, 1'b0, cycles);
        check("0xE8: guard fails, code 7 and cal_fail", m_code == 3'd7 && cal_fail);

        // Reset in the middle of calibration
        calibrate(8'hE0, 0, 1'b0, cycles);
        rst_n = 1'b0;
        macro.power_up();
        @(posedge clk);
        #3 rst_n = 1'b1;
        repeat (17) @(posedge clk);
        #4 rst_n = 1'b0;
        #1;
        check("reset during calibration: busy high", busy === 1'b1);
        check("reset during calibration: macro idle", m_cen === 1'b1);
        check("reset during calibration: code 7", m_code === 3'd7);
        macro.pass_map = 8'hF0;
        @(posedge clk);
        #3 rst_n = 1'b1;
        cycles = 0;
        forever begin
            @(posedge clk);
            if (!busy || cycles > 100)
                break;
            cycles++;
        end
        check("reset during calibration: restarts", m_code == 3'd5 && !cal_fail);
        check("reset during calibration: cycles", cycles <= 64);

        // Sweep between user accesses
        calibrate(8'hE0, 0, 1'b0, cycles);
        user_write(4'd3, 16'h1234);
        user_write(4'd15, 16'hBEEF);
        user_read(4'd3, data);
        check("user read before sweep", data === 16'h1234);
        user_read(4'd15, data);
        check("user word 15 before sweep", data === 16'hBEEF);

        foreign_accesses = 0;
        rises = busy_rises;
        @(negedge clk);
        sweep_req = 1'b1;
        @(negedge clk);
        sweep_req = 1'b0;
        // A user that ignores busy must not reach the macro
        u_cen = 1'b0;
        u_wen = 1'b0;
        u_a   = 4'd3;
        u_d   = 16'hDEAD;
        #1 check("sweep: busy rises", busy === 1'b1);
        repeat (10) @(negedge clk);
        u_cen = 1'b1;
        u_wen = 1'b1;
        wait_idle(sweep_cycles);
        $display("sweep: %0d cycles with busy high", sweep_cycles + 11);
        check("sweep: one sweep", busy_rises == rises + 1);
        check("sweep: map recorded", sweep_map == 8'hE0);
        check("sweep: code restored", m_code == 3'd6);
        check("sweep: cal_fail kept", cal_fail == 1'b0);
        check("sweep: port owned", foreign_accesses == 0);
        check("sweep: word 15 overwritten", macro.word[15] == ~PATTERN);
        check("sweep: word 3 kept", macro.word[3] == 16'h1234);
        user_read(4'd3, data);
        check("user read after sweep", data === 16'h1234);

        // A sweep of a changed map keeps the chosen code
        macro.pass_map = 8'hF8;
        @(negedge clk);
        sweep_req = 1'b1;
        @(negedge clk);
        sweep_req = 1'b0;
        wait_idle(sweep_cycles);
        check("sweep 0xF8: map recorded", sweep_map == 8'hF8);
        check("sweep 0xF8: code kept", m_code == 3'd6);

        // Row 15 left holding the pattern, with writes of 1 failing in bit 0
        macro.pass_map  = 8'hE0;
        macro.fail_mode = 2;
        user_write(4'd15, PATTERN);
        @(negedge clk);
        sweep_req = 1'b1;
        @(negedge clk);
        sweep_req = 1'b0;
        wait_idle(sweep_cycles);
        check("sweep after pattern in row 15: map", sweep_map == 8'hE0);
        macro.fail_mode = 0;

        // A level held high runs one sweep only
        rises = busy_rises;
        @(negedge clk);
        sweep_req = 1'b1;
        repeat (100) @(posedge clk);
        check("held request: one sweep", busy_rises == rises + 1 && !busy);
        @(negedge clk);
        sweep_req = 1'b0;
        @(negedge clk);
        sweep_req = 1'b1;
        @(negedge clk);
        sweep_req = 1'b0;
        wait_idle(sweep_cycles);
        check("held request: next edge sweeps again", busy_rises == rises + 2);

        // A request during calibration runs once calibration ends
        rst_n = 1'b0;
        macro.pass_map = 8'hE0;
        macro.power_up();
        @(posedge clk);
        #3 rst_n = 1'b1;
        rises = busy_rises;
        repeat (5) @(negedge clk);
        sweep_req = 1'b1;
        @(negedge clk);
        sweep_req = 1'b0;
        repeat (120) @(posedge clk);
        check("request during calibration: sweep runs", busy_rises == rises + 1 && sweep_map == 8'hE0);
        check("request during calibration: code", m_code == 3'd6 && !busy);

        check("no unknown output", unknown_outputs == 0);
        check("macro inputs known", macro.unknown_inputs == 0);
        fsm_finished = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Bench checker with a behavioural macro
    // ------------------------------------------------------------------------

    `define BENCH(NAME, CAP, RELEASE, MAP, FROM, TO, WORD, BIT, DEAD, WIR, QW) \
        logic        NAME``_rst_n = 1'bx; \
        logic [15:0] NAME``_q; \
        logic [28:0] NAME``_dout; \
        initial begin #1 NAME``_rst_n = 1'b0; #(RELEASE - 1) NAME``_rst_n = 1'b1; end \
        kb_bench_top #(.CYCLE_CAP(CAP)) NAME ( \
            .din ({NAME``_q, NAME``_rst_n, clk}), \
            .dout(NAME``_dout) \
        ); \
        kb_smoke_macro #( \
            .PASS_MAP(MAP), .ALIAS_FROM(FROM), .ALIAS_TO(TO), \
            .STUCK_WORD(WORD), .STUCK_BIT(BIT), .DEAD_Q(DEAD), \
            .WRITE_IN_READ(WIR), .Q_IN_WRITES(QW) \
        ) NAME``_macro ( \
            .clk(clk), .cen(NAME``_dout[0]), .wen(NAME``_dout[1]), .a(NAME``_dout[5:2]), \
            .d(NAME``_dout[21:6]), .code(NAME``_dout[24:22]), .q(NAME``_q) \
        );

    `BENCH(bench_good,    160, 43, 8'hF0, -1, -1, -1, 0, 1'b0, 1'b0, 1'b0)
    `BENCH(bench_slow,    160, 53, 8'hC0, -1, -1, -1, 0, 1'b0, 1'b0, 1'b0)
    `BENCH(bench_slow2,   160, 43, 8'hC0, -1, -1, -1, 0, 1'b0, 1'b0, 1'b0)
    `BENCH(bench_alias,   160, 43, 8'hF0, 13,  5, -1, 0, 1'b0, 1'b0, 1'b0)
    `BENCH(bench_stuck,   160, 43, 8'hF0, -1, -1,  9, 7, 1'b0, 1'b0, 1'b0)
    `BENCH(bench_nopass,  160, 43, 8'h00, -1, -1, -1, 0, 1'b0, 1'b0, 1'b0)
    `BENCH(bench_dead,    160, 43, 8'hFF, -1, -1, -1, 0, 1'b1, 1'b0, 1'b0)
    `BENCH(bench_capped,   50, 43, 8'hF0, -1, -1, -1, 0, 1'b0, 1'b0, 1'b0)
    `BENCH(bench_fast,    160, 43, 8'hFF, -1, -1, -1, 0, 1'b0, 1'b0, 1'b0)
    `BENCH(bench_wwl,     160, 43, 8'hF0, -1, -1, -1, 0, 1'b0, 1'b1, 1'b0)
    `BENCH(bench_qwrite,  160, 43, 8'hF0, -1, -1, -1, 0, 1'b0, 1'b0, 1'b1)

    int march_high = 0;
    always @(posedge clk)
        if (bench_good_dout[27])
            march_high++;

    initial begin : bench_tests
        int  worst;
        #(200 * 20 + 100);

        check("bench good: done", bench_good.done === 1'b1);
        check("bench good: no bit errors", bench_good.bit_errors == 0);
        check("bench fast: no bit errors", bench_fast.bit_errors == 0);
        check("bench fast: 32 reads", bench_fast.reads == 32);
        check("bench fast: code 1", bench_fast.cal_code == 3'd1 && !bench_fast.cal_failed);
        check("bench good: 32 reads", bench_good.reads == 32);
        check("bench good: code 5", bench_good.cal_code == 3'd5 && !bench_good.cal_failed);
        check("bench good: sweep map", bench_good.sweep_map == 8'hF0);
        check("bench good: march high for 64 accesses", march_high == 64);
        check("bench good: word 15 after sweep", bench_good_macro.word[15] == ~PATTERN);
        check("bench good: macro inputs known", bench_good_macro.unknown_inputs == 0);

        check("bench slow: no bit errors", bench_slow.bit_errors == 0 && bench_slow2.bit_errors == 0);
        check("bench slow: code 7 without failure", bench_slow.cal_code == 3'd7 && !bench_slow.cal_failed);
        worst = bench_slow.bench_cycles > bench_slow2.bench_cycles ? bench_slow.bench_cycles
                                                                   : bench_slow2.bench_cycles;
        $display("bench: worst bench_cycles = %0d, cal_cycles = %0d and %0d",
                 worst, bench_slow.cal_cycles, bench_slow2.cal_cycles);
        check("bench slow: within the macro bench's cap", worst < 140);

        check("bench alias: caught", bench_alias.bit_errors > 0);
        check("bench stuck bit: exactly one error", bench_stuck.bit_errors == 1);
        check("bench no pass: errors and cal_fail",
              bench_nopass.bit_errors > 0 && bench_nopass.cal_failed && bench_nopass.cal_code == 3'd7);
        check("bench no pass: empty sweep map", bench_nopass.sweep_map == 8'h00);
        check("bench dead Q: every bit counted", bench_dead.bit_errors == 512);
        check("bench capped: every bit counted", bench_capped.bit_errors == 512);
        check("bench capped: stops at the cap", bench_capped.bench_cycles == 50 && bench_capped.done);
        check("bench good: Q held in writes", bench_good.q_write_changes == 0);
        check("bench write in read: caught",
              bench_wwl.bit_errors > 0 && bench_wwl.cal_failed && bench_wwl.cal_code == 3'd7);
        check("bench Q in writes: counted", bench_qwrite.q_write_changes > 0);
        bench_finished = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Verdict
    // ------------------------------------------------------------------------

    initial begin
        fork
            wait (fsm_finished && bench_finished);
            #(5_000_000) check("finished in time", 1'b0);
        join_any
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
