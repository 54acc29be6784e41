// ============================================================================
// kb_logic_top.sv    calibration logic on the macro model
// ============================================================================

`timescale 1ns/1ps

module kb_logic_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        u_cen,
    input  logic        u_wen,
    input  logic [3:0]  u_a,
    input  logic [15:0] u_d,
    input  logic        sweep_req,
    output logic [15:0] u_q,
    output logic        busy,
    output logic        cal_fail,
    output logic [7:0]  sweep_map,
    output logic        m_cen,
    output logic        m_wen,
    output logic [3:0]  m_a,
    output logic [15:0] m_d,
    output logic [2:0]  m_code
);

    logic [15:0] m_q;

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

    kb_macro_model macro (
        .clk  (clk),
        .cen  (m_cen),
        .wen  (m_wen),
        .a    (m_a),
        .d    (m_d),
        .code (m_code),
        .q    (m_q)
    );

endmodule
