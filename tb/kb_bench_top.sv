// ============================================================================
// kb_bench_top.sv    calibration logic and march checker for d_cosim
// ============================================================================
//
// d_cosim takes one input and one output vector, and its node lists run
// from the most significant bit down: [q15 .. q0 rst_n clk] and
// [done march .. cen].
//
//   din    signal      dout   signal
//   0      clk         0      m_cen
//   1      rst_n       1      m_wen
//   17:2   m_q[15:0]   5:2    m_a[3:0]
//                      21:6   m_d[15:0]
//                      24:22  m_code[2:0]
//                      25     busy
//                      26     cal_fail
//                      27     march
//                      28     done, on the falling edge

`timescale 1ns/1ps

module kb_bench_top #(
    parameter int CYCLE_CAP = 140
) (
    input  wire  [17:0] din,
    output logic [28:0] dout
);

    localparam int MARCH_STEPS = 64;
    localparam int READS       = 32;
    localparam int BITS_READ   = READS * 16;

    typedef enum logic [1:0] {
        BENCH_CAL,
        BENCH_MARCH,
        BENCH_SWEEP
    } bench_t;

    // ------------------------------------------------------------------------
    // Bridges and state machine
    // ------------------------------------------------------------------------

    logic        clk, rst_n;
    logic [15:0] m_q;

    assign clk   = din[0];
    assign rst_n = din[1];
    assign m_q   = din[17:2];

    logic        u_cen, u_wen, sweep_req;
    logic [3:0]  u_a;
    logic [15:0] u_d, u_q;
    logic        m_cen, m_wen, busy, cal_fail;
    logic [3:0]  m_a;
    logic [15:0] m_d;
    logic [2:0]  m_code;
    logic [7:0]  sweep_map;
    logic        march, done;

    kb_cal_fsm fsm (
        .clk       (clk),
        .rst_n     (rst_n),
        .u_cen     (u_cen),
        .u_wen     (u_wen),
        .u_a       (u_a),
        .u_d       (u_d),
        .sweep_req (sweep_req),
        .m_q       (m_q),
        .m_cen     (m_cen),
        .m_wen     (m_wen),
        .m_a       (m_a),
        .m_d       (m_d),
        .m_code    (m_code),
        .u_q       (u_q),
        .busy      (busy),
        .cal_fail  (cal_fail),
        .sweep_map (sweep_map)
    );

    // The bench gates its clock with done, so the copy that leaves here
    // changes while the clock is low and never cuts a pulse short.
    logic done_low;

    always @(negedge clk or negedge rst_n)
        if (!rst_n)
            done_low <= 1'b0;
        else
            done_low <= done;

    assign dout = {done_low, march, cal_fail, busy, m_code, m_d, m_a, m_wen, m_cen};

    // ------------------------------------------------------------------------
    // March sequence
    // ------------------------------------------------------------------------
    // Checkerboard to all words, then up: read each word and write its
    // inverse, then down: read every inverse. Two words that share a row
    // disagree on the up pass, whichever of them the decoder favours. A read
    // drives D with the inverse of the word it expects, so a write word line
    // that opens in a read overwrites the word.

    // The deck may write word_order.txt into the run folder. A number N there
    // makes the march visit the words in the order of the address XOR N, so
    // a run can be repeated under a changed stimulus with the same checks.
    logic [3:0] word_order;

    initial begin
        integer file, order;
        word_order = 4'd0;
        file = $fopen("word_order.txt", "r");
        if (file != 0) begin
            if ($fscanf(file, "%d", order) != 1 || $isunknown(order) || order < 0 || order > 15)
                $fatal(1, "word_order.txt holds no word order from 0 to 15");
            word_order = 4'(order);
            $fclose(file);
        end
        $display("");
        $display("word_order = %0d", word_order);
    end

    function automatic logic [15:0] checkerboard(input logic [3:0] word);
        return word[0] ? 16'h5555 : 16'hAAAA;
    endfunction

    function automatic int unsigned bit_misses(input logic [15:0] seen, input logic [15:0] want);
        int unsigned count;
        count = 0;
        for (int b = 0; b < 16; b++)
            if (seen[b] !== want[b])
                count++;
        return count;
    endfunction

    bench_t      state;
    logic [6:0]  step;
    logic        pipe1_read, pipe2_read;
    logic [15:0] pipe1_want, pipe2_want;

    logic [6:0]  pass_step;
    logic [3:0]  march_word;
    logic        march_read;
    logic [15:0] march_data;

    always @* begin
        march_read = 1'b0;
        pass_step  = '0;
        if (step < 7'd16) begin
            march_word = step[3:0] ^ word_order;
            march_data = checkerboard(march_word);
        end else if (step < 7'd48) begin
            pass_step  = step - 7'd16;
            march_word = pass_step[4:1] ^ word_order;
            march_read = !pass_step[0];
            march_data = march_read ? checkerboard(march_word) : ~checkerboard(march_word);
        end else begin
            pass_step  = step - 7'd48;
            march_word = (4'd15 - pass_step[3:0]) ^ word_order;
            march_read = 1'b1;
            march_data = ~checkerboard(march_word);
        end
    end

    // User side changes on the falling edge, like the state machine
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= BENCH_CAL;
            step       <= '0;
            u_cen      <= 1'b1;
            u_wen      <= 1'b1;
            u_a        <= '0;
            u_d        <= '0;
            sweep_req  <= 1'b0;
            march      <= 1'b0;
            pipe1_read <= 1'b0;
            pipe2_read <= 1'b0;
            pipe1_want <= '0;
            pipe2_want <= '0;
        end else begin
            pipe2_read <= pipe1_read;
            pipe2_want <= pipe1_want;
            pipe1_read <= 1'b0;

            u_cen <= 1'b1;
            u_wen <= 1'b1;

            // The first march write goes out on the edge that sees busy low
            if (done) begin
                march     <= 1'b0;
                sweep_req <= 1'b0;
            end else if (state == BENCH_MARCH || (state == BENCH_CAL && !busy)) begin
                state      <= BENCH_MARCH;
                u_cen      <= 1'b0;
                u_wen      <= march_read;
                u_a        <= march_word;
                u_d        <= march_read ? ~march_data : march_data;
                pipe1_read <= march_read;
                pipe1_want <= march_data;
                march      <= 1'b1;
                step       <= step + 7'd1;

                // The request goes out with the last access, so the sweep
                // starts on the next falling edge.
                if (step == 7'(MARCH_STEPS - 1)) begin
                    state     <= BENCH_SWEEP;
                    sweep_req <= 1'b1;
                end
            end else if (state == BENCH_SWEEP) begin
                march <= 1'b0;
                if (busy)
                    sweep_req <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Q in write and deselected cycles
    // ------------------------------------------------------------------------
    // Q must hold the last read word until the next read. The access type is
    // the one that the macro took at the last rising edge.

    logic        cycle_read;
    logic [15:0] q_last;
    int unsigned q_write_changes;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle_read <= 1'b0;
        else
            cycle_read <= !m_cen && m_wen;

    initial q_write_changes = 0;

    always @(posedge rst_n)
        q_last = m_q;

    always @(m_q) begin
        if (rst_n === 1'b1 && !done && !cycle_read)
            q_write_changes += bit_misses(m_q, q_last);
        q_last = m_q;
    end

    // ------------------------------------------------------------------------
    // Check and report
    // ------------------------------------------------------------------------

    function automatic string phase_name(input bench_t phase);
        case (phase)
            BENCH_CAL:   return "calibration";
            BENCH_MARCH: return "march";
            default:     return "sweep";
        endcase
    endfunction

    logic [7:0]  edges;
    logic [9:0]  misses;
    logic [5:0]  reads;
    logic        cal_seen, sweep_seen;
    logic [7:0]  cal_cycles;
    logic [2:0]  cal_code;
    logic        cal_failed;
    int unsigned bit_errors, bench_cycles;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges      <= '0;
            misses     <= '0;
            reads      <= '0;
            cal_seen   <= 1'b0;
            sweep_seen <= 1'b0;
            cal_cycles <= '0;
            cal_code   <= '0;
            cal_failed <= 1'b0;
            done       <= 1'b0;
            bit_errors   = 0;
            bench_cycles = 0;
        end else if (!done) begin
            if (edges != 8'hFF)
                edges <= edges + 8'd1;

            // progress for whoever follows the log
            if (edges % 8'd10 == 8'd0)
                $display("progress: cycle %0d of at most %0d, %s", edges, CYCLE_CAP, phase_name(state));

            if (pipe2_read) begin
                misses <= misses + 10'(bit_misses(u_q, pipe2_want));
                reads  <= reads + 6'd1;
            end

            if (!cal_seen && !busy) begin
                cal_seen   <= 1'b1;
                cal_cycles <= edges;
                cal_code   <= m_code;
                cal_failed <= cal_fail;
            end

            if (state == BENCH_SWEEP && busy)
                sweep_seen <= 1'b1;

            if ((sweep_seen && !busy) || int'(edges) + 1 >= CYCLE_CAP) begin
                if (sweep_seen && !busy)
                    bit_errors = misses + 16 * (READS - reads);
                else
                    bit_errors = BITS_READ;
                bench_cycles = int'(edges) + 1;
                // A calibration that never ended reports the cycles so far
                // and a failure, so that no figure of it can pass. The empty
                // line ends ngspice's progress line, which closes with a
                // carriage return only.
                $display("");
                $display("bit_errors = %0d", bit_errors);
                $display("cal_cycles = %0d", cal_seen ? int'(cal_cycles) : bench_cycles);
                $display("code = %0d", cal_seen ? cal_code : m_code);
                $display("cal_fail = %0d", cal_seen ? cal_failed : 1'b1);
                $display("sweep_map = %0d", sweep_map);
                $display("bench_cycles = %0d", bench_cycles);
                $display("q_write_changes = %0d", q_write_changes);
                done <= 1'b1;
            end
        end
    end

endmodule
