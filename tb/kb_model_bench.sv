// ============================================================================
// kb_model_bench.sv    calibration and march on the macro model
// ============================================================================

`timescale 1ns/1ps

module kb_model_bench;

    // ------------------------------------------------------------------------
    // Clock, reset and the macro bench's own logic
    // ------------------------------------------------------------------------
    // kb_bench_top holds the state machine and the march checker that the
    // transistor macro bench runs in d_cosim, so the model sees the same
    // sequence. Reset is released 5 ns before the fourth rising edge, as in
    // the macro bench. The model's parameters are set by defparams in a
    // second top-level module that the model bench writes.

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [17:0] din;
    logic [28:0] dout;
    logic [15:0] q;

    always #10 clk = ~clk;
    initial #65 rst_n = 1'b1;

    assign din = {q, rst_n, clk};

    kb_bench_top #(.CYCLE_CAP(140)) bench (.din(din), .dout(dout));

    kb_macro_model macro (
        .clk  (clk),
        .cen  (dout[0]),
        .wen  (dout[1]),
        .a    (dout[5:2]),
        .d    (dout[21:6]),
        .code (dout[24:22]),
        .q    (q)
    );

    // ------------------------------------------------------------------------
    // Read access of the march
    // ------------------------------------------------------------------------
    // CLK to the last change of Q in each read that the user port makes,
    // taken as the macro bench takes it on the transistors.

    realtime read_edge, access, worst_access;
    logic    in_read;

    initial begin
        in_read      = 1'b0;
        worst_access = 0.0;
    end

    always @(posedge clk) begin
        in_read = (dout[0] === 1'b0) && (dout[1] === 1'b1) && (dout[25] === 1'b0) && (dout[27] === 1'b1);
        read_edge = $realtime;
    end

    always @(q) begin
        if (in_read) begin
            access = $realtime - read_edge;
            if (access > worst_access)
                worst_access = access;
        end
    end

    // ------------------------------------------------------------------------
    // End
    // ------------------------------------------------------------------------

    always @(posedge clk) begin
        if (dout[28] === 1'b1) begin
            $display("access_ns = %0.4f", worst_access);
            $finish;
        end
    end

    initial begin
        #4000;
        $display("model bench: the march did not end in 4 us");
        $finish;
    end

endmodule
