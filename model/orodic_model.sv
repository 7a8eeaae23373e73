// =============================================================================
// orodic_model.sv    Real-number model of the ORODIC signal chain
// =============================================================================

`timescale 1ns / 1ps

module orodic_model (
    input  logic       pda_n,
    input  logic       park_n,
    input  logic       tot,
    input  logic       c1_n,
    input  logic       trk,
    input  logic       samp,
    input  logic       top_n,
    input  logic       cmpclk,
    input  logic [9:0] ref_sel,
    output logic       cmp
);

    // -------------------------------------------------------------------------
    // Constants of the design and the bench
    // -------------------------------------------------------------------------
    localparam real PI      = 3.141592653589793;
    localparam real VCM     = 0.9;
    localparam real VPROBE  = 0.5;        // probe amplitude (V)
    localparam real FPROBE  = 100.0e3;
    localparam real TPROBE  = 1.0e4;      // probe period (ns)
    localparam real CSENSOR = 3.0e-12;    // C1 = CSENSOR/(1+x), C2 = CSENSOR/(1-x)
    localparam real CPAR    = 10.0e-12;   // each electrode to ground
    localparam real RSW_TOT = 0.6e3;      // s_tot at tt, from the cell's notes
    localparam real GAIN    = 1.5;        // detector gain from the C/V amplitude
    localparam real LSB     = 1.0/1024.0;
    localparam real HALF    = 0.5;        // rounding unit of the array
    localparam real STEP    = 25.0;       // integration step (ns), 25 per clock

    // -------------------------------------------------------------------------
    // Parameters from the block benches, tt values by default
    // -------------------------------------------------------------------------
    // Each can be given as a plusarg of the same name, in the units of the
    // bench that prints it.
    real x                = 0.0;      // sensor position
    real probe_peak_ns    = 0.0;      // a probe peak, every TPROBE from here
    real dc_gain_db       = 74.0;     // cv_loop
    real gbw_mhz          = 9.6;      // cv_loop
    real rf_mohm          = 3.3;      // passives
    real cf_pf            = 10.0;     // passives
    real rl1_kohm         = 250.0;    // passives
    real cl1_pf           = 32.0;     // passives
    real rl2_kohm         = 1000.0;   // passives
    real cload_pf         = 8.0;      // passives
    real rsum_kohm        = 200.0;    // passives, one unit of the summing stage
    real cs_pf            = 2.5;      // passives
    real det_offset_mv    = 0.0;      // detector
    real det_gain_err_pct = 0.0;      // detector
    real det_ripple_pct   = 0.1;      // detector
    real hold_low_mv      = 0.0;      // refhold, at 0.95 V
    real hold_high_mv     = 0.0;      // refhold, at 1.28 V
    real cmp_zero_mv      = 0.0;      // comparator_offset, code 0 to 1
    real cmp_full_mv      = 0.0;      // comparator_offset, code 1022 to 1023

    task automatic plusarg(input string name, inout real value);
        real given;
        if ($value$plusargs({name, "=%f"}, given))
            value = given;
    endtask

    initial begin
        plusarg("x", x);
        plusarg("probe_peak_ns", probe_peak_ns);
        plusarg("dc_gain_db", dc_gain_db);
        plusarg("gbw_mhz", gbw_mhz);
        plusarg("rf_mohm", rf_mohm);
        plusarg("cf_pf", cf_pf);
        plusarg("rl1_kohm", rl1_kohm);
        plusarg("cl1_pf", cl1_pf);
        plusarg("rl2_kohm", rl2_kohm);
        plusarg("cload_pf", cload_pf);
        plusarg("rsum_kohm", rsum_kohm);
        plusarg("cs_pf", cs_pf);
        plusarg("det_offset_mv", det_offset_mv);
        plusarg("det_gain_err_pct", det_gain_err_pct);
        plusarg("det_ripple_pct", det_ripple_pct);
        plusarg("hold_low_mv", hold_low_mv);
        plusarg("hold_high_mv", hold_high_mv);
        plusarg("cmp_zero_mv", cmp_zero_mv);
        plusarg("cmp_full_mv", cmp_full_mv);
    end

    // -------------------------------------------------------------------------
    // Complex arithmetic
    // -------------------------------------------------------------------------
    task automatic cmul(input real ar, ai, br, bi, output real pr, pi);
        pr = ar*br - ai*bi;
        pi = ar*bi + ai*br;
    endtask

    task automatic cdiv(input real ar, ai, br, bi, output real qr, qi);
        real norm;
        norm = br*br + bi*bi;
        qr = (ar*br + ai*bi)/norm;
        qi = (ai*br - ar*bi)/norm;
    endtask

    // -------------------------------------------------------------------------
    // C/V gain in each phase
    // -------------------------------------------------------------------------
    // The op-amp is A0/(1 + s A0/wu). At the virtual ground E1, the sensor
    // delivers Yin vP and the node sums Ysum, so
    //     vo = -vP Yin / (Yf + Ysum/A),   Yf = 1/Rf + s Cf.
    // In the total phase C2 arrives through s_tot with E2's own 10 pF:
    //     Yin += Gs s C2 / D,  Ysum += Gs s (C2 + Cp) / D,  D = Gs + s (C2 + Cp).
    // In the C1 phase E2 is held at VCM and only C1 reaches E1.
    task automatic cv_gain(input bit total, output real hr, output real hi);
        real w, c1, c2, a0, wu, ar, ai, gs, dr, di, nr, ni, br, bi;
        real yin_r, yin_i, ysum_r, ysum_i, yf_r, yf_i, den_r, den_i, tr, ti;

        w  = 2.0*PI*FPROBE;
        c1 = CSENSOR/(1.0 + x);
        c2 = CSENSOR/(1.0 - x);

        a0 = 10.0**(dc_gain_db/20.0);
        wu = 2.0*PI*gbw_mhz*1.0e6;
        cdiv(a0, 0.0, 1.0, w*a0/wu, ar, ai);

        yin_r  = 0.0;
        yin_i  = w*c1;
        ysum_r = 0.0;
        ysum_i = w*(c1 + CPAR);
        if (total) begin
            gs = 1.0/RSW_TOT;
            dr = gs;
            di = w*(c2 + CPAR);
            cdiv(0.0, gs*w*c2, dr, di, nr, ni);
            yin_r += nr;
            yin_i += ni;
            cdiv(0.0, gs*w*(c2 + CPAR), dr, di, br, bi);
            ysum_r += br;
            ysum_i += bi;
        end

        yf_r = 1.0/(rf_mohm*1.0e6);
        yf_i = w*cf_pf*1.0e-12;
        cdiv(ysum_r, ysum_i, ar, ai, tr, ti);
        den_r = yf_r + tr;
        den_i = yf_i + ti;
        cdiv(-yin_r, -yin_i, den_r, den_i, hr, hi);
    endtask

    // -------------------------------------------------------------------------
    // C/V output
    // -------------------------------------------------------------------------
    // vcv - VCM = Re{H vP e^(j w (t - tpeak))} + vdc. A change of phase at a
    // probe phase where the two steady states differ leaves that difference on
    // Cf as vdc, which Rf removes with Rf Cf.
    typedef enum logic [1:0] {PARKED, TOTAL, C1_ONLY} phase_t;

    phase_t phase;
    real    h_r, h_i;        // gain of the present phase
    real    vdc;             // DC step left on Cf (V)

    function automatic real probe_angle(input real t);
        return 2.0*PI*(t - probe_peak_ns)/TPROBE;
    endfunction

    function automatic phase_t phase_now();
        if (!pda_n || !park_n)
            return PARKED;
        else if (tot)
            return TOTAL;
        else
            return C1_ONLY;
    endfunction

    task automatic switch_phase(input phase_t target);
        real theta, ac_old, ac_new, nr, ni;

        theta = probe_angle($realtime);
        ac_old = (phase == PARKED) ? -vdc : VPROBE*(h_r*$cos(theta) - h_i*$sin(theta));
        if (target == PARKED) begin
            h_r = 0.0;
            h_i = 0.0;
            vdc = 0.0;
        end else begin
            cv_gain(target == TOTAL, nr, ni);
            ac_new = VPROBE*(nr*$cos(theta) - ni*$sin(theta));
            vdc = vdc + ac_old - ac_new;
            h_r = nr;
            h_i = ni;
        end
        phase = target;
    endtask

    // -------------------------------------------------------------------------
    // Detector
    // -------------------------------------------------------------------------
    // The rectifier gives G times the mean of |a cos + d| over a probe period,
    //     (2/pi) (sqrt(a^2 - d^2) + d asin(d/a))   for |d| < a,
    // plus its offset at VDET. The summing stage passes that mean through
    // Cs in series with Rs across its feedback resistor Rf,
    //     s = k m + (1 - k) u,   (Rf + Rs) Cs du/dt = m - u,   k = Rs/(Rf + Rs),
    // and the RC^2 ladder settles to s:
    //     C1 dv1/dt = (s - v1)/R1 - (v1 - v2)/R2,   CL dv2/dt = (v1 - v2)/R2,
    // and carries the ripple at twice the probe frequency, whose size is the
    // bench's and whose phase is the ladder's.
    real v1, v2;             // FIL and VDET less VCM, ripple excluded
    real u;                  // the summing stage's lagging part

    // Summing stage's feedback and series resistors, in 200 kOhm units
    localparam real SUM_FEEDBACK_UNITS = 6.0;
    localparam real SUM_SERIES_UNITS   = 2.0;

    function automatic real sum_share();
        return SUM_SERIES_UNITS/(SUM_FEEDBACK_UNITS + SUM_SERIES_UNITS);
    endfunction

    function automatic real sum_tau();
        return (SUM_FEEDBACK_UNITS + SUM_SERIES_UNITS)*rsum_kohm*1.0e3*cs_pf*1.0e-12;
    endfunction

    function automatic real rectified_mean(input real a, input real d);
        real size;
        size = (d < 0.0) ? -d : d;
        if (a <= size)
            return size;
        return 2.0/PI*($sqrt(a*a - d*d) + d*$asin(d/a));
    endfunction

    function automatic real detector_target();
        real a, gain;
        a    = VPROBE*$sqrt(h_r*h_r + h_i*h_i);
        gain = GAIN*(1.0 + det_gain_err_pct/100.0);
        return det_offset_mv*1.0e-3 + gain*rectified_mean(a, vdc);
    endfunction

    task automatic ladder_slope(input real m, input real a1, input real a2,
                                output real d1, output real d2);
        real r1, c1, r2, cl;
        r1 = rl1_kohm*1.0e3;
        c1 = cl1_pf*1.0e-12;
        r2 = rl2_kohm*1.0e3;
        cl = cload_pf*1.0e-12;
        d1 = ((m - a1)/r1 - (a1 - a2)/r2)/c1;
        d2 = ((a1 - a2)/r2)/cl;
    endtask

    // Angle of the summing stage and ladder at twice the probe frequency
    function automatic real ladder_angle();
        real w, r1, c1, r2, cl, dr, di, lead, lag;
        w  = 4.0*PI*FPROBE;
        r1 = rl1_kohm*1.0e3;
        c1 = cl1_pf*1.0e-12;
        r2 = rl2_kohm*1.0e3;
        cl = cload_pf*1.0e-12;
        // 1 / ((1 + s r1 c1)(1 + s r2 cl) + s r1 cl)
        dr = 1.0 - w*w*r1*c1*r2*cl;
        di = w*(r1*c1 + r2*cl + r1*cl);
        lead = $atan(w*sum_share()*sum_tau());
        lag  = $atan(w*sum_tau());
        return lead - lag - $atan2(di, dr);
    endfunction

    function automatic real vdet(input real t);
        real psi, ripple;
        psi    = probe_angle(t) + $atan2(h_i, h_r);
        ripple = det_ripple_pct/100.0*(v2 - det_offset_mv*1.0e-3)
                 *$cos(2.0*psi + ladder_angle());
        return v2 + ripple;
    endfunction

    // Heun's method, one step of STEP ns
    initial begin
        real m, d1a, d2a, d1b, d2b, h, e1, e2;
        phase = PARKED;
        h_r = 0.0;
        h_i = 0.0;
        vdc = 0.0;
        v1  = 0.0;
        v2  = 0.0;
        u   = 0.0;
        h   = STEP*1.0e-9;
        forever begin
            #(STEP);
            if (phase_now() != phase)
                switch_phase(phase_now());
            if (phase == PARKED) begin
                v1 = 0.0;
                v2 = 0.0;
                u  = 0.0;
            end else begin
                vdc = vdc*$exp(-h/(rf_mohm*1.0e6*cf_pf*1.0e-12));
                m = detector_target();
                u = m + (u - m)*$exp(-h/sum_tau());
                m = sum_share()*m + (1.0 - sum_share())*u;
                ladder_slope(m, v1, v2, d1a, d2a);
                e1 = v1 + h*d1a;
                e2 = v2 + h*d2a;
                ladder_slope(m, e1, e2, d1b, d2b);
                v1 = v1 + h*(d1a + d1b)/2.0;
                v2 = v2 + h*(d2a + d2b)/2.0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Hold and reference
    // -------------------------------------------------------------------------
    // VREF - VCM is the held VDET plus the hold's offset, which includes its
    // pedestal, taken linearly between the bench's two levels.
    real held;               // VDET at the hold, less VCM
    real vref;               // VREF less VCM

    function automatic real hold_offset(input real level);
        real slope;
        slope = (hold_high_mv - hold_low_mv)/(0.38 - 0.05);
        return (hold_low_mv + slope*(level - 0.05))*1.0e-3;
    endfunction

    always @(negedge trk) begin
        if (pda_n && park_n) begin
            held = vdet($realtime);
            vref = held + hold_offset(held);
        end
    end

    // -------------------------------------------------------------------------
    // Array and comparator
    // -------------------------------------------------------------------------
    // The array holds VDET of the C1 phase at the top-plate release. A trial
    // is kept when vin - offset exceeds (trial - HALF) LSB of VREF; the
    // comparator's offset at VDET is taken linearly between the bench's two
    // transitions.
    real vin;                // VDET at the release, less VCM
    real code_real;          // unquantised code of the last sample

    function automatic real comparator_offset(input real trial);
        return (cmp_zero_mv + (cmp_full_mv - cmp_zero_mv)*trial/1023.0)*1.0e-3;
    endfunction

    always @(posedge top_n) begin
        if (pda_n && park_n) begin
            vin       = vdet($realtime);
            code_real = (vin - comparator_offset(512.0))/(vref*LSB) + HALF - 0.5;
        end
    end

    initial cmp = 1'b0;

    always @(posedge cmpclk) begin
        real trial;
        trial = real'(ref_sel);
        cmp <= (vin - comparator_offset(trial)) > (trial - HALF)*vref*LSB;
    end

endmodule
