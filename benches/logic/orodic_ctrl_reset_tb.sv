// =============================================================================
// orodic_ctrl_reset_tb.sv    Unknown controller outputs after RST_N
// =============================================================================

`timescale 1ns / 1ps

module orodic_ctrl_reset_tb;

    localparam real CLOCK_NS   = 625.0;
    localparam int  MAX_CLOCKS = 400;

    `include "orodic_frame.svh"
    localparam int  STARTED    = PARK_END + 4;   // clocks to a started frame

    // -------------------------------------------------------------------------
    // Clock, stopped until started
    // -------------------------------------------------------------------------
    logic ticker   = 1'b0;
    logic clock_on = 1'b0;
    logic clk;

    assign clk = ticker & clock_on;

    initial begin
        #(CLOCK_NS/2.0);
        forever #(CLOCK_NS/2.0) ticker = !ticker;
    end

    initial begin
        repeat (MAX_CLOCKS) @(posedge ticker);
        $display("FAIL bench did not finish within %0d clocks", MAX_CLOCKS);
        $fatal(1, "orodic_ctrl_reset_tb: time-out");
    end

    // -------------------------------------------------------------------------
    // Three controllers from power-up: PD low, PD tied high, PD held high
    // -------------------------------------------------------------------------
    // The comparator input of the sleeping ones is left unknown too. PD of the
    // third is a variable high from its declaration, so no event ever reaches
    // the controller from it, and RST_N alone must put it to sleep.
    logic        rst_n   = 1'b1;
    logic        pd_held = 1'b1;
    logic [41:0] awake_outputs;
    logic [41:0] asleep_outputs;
    logic [41:0] held_outputs;

    orodic_ctrl awake (
        .clk(clk), .rst_n(rst_n), .pd(1'b0), .cmp(1'b0),
        .pda_n(awake_outputs[41]), .park_n(awake_outputs[40]), .tot(awake_outputs[39]),
        .c1_n(awake_outputs[38]), .trk(awake_outputs[37]), .samp(awake_outputs[36]),
        .top_n(awake_outputs[35]), .cmpclk(awake_outputs[34]), .chop(awake_outputs[33]),
        .az1(awake_outputs[32]), .az2(awake_outputs[31]), .valid(awake_outputs[30]),
        .ref_sel(awake_outputs[29:20]), .cm_n(awake_outputs[19:10]), .code(awake_outputs[9:0])
    );

    orodic_ctrl asleep (
        .clk(clk), .rst_n(rst_n), .pd(1'b1), .cmp(1'bx),
        .pda_n(asleep_outputs[41]), .park_n(asleep_outputs[40]), .tot(asleep_outputs[39]),
        .c1_n(asleep_outputs[38]), .trk(asleep_outputs[37]), .samp(asleep_outputs[36]),
        .top_n(asleep_outputs[35]), .cmpclk(asleep_outputs[34]), .chop(asleep_outputs[33]),
        .az1(asleep_outputs[32]), .az2(asleep_outputs[31]), .valid(asleep_outputs[30]),
        .ref_sel(asleep_outputs[29:20]), .cm_n(asleep_outputs[19:10]), .code(asleep_outputs[9:0])
    );

    orodic_ctrl held (
        .clk(clk), .rst_n(rst_n), .pd(pd_held), .cmp(1'bx),
        .pda_n(held_outputs[41]), .park_n(held_outputs[40]), .tot(held_outputs[39]),
        .c1_n(held_outputs[38]), .trk(held_outputs[37]), .samp(held_outputs[36]),
        .top_n(held_outputs[35]), .cmpclk(held_outputs[34]), .chop(held_outputs[33]),
        .az1(held_outputs[32]), .az2(held_outputs[31]), .valid(held_outputs[30]),
        .ref_sel(held_outputs[29:20]), .cm_n(held_outputs[19:10]), .code(held_outputs[9:0])
    );

    // -------------------------------------------------------------------------
    // Unknown bits
    // -------------------------------------------------------------------------
    int unknown = 0;
    int instants = 0;

    function automatic int unknown_bits(input logic [41:0] value);
        int found = 0;
        for (int index = 0; index < 42; index++)
            if (value[index] === 1'bx || value[index] === 1'bz)
                found++;
        return found;
    endfunction

    task automatic count_unknown(input string when);
        int awake_found;
        int asleep_found;
        int held_found;
        awake_found  = unknown_bits(awake_outputs);
        asleep_found = unknown_bits(asleep_outputs);
        held_found   = unknown_bits(held_outputs);
        instants++;
        unknown += awake_found + asleep_found + held_found;
        if (awake_found > 0)
            $display("FAIL %s: %0d unknown with PD low ('b%b)", when, awake_found, awake_outputs);
        if (asleep_found > 0)
            $display("FAIL %s: %0d unknown with PD tied high ('b%b)", when, asleep_found, asleep_outputs);
        if (held_found > 0)
            $display("FAIL %s: %0d unknown with PD held high ('b%b)", when, held_found, held_outputs);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        #(1000.0);
        if (unknown_bits(awake_outputs) == 0)
            $display("note: the outputs with PD low were known before RST_N, so power-up is not shown");
        rst_n = 1'b0;

        #(20.0);
        count_unknown("RST_N asserted, CLK stopped");
        #(2000.0);
        count_unknown("RST_N held, CLK stopped");

        @(negedge ticker) clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #(20.0);
        count_unknown("RST_N held, after a rising CLK edge");
        @(negedge clk);
        #(20.0);
        count_unknown("RST_N held, after a falling CLK edge");

        @(negedge ticker) clock_on = 1'b0;
        #(1000.0);
        count_unknown("RST_N held, CLK stopped again");

        // released: one controller starts a frame, the other stays asleep
        rst_n = 1'b1;
        #(20.0);
        count_unknown("RST_N released, CLK stopped");
        @(negedge ticker) clock_on = 1'b1;
        repeat (STARTED) @(posedge clk);
        #(20.0);
        count_unknown($sformatf("%0d clocks after RST_N release", STARTED));

        $display("instants = %0d", instants);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
