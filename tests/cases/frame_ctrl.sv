// =============================================================================
// frame_ctrl.sv    Controller frame of the frame reader's tests
// =============================================================================

module frame_ctrl (
    input  logic clk,
    output logic done
);

    // A longer frame than the product's, with decoys the reader must skip
    localparam real GAIN       = 1.5;
    localparam int  OTHER      = 7;
    // localparam int HOLD = 999;
    /* localparam int DONE = 5; */
    localparam int PARK_END    = 52;
    localparam int HOLD        = 512;
    localparam int ARRAY_FREE  = 513;
    localparam int ARRAY_SAMP  = 514;
    localparam int STORE       = 515;
    localparam int C1_PHASE    = 516;
    localparam int STAGE1_HOLD = 975;
    localparam int STAGE2_HOLD = 976;
    localparam int TOP_RELEASE = 992;
    localparam int SAMP_END    = 993;
    localparam int ARRAY_VCM   = 994;
    localparam int TOT_PHASE   = 996;
    localparam int SEARCH      = 998;
    localparam int DONE        = 1018;
    localparam int RESTART     = 1019;

    logic [9:0] count;
    logic [3:0] step;

    always_ff @(posedge clk)
        count <= count + 10'd1;

    assign done = (count == DONE);

endmodule
