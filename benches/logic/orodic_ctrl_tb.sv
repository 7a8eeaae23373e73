// =============================================================================
// orodic_ctrl_tb.sv    Self-checking testbench of the controller and model
// =============================================================================

`timescale 1ns / 1ps

module orodic_ctrl_tb;

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------
    localparam real CLOCK_NS   = 625.0;
    localparam real PROBE_NS   = 10000.0;
    localparam real SETTLE_NS  = 100.0;    // gate delays allowed after an edge
    localparam real SAMPLE_NS  = 156.25;   // outputs sampled a quarter clock after the edge
    localparam int  MAX_CLOCKS = 40000;

    // Frame counts, generated from the controller's localparams. The named
    // checks below hold them to the probe's phases.
    `include "orodic_frame.svh"
    localparam int CHECKED   = RESTART + 1;                  // a frame's named checks are done
    localparam int MIDDLE    = (C1_PHASE + TOP_RELEASE)/2;   // a count in the C1 phase
    localparam int SEARCHING = (SEARCH + DONE)/2 + 1;        // a count in the search

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // CLK is gated in the low phase of a free-running reference, so stopping
    // it leaves no runt pulse and every CLK rising edge stays on the 625 ns
    // grid that the probe peaks are on.
    logic ticker   = 1'b0;
    logic clock_on = 1'b1;
    logic clk;
    int   clk_edges = 0;

    assign clk = ticker & clock_on;

    initial begin
        #(CLOCK_NS/2.0);
        forever #(CLOCK_NS/2.0) ticker = !ticker;
    end

    always @(posedge clk)
        clk_edges++;

    // Watchdog, by reference clock count
    initial begin
        repeat (MAX_CLOCKS) @(posedge ticker);
        $display("FAIL bench did not finish within %0d clocks", MAX_CLOCKS);
        $fatal(1, "orodic_ctrl_tb: time-out");
    end

    // -------------------------------------------------------------------------
    // Controller and model
    // -------------------------------------------------------------------------
    logic       rst_n = 1'b0;
    logic       pd    = 1'b1;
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

    logic [41:0] outputs;
    assign outputs = {pda_n, park_n, tot, c1_n, trk, samp, top_n, cmpclk,
                      chop, az1, az2, valid, ref_sel, cm_n, code};

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------
    int failures = 0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %s", text);
    endtask

    // -------------------------------------------------------------------------
    // Frame state
    // -------------------------------------------------------------------------
    // A run starts at a PD release and counts from its count-0 edge (zero_ns).
    // Each signal's first mismatch in a frame is counted, later ones in the
    // same frame are not, so one slip counts once per frame.
    bit         running = 1'b0;
    real        zero_ns = 0.0;
    int         count   = -1000;
    event       sampled;
    bit  [15:0] reported;

    logic [9:0] search;          // trial register of the bench's own search
    logic [9:0] decisions;
    logic [9:0] code_expected = 10'd0;
    real        pda_rise_ns = 0.0;
    real        sample_x;
    real        sample_offset_mv;

    logic       last_trk, last_top_n, last_tot, last_c1_n, last_park_n;
    int         hold_count, hold_at, release_count, release_at;
    string      hold_text, release_text, tot_text, c1_text, park_text;

    function automatic int position(input int n);
        return n % FRAME;
    endfunction

    // A comparator strobe follows each trial by one count
    function automatic bit strobed(input int p);
        return p > SEARCH && p < DONE && (p - SEARCH) % 2 == 1;
    endfunction

    function automatic string where(input int n);
        return $sformatf("frame %0d count %0d", n / FRAME, n % FRAME);
    endfunction

    task automatic clear_frame();
        reported      = '0;
        hold_count    = 0;
        release_count = 0;
        hold_text     = "";
        release_text  = "";
        tot_text      = "";
        c1_text       = "";
        park_text     = "";
    endtask

    function automatic string listed(input string text);
        if (text.len() == 0)
            return " none";
        return text;
    endfunction

    // Binary search of the unquantised code. A trial is kept when it lies less
    // than half an LSB above it, as the model's comparator decides while its
    // offset is equal at every trial.
    function automatic logic [9:0] search_code(input real level);
        logic [9:0] result;
        logic [9:0] trial;
        result = 10'd0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            trial = result | (10'd1 << bit_index);
            if (real'(trial) - 0.5 < level)
                result = trial;
        end
        return result;
    endfunction

    // -------------------------------------------------------------------------
    // Frame table
    // -------------------------------------------------------------------------
    task automatic expect_bits(input int index, input string name, input int n,
                               input logic [9:0] got, input logic [9:0] want);
        if (got !== want && !reported[index]) begin
            reported[index] = 1'b1;
            fail($sformatf("%s: %s is 'h%0h, expected 'h%0h", where(n), name, got, want));
        end
    endtask

    task automatic check_clock(input int n);
        int         p;
        bit         parked;
        bit         after_park;
        logic [9:0] array_expected;
        logic [9:0] select_expected;

        p          = (n < 0) ? -1 : position(n);
        parked     = (n < 1);
        after_park = (n >= PARK_END);
        if (p == 0)
            clear_frame();

        // search of the bench, from the decisions the controller receives:
        // a strobe one count after each trial, the next trial one count later
        if (p == SEARCH)
            search = 10'h200;
        if (strobed(p))
            decisions[9 - (p - SEARCH - 1)/2] = cmp;
        if (p > SEARCH && p <= DONE && !strobed(p)) begin
            if (!decisions[10 - (p - SEARCH)/2])
                search[10 - (p - SEARCH)/2] = 1'b0;
            if (p != DONE)
                search[9 - (p - SEARCH)/2] = 1'b1;
        end

        select_expected = (p >= SEARCH && p <= DONE) ? search : 10'd0;
        if (p >= ARRAY_FREE && p < ARRAY_VCM)
            array_expected = 10'h3ff;
        else
            array_expected = select_expected;

        if (p == HOLD) begin
            sample_x         = model.x;
            sample_offset_mv = model.cmp_zero_mv;
        end
        if (p == DONE) begin
            code_expected = search;
            if (search !== search_code(model.code_real))
                fail($sformatf("%s: search gives %0d from the model's decisions, binary search of code_real %.3f gives %0d",
                               where(n), search, model.code_real, search_code(model.code_real)));
            if (code !== search_code(model.code_real))
                fail($sformatf("%s: CODE %0d at x = %.4f, binary search of code_real %.3f gives %0d",
                               where(n), code, sample_x, model.code_real, search_code(model.code_real)));
            $display("code %4d at x = %7.4f and comparator offset %5.1f mV, code_real %9.3f (%s)",
                     code, sample_x, sample_offset_mv, model.code_real, where(n));
        end

        expect_bits(0,  "PDA_N",   n, pda_n,  !parked);
        expect_bits(1,  "PARK_N",  n, park_n, after_park);
        expect_bits(2,  "TOT",     n, tot,    after_park && !(p >= C1_PHASE && p < TOT_PHASE));
        expect_bits(3,  "C1_N",    n, c1_n,   after_park && !(p >= C1_PHASE && p < TOT_PHASE));
        expect_bits(4,  "TRK",     n, trk,    after_park && !(p >= HOLD && p < RESTART));
        expect_bits(5,  "SAMP",    n, samp,   p >= ARRAY_SAMP && p < SAMP_END);
        expect_bits(6,  "TOP_N",   n, top_n,  p >= TOP_RELEASE && p < RESTART);
        expect_bits(7,  "CMPCLK",  n, cmpclk, strobed(p));
        expect_bits(8,  "CHOP",    n, chop,   (n > 0) && n[1]);
        expect_bits(9,  "AZ1",     n, az1,    p >= STORE && p < STAGE1_HOLD);
        expect_bits(10, "AZ2",     n, az2,    p >= STORE && p < STAGE2_HOLD);
        expect_bits(11, "REF_SEL", n, ref_sel, select_expected);
        expect_bits(12, "CM_N",    n, cm_n,   array_expected);
        expect_bits(13, "CODE",    n, code,   code_expected);
        expect_bits(14, "VALID",   n, valid,  p == DONE);

        // changes for the named checks
        if (n >= 0) begin
            if (last_trk === 1'b1 && trk === 1'b0) begin
                hold_count++;
                hold_at   = p;
                hold_text = {hold_text, $sformatf(" %0d", p)};
            end
            if (last_top_n === 1'b0 && top_n === 1'b1) begin
                release_count++;
                release_at   = p;
                release_text = {release_text, $sformatf(" %0d", p)};
            end
            if (last_tot !== tot)
                tot_text = {tot_text, $sformatf(" %0d", p)};
            if (last_c1_n !== c1_n)
                c1_text = {c1_text, $sformatf(" %0d", p)};
            if (last_tot !== tot && p % 16 != 4)
                fail($sformatf("%s: TOT changed, not on a count 4 mod 16", where(n)));
            if (last_c1_n !== c1_n && p % 16 != 4)
                fail($sformatf("%s: C1_N changed, not on a count 4 mod 16", where(n)));
            if (last_park_n !== park_n)
                park_text = {park_text, $sformatf(" %0d", p)};
        end
        last_trk    = trk;
        last_top_n  = top_n;
        last_tot    = tot;
        last_c1_n   = c1_n;
        last_park_n = park_n;

        if (p == CHECKED)
            check_frame(n);
    endtask

    // -------------------------------------------------------------------------
    // Named checks of a frame
    // -------------------------------------------------------------------------
    // Hold and top-plate release must both sit on probe peaks (0 mod 16), and
    // the sensor switches on its zero crossings (4 mod 16).
    task automatic check_frame(input int n);
        string frame_name;
        string tot_expected;
        bit    first;

        frame_name   = $sformatf("frame %0d", n / FRAME);
        first        = (n < FRAME);
        tot_expected = $sformatf(" %0d %0d", C1_PHASE, TOT_PHASE);
        if (first)
            tot_expected = $sformatf(" %0d%s", PARK_END, tot_expected);

        if (hold_count != 1 || hold_at % 16 != 0)
            fail($sformatf("%s: hold (TRK falling) at%s, expected once on a count 0 mod 16",
                           frame_name, listed(hold_text)));
        if (release_count != 1 || release_at % 16 != 0)
            fail($sformatf("%s: top-plate release (TOP_N rising) at%s, expected once on a count 0 mod 16",
                           frame_name, listed(release_text)));
        if (hold_count == 1 && release_count == 1 && (release_at - hold_at) % 16 != 0)
            fail($sformatf("%s: release %0d minus hold %0d is not 0 mod 16",
                           frame_name, release_at, hold_at));

        if (tot_text != tot_expected)
            fail($sformatf("%s: TOT changed at%s, expected at%s", frame_name, listed(tot_text), tot_expected));
        if (c1_text != tot_expected)
            fail($sformatf("%s: C1_N changed at%s, expected at%s", frame_name, listed(c1_text), tot_expected));

        if (first && park_text != $sformatf(" %0d", PARK_END))
            fail($sformatf("%s: park released at%s, expected at %0d", frame_name, listed(park_text), PARK_END));
        if (!first && park_text != "")
            fail($sformatf("%s: PARK_N changed at%s in a frame after the first", frame_name, park_text));

        clear_frame();
    endtask

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------
    always @(posedge ticker) begin
        #(SAMPLE_NS);
        if (running) begin
            count = $rtoi(($realtime - zero_ns - SAMPLE_NS)/CLOCK_NS + 1000.5) - 1000;
            check_clock(count);
            -> sampled;
        end
    end

    // Outputs change only just after a CLK edge, CHOP after a falling one
    always @({pda_n, park_n, tot, c1_n, trk, samp, top_n, cmpclk, az1, az2, valid, ref_sel, cm_n}) begin
        if (running && phase() >= SETTLE_NS)
            fail($sformatf("output changed %.1f ns after a CLK rising edge (%s)", phase(), where(count)));
    end

    always @(chop) begin
        if (running && (phase() < CLOCK_NS/2.0 || phase() >= CLOCK_NS/2.0 + SETTLE_NS))
            fail($sformatf("CHOP changed %.1f ns after a CLK rising edge (%s)", phase(), where(count)));
    end

    // CODE changes only at DONE or when RST_N clears it
    always @(code) begin
        if ($realtime > 0.0 && rst_n === 1'b1
                && !(running && position(count + 1) == DONE && phase() < SETTLE_NS))
            fail($sformatf("CODE changed to %0d outside count %0d (at %.3f us)", code, DONE, $realtime/1.0e3));
    end

    always @(posedge pda_n)
        pda_rise_ns = $realtime;

    function automatic real phase();
        real since;
        since = $realtime - zero_ns;
        return since - CLOCK_NS*$floor(since/CLOCK_NS);
    endfunction

    // -------------------------------------------------------------------------
    // Steps of the sequence
    // -------------------------------------------------------------------------
    task automatic wait_count(input int n);
        while (!(running && count == n))
            @(sampled);
    endtask

    // Probe peak at least three clocks ahead, for the next count-0 edge
    function automatic real next_zero();
        return PROBE_NS*$ceil(($realtime + 3.0*CLOCK_NS)/PROBE_NS);
    endfunction

    task automatic release_pd(input real fall_ns, input real expected_zero_ns);
        #(fall_ns - $realtime);
        zero_ns     = expected_zero_ns;
        count       = -1000;
        pda_rise_ns = 0.0;
        clear_frame();
        last_trk    = trk;
        last_top_n  = top_n;
        last_tot    = tot;
        last_c1_n   = c1_n;
        last_park_n = park_n;
        running     = 1'b1;
        pd          = 1'b0;
    endtask

    task automatic expect_parked(input string when);
        if (outputs[41:10] !== 32'd0)
            fail($sformatf("%s: outputs 'h%0h, expected all low", when, outputs[41:10]));
        if (code !== code_expected)
            fail($sformatf("%s: CODE %0d, expected %0d", when, code, code_expected));
    endtask

    task automatic raise_pd(input string when);
        running = 1'b0;
        pd = 1'b1;
        #(20.0);
        expect_parked({"PD raised ", when});
    endtask

    // Count 0 of the last release, from the edge before PDA_N rose
    task automatic check_zero(input string when, input real expected_zero_ns);
        real found;
        found = CLOCK_NS*$floor(pda_rise_ns/CLOCK_NS) - CLOCK_NS;
        if (pda_rise_ns == 0.0 || found != expected_zero_ns)
            fail($sformatf("%s: count 0 at %.4f us, expected %.4f us", when, found/1.0e3, expected_zero_ns/1.0e3));
    endtask

    // Raise PD with CLK stopped in its low phase
    task automatic stop_and_raise(input int n, input string when);
        int edges;
        wait_count(n);
        running = 1'b0;
        @(negedge ticker) clock_on = 1'b0;
        edges = clk_edges;
        #(1234.5);
        if (outputs[41:10] === 32'd0)
            fail($sformatf("%s: no output high before PD, so the test shows nothing", when));
        pd = 1'b1;
        #(20.0);
        expect_parked({"PD raised with CLK stopped ", when});
        #(5000.0);
        expect_parked({"PD held with CLK stopped ", when});
        if (clk_edges != edges)
            fail($sformatf("%s: CLK had %0d edges while stopped", when, clk_edges - edges));
        @(negedge ticker) clock_on = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #(SAMPLE_NS);
            expect_parked({"PD held with CLK running ", when});
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // The model reaches code 1023 but no code below about 12 (at x = 0.98), so
    // a comparator offset, equal at every trial, takes the search down to 1
    // and 0. x acts from the total phase (TOT_PHASE of the frame before) and
    // the offset from the top-plate release to the end of the search, so each
    // is changed in its own gap.
    real x_values[$]      = '{0.5, -0.5, -0.25, 0.0, 0.25, -0.99, -0.998, 0.98, 0.98, 0.98, 0.125};
    real offset_values[$] = '{0.0,  0.0,   0.0, 0.0,  0.0,   0.0,    0.0,  0.0, 80.0, 100.0, 0.0};
    real zero;
    logic [9:0] code_nominal;

    initial begin
        #(1.0);
        model.x = x_values[0];

        // reset
        #(999.0);
        expect_parked("RST_N and PD asserted at power-up");
        rst_n = 1'b1;
        #(5000.0);
        expect_parked("PD asserted after RST_N release");

        // conversions over x, one frame each
        zero = 10000.0;
        release_pd(zero - 1000.0, zero);
        for (int index = 1; index < x_values.size(); index++) begin
            wait_count(FRAME*(index - 1) + ARRAY_VCM);
            model.x = x_values[index];
            wait_count(FRAME*(index - 1) + RESTART);
            model.cmp_zero_mv = offset_values[index];
            model.cmp_full_mv = offset_values[index];
        end
        wait_count(FRAME*(x_values.size() - 1) + CHECKED);
        check_zero("nominal release", zero);

        // PD with CLK stopped, in the C1 phase and in the search
        stop_and_raise(FRAME*x_values.size() + MIDDLE, $sformatf("at count %0d", MIDDLE));
        zero = next_zero();
        release_pd(zero - 1000.0, zero);
        stop_and_raise(SEARCHING, $sformatf("at count %0d", SEARCHING));

        // release window
        model.x = 0.25;
        zero = next_zero();
        release_pd(zero - 1000.0, zero);
        wait_count(CHECKED);
        check_zero("PD released mid-period", zero);
        code_nominal = code;
        raise_pd("after the mid-period release");

        zero = next_zero();
        release_pd(zero - 2.0*CLOCK_NS + 10.0, zero);
        wait_count(CHECKED);
        check_zero("PD released early in the period", zero);
        if (code !== code_nominal)
            fail($sformatf("PD released early in the period: CODE %0d, %0d from a mid-period release", code, code_nominal));
        raise_pd("after the early release");

        zero = next_zero();
        release_pd(zero - CLOCK_NS - 10.0, zero);
        wait_count(CHECKED);
        check_zero("PD released late in the period", zero);
        if (code !== code_nominal)
            fail($sformatf("PD released late in the period: CODE %0d, %0d from a mid-period release", code, code_nominal));
        raise_pd("after the late release");

        zero = next_zero();
        release_pd(zero - 2.0*CLOCK_NS + 10.0 - CLOCK_NS, zero - CLOCK_NS);
        wait_count(CHECKED);
        check_zero("PD released one period early", zero - CLOCK_NS);
        raise_pd("after the release one period early");

        zero = next_zero();
        release_pd(zero - CLOCK_NS - 10.0 + CLOCK_NS, zero + CLOCK_NS);
        wait_count(CHECKED);
        check_zero("PD released one period late", zero + CLOCK_NS);
        raise_pd("after the release one period late");

        // RST_N in the middle of a frame
        model.x = -0.25;
        zero = next_zero();
        release_pd(zero - 1000.0, zero);
        wait_count(FRAME + MIDDLE);
        if (code === 10'd0)
            fail("RST_N test: CODE is 0 before RST_N, so its clearing is not shown");
        #(200.0);
        running = 1'b0;
        rst_n = 1'b0;
        code_expected = 10'd0;
        #(20.0);
        expect_parked($sformatf("RST_N asserted at count %0d", MIDDLE));
        repeat (10) begin
            @(posedge clk);
            #(SAMPLE_NS);
            expect_parked("RST_N held with CLK running");
        end
        pd = 1'b1;
        #(1000.0);
        rst_n = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #(SAMPLE_NS);
            expect_parked("RST_N released with PD high");
        end
        zero = next_zero();
        release_pd(zero - 1000.0, zero);
        wait_count(FRAME + CHECKED);
        check_zero("PD released after RST_N", zero);
        raise_pd("at the end");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
