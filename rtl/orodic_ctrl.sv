// =============================================================================
// orodic_ctrl.sv    Phase, hold and SAR sequencer of ORODIC
// =============================================================================

`timescale 1ns / 1ps

module orodic_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       pda_n,
    output logic       park_n,
    output logic       tot,
    output logic       c1_n,
    output logic       trk,
    output logic       samp,
    output logic       top_n,
    output logic       cmpclk,
    output logic       chop,
    output logic       az1,
    output logic       az2,
    output logic [9:0] ref_sel,
    output logic [9:0] cm_n,
    output logic [9:0] code,
    output logic       valid
);

    // -------------------------------------------------------------------------
    // Frame counts
    // -------------------------------------------------------------------------
    // Count 0 is the clock edge that releases power-down. Hold and top-plate
    // release must stay on multiples of 16, where the probe peaks, so that the
    // detector ripple is sampled at the same phase in both measurements.
    // s_tot and s_c1 change at probe zero crossings (4 mod 16), where the
    // charge on C2 is zero and no DC step is left on Cf. The comparator's
    // offset storage ends on a probe peak too (464), where the array's
    // sampling current through the top-plate switch equals that at 480.
    localparam int PARK_END    = 36;
    localparam int HOLD        = 256;
    localparam int ARRAY_FREE  = 257;
    localparam int ARRAY_SAMP  = 258;
    localparam int STORE       = 259;
    localparam int C1_PHASE    = 260;
    localparam int STAGE1_HOLD = 463;
    localparam int STAGE2_HOLD = 464;
    localparam int TOP_RELEASE = 480;
    localparam int SAMP_END    = 481;
    localparam int ARRAY_VCM   = 482;
    localparam int TOT_PHASE   = 484;
    localparam int SEARCH      = 486;
    localparam int DONE        = 506;
    localparam int RESTART     = 507;

    // -------------------------------------------------------------------------
    // Power-down synchroniser
    // -------------------------------------------------------------------------
    // PD and RST_N assert the parked state at once, without a clock, so a
    // macro whose clock stops with PD still powers down. Only the release
    // is synchronised. Each input has its own synchroniser and asynchronous
    // set: a set on pd | !rst_n would miss the fall of RST_N while PD is
    // already high.
    logic [1:0] pd_sync;
    logic [1:0] reset_sync;
    logic       asleep;

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            pd_sync <= 2'b11;
        else
            pd_sync <= {pd_sync[0], 1'b0};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b11;
        else
            reset_sync <= {reset_sync[0], 1'b0};
    end

    assign asleep = pd_sync[1] | reset_sync[1];

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic [8:0] count;
    logic [8:0] next;
    logic       first;
    logic [8:0] step;
    logic [3:0] trial;
    logic [3:0] decided;
    logic       searching;
    logic       strobe;

    // step k sets bit 9-k on trial and keeps or drops bit 10-k
    assign next      = count + 9'd1;
    assign searching = (next >= SEARCH) && (next <= DONE);
    assign strobe    = next[0];
    assign step      = (next - 9'(SEARCH)) >> 1;
    assign trial     = 4'd9 - step[3:0];
    assign decided   = 4'd10 - step[3:0];

    // Every output is low in the power-down state, so the five that are
    // asserted there are active low. A controller with cleared registers then
    // leaves the analog blocks parked, and so does ngspice's d_cosim, whose
    // outputs are zero at the operating point.
    always_ff @(posedge clk or posedge asleep) begin
        if (asleep) begin
            count   <= 9'd0;
            first   <= 1'b1;
            pda_n   <= 1'b0;
            park_n  <= 1'b0;
            tot     <= 1'b0;
            c1_n    <= 1'b0;
            trk     <= 1'b0;
            samp    <= 1'b0;
            top_n   <= 1'b0;
            cmpclk  <= 1'b0;
            az1     <= 1'b0;
            az2     <= 1'b0;
            ref_sel <= 10'd0;
            cm_n    <= 10'd0;
            valid   <= 1'b0;
        end else begin
            count <= next;
            pda_n <= 1'b1;
            valid <= 1'b0;

            // phases and hold
            if (first && next == PARK_END) begin
                first  <= 1'b0;
                park_n <= 1'b1;
                tot    <= 1'b1;
                c1_n   <= 1'b1;
                trk    <= 1'b1;
            end
            if (!first) begin
                case (next)
                    HOLD:        trk    <= 1'b0;
                    ARRAY_FREE:  cm_n   <= 10'h3ff;
                    ARRAY_SAMP:  samp   <= 1'b1;
                    STORE:       begin az1 <= 1'b1; az2 <= 1'b1; end
                    C1_PHASE:    begin tot <= 1'b0; c1_n <= 1'b0; end
                    STAGE1_HOLD: az1    <= 1'b0;
                    STAGE2_HOLD: az2    <= 1'b0;
                    TOP_RELEASE: top_n  <= 1'b1;
                    SAMP_END:    samp   <= 1'b0;
                    ARRAY_VCM:   cm_n   <= 10'd0;
                    TOT_PHASE:   begin tot <= 1'b1; c1_n <= 1'b1; end
                    RESTART: begin
                        ref_sel <= 10'd0;
                        cm_n    <= 10'd0;
                        top_n   <= 1'b0;
                        trk     <= 1'b1;
                    end
                    default: ;
                endcase
            end

            // search, one bit every two clocks, MSB first
            if (!first && searching) begin
                if (strobe) begin
                    cmpclk <= 1'b1;
                end else begin
                    cmpclk <= 1'b0;
                    if (next != SEARCH && !cmp) begin
                        ref_sel[decided] <= 1'b0;
                        cm_n[decided]    <= 1'b0;
                    end
                    if (next != DONE) begin
                        ref_sel[trial] <= 1'b1;
                        cm_n[trial]    <= 1'b1;
                    end
                end
            end
            if (!first && next == DONE)
                valid <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Detector chopper
    // -------------------------------------------------------------------------
    // CHOP runs at CLK/4 and changes on the falling edge, half a clock away
    // from every frame event. It is high from the middle of count 4k+1 to the
    // middle of count 4k+3, so the hold (256) and the top-plate release (480)
    // see the same chop state.
    always_ff @(negedge clk or posedge asleep) begin
        if (asleep)
            chop <= 1'b0;
        else
            chop <= count[0] ^ count[1];
    end

    // -------------------------------------------------------------------------
    // Output code
    // -------------------------------------------------------------------------
    // CODE is kept through power-down and cleared only by RST_N.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 10'd0;
        else if (!asleep && !first && next == DONE)
            code <= {ref_sel[9:1], cmp};
    end

endmodule
