// =============================================================================
// orodic_run.sv    One conversion of the model with the controller
// =============================================================================

`timescale 1ns / 1ps

module orodic_run;

    // -------------------------------------------------------------------------
    // Clock, reset and power-down as the chain bench gives them
    // -------------------------------------------------------------------------
    // Rising CLK edges fall on multiples of 625 ns and the probe peaks on
    // every 16th. PD falls at 9 us unless +pd_fall_ns moves it, so that frame
    // count 0 is the edge at 10 us.
    localparam real CLOCK_NS   = 625.0;
    localparam int  MAX_CLOCKS = 2048;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    real  pd_fall_ns = 9000.0;

    initial begin
        real given;
        if ($value$plusargs("pd_fall_ns=%f", given))
            pd_fall_ns = given;
        #(2000.0) rst_n = 1'b1;
        #(pd_fall_ns - 2000.0) pd = 1'b0;
    end

    initial begin
        #(CLOCK_NS/2.0);
        forever #(CLOCK_NS/2.0) clk = !clk;
    end

    // -------------------------------------------------------------------------
    // Controller and model
    // -------------------------------------------------------------------------
    logic       cmp, pda_n, park_n, tot, c1_n, trk, samp, top_n, cmpclk;
    logic       chop, az1, az2, valid;
    logic [9:0] ref_sel, cm_n, code;

    orodic_ctrl controller (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp),
        .pda_n(pda_n), .park_n(park_n), .tot(tot), .c1_n(c1_n), .trk(trk),
        .samp(samp), .top_n(top_n), .cmpclk(cmpclk), .chop(chop),
        .az1(az1), .az2(az2), .ref_sel(ref_sel), .cm_n(cm_n),
        .code(code), .valid(valid)
    );

    orodic_model model (
        .pda_n(pda_n), .park_n(park_n), .tot(tot), .c1_n(c1_n), .trk(trk),
        .samp(samp), .top_n(top_n), .cmpclk(cmpclk), .ref_sel(ref_sel),
        .cmp(cmp)
    );

    // -------------------------------------------------------------------------
    // First code
    // -------------------------------------------------------------------------
    initial begin
        repeat (MAX_CLOCKS) @(posedge clk);
        $fatal(1, "model: no code within %0d clocks", MAX_CLOCKS);
    end

    always @(posedge clk) begin
        if (valid) begin
            $display("code = %0d", code);
            $display("code_real = %.4f", model.code_real);
            $display("vref_mv = %.4f", model.vref*1.0e3);
            $display("vin_mv = %.4f", model.vin*1.0e3);
            $display("valid_us = %.4f", $realtime/1.0e3);
            $finish;
        end
    end

endmodule
