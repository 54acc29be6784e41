// ============================================================================
// kb_reset_check.sv    unknown outputs of the calibration logic after reset
// ============================================================================

`timescale 1ns/1ps

module kb_reset_check;

    localparam int CYCLES = 120;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        u_cen, u_wen, sweep_req;
    logic [3:0]  u_a;
    logic [15:0] u_d, m_q;

    logic        m_cen, m_wen, busy, cal_fail;
    logic [3:0]  m_a;
    logic [15:0] m_d, u_q;
    logic [2:0]  m_code;
    logic [7:0]  sweep_map;

    kb_cal_fsm dut (.*);

    always #10 clk = ~clk;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Every register starts unknown. Reset is asserted from the first instant
    // and released after three cycles, while the inputs take fixed-seed
    // random but known values on every falling edge.

    int seed = 20261224;

    always @(negedge clk) begin
        u_cen     <= $urandom(seed) % 2;
        u_wen     <= $urandom(seed) % 2;
        u_a       <= $urandom(seed);
        u_d       <= $urandom(seed);
        m_q       <= $urandom(seed);
        sweep_req <= ($urandom(seed) % 16) == 0;
    end

    initial begin
        u_cen = 1'b1; u_wen = 1'b1; u_a = '0; u_d = '0; m_q = '0; sweep_req = 1'b0;
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #60 rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Check
    // ------------------------------------------------------------------------
    // Outputs are sampled just before each rising edge, from the first edge
    // inside reset on. A bit counts once for each edge at which it is unknown.

    int unknown = 0;
    int edges   = 0;

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count = 0;
        for (int b = 0; b < width; b++)
            if (value[b] !== 1'b0 && value[b] !== 1'b1)
                count++;
        return count;
    endfunction

    always @(posedge clk) begin
        #9;
        unknown += unknown_bits({m_cen, m_wen, m_a, m_d, m_code, busy, cal_fail}, 26);
        unknown += unknown_bits({u_q, sweep_map}, 24);
        edges++;
        if (edges == CYCLES) begin
            $display("unknown_outputs = %0d", unknown);
            $display("reset_cycles = %0d", edges);
            $finish;
        end
    end

endmodule
