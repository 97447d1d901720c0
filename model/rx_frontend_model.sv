// Real-number model of the front end's gain against trim code, temperature and supply, with the calibration decision.
`timescale 1ns / 1ps

module rx_frontend_model #(
    parameter real TEMP_C    = 27.0,
    parameter real VDD_V     = 1.8,
    parameter real OFFSET_MV = 0.0,       // detector pair and comparator, at the detector inputs

    // A law is p0*(1 + t1*dT + t2*dT^2 + v1*dV + tv*dT*dV), with dT = T - 27 C and dV = vdd - 1.8 V.
    // The reactances, which can pass through zero, take the same terms added in ohms instead.
    // The defaults are the typical corner's fit (signoff sim signoff/didztc.toml model --corner tt,
    // 2026-12-23); the model bench fits every corner afresh.
    parameter real PROCESS_SCALE = 1.0,   // linear factor on the gain

    // TRIM LEGS
    parameter real FIXED_SHARE = 0.440894,// share at code 0; the 31 units share the rest evenly

    // INPUT DEVICE
    parameter real WT_RAD_S = 4.85947e+10,
    parameter real WT_T1    = 0.00012627,
    parameter real WT_T2    = -9.42129e-07,
    parameter real WT_V1    = 0.191254,
    parameter real WT_TV    = -0.000521014,
    parameter real LS_H     = 3.55529e-10,// degeneration as the input sees it, Re(Zin) = wT*Ls

    // SOURCE AND INPUT LOSS
    parameter real SHARE    = 0.882194,   // open-circuit voltage at rf over the antenna source's
    parameter real SHARE_T1 = -8.07635e-05,
    parameter real SHARE_T2 = -4.35937e-07,
    parameter real SHARE_V1 = -0.0052476,
    parameter real SHARE_TV = 6.67957e-05,
    parameter real RLOSS_OHM = 5.71147,   // source resistance at rf and coil loss, less Rs
    parameter real RLOSS_T1  = 0.00810227,
    parameter real RLOSS_T2  = -6.59318e-06,
    parameter real RLOSS_V1  = -0.193908,
    parameter real RLOSS_TV  = 0.000288199,
    parameter real X_OHM     = 11.7035,   // reactance left in the input loop
    parameter real X_T1      = -0.0142642,
    parameter real X_T2      = -1.45633e-05,
    parameter real X_V1      = 0.565662,
    parameter real X_TV      = 0.0104429,

    // OUTPUT LOAD
    parameter real RL_OHM  = 68.7155,     // |V(mix)| over the current that the legs deliver, code 0
    parameter real RL_T1   = -0.000440245,
    parameter real RL_T2   = 7.97537e-07,
    parameter real RL_V1   = -0.00738226,
    parameter real RL_TV   = -9.55846e-06,
    parameter real RL_CODE = 0.0224788,   // change from code 0 to 31, leg capacitance on the drain

    // CALIBRATION ARM
    parameter real CAL_PORT_MV   = 58.2994,// tone amplitude at the cal node
    parameter real CAL_SHARE     = 0.419895,// open-circuit voltage at rf over V(cal)
    parameter real CAL_SHARE_T1  = -0.000132086,
    parameter real CAL_SHARE_T2  = -3.35474e-07,
    parameter real CAL_SHARE_V1  = -0.00850274,
    parameter real CAL_SHARE_TV  = -2.73035e-05,
    parameter real CAL_DR_OHM    = -4.2903,// source resistance of the arm less the antenna's
    parameter real CAL_DR_T1     = 0.0114536,
    parameter real CAL_DR_T2     = 3.24358e-05,
    parameter real CAL_DR_V1     = -0.317928,
    parameter real CAL_DR_TV     = -0.00702431,
    parameter real CAL_DX_OHM    = 2.37767,// source reactance of the arm less the antenna's
    parameter real CAL_DX_T1     = -0.0082272,
    parameter real CAL_DX_T2     = -1.19239e-05,
    parameter real CAL_DX_V1     = -0.415656,
    parameter real CAL_DX_TV     = -0.00647385,
    parameter real DETECTOR_LOAD = 0.986357,// load at mix with det_en high over det_en low

    // DETECTORS
    parameter real DETECTOR_N    = 1.6,
    parameter real DETECTOR_LOSS = 0.78   // gate coupling and hold ripple, against I1(x)/I0(x)
) (
    input  logic [4:0] code,
    input  logic       det_en,
    input  logic       strobe,
    output logic       decision
);

    localparam real PI          = 3.141592653589793;
    localparam real W0          = 2.0 * PI * 2.44e9;
    localparam real RS_OHM      = 50.0;
    localparam real UNITS       = 31.0;
    localparam real BOLTZMANN_Q = 8.617333e-5;    // k/q in V/K

    // LAWS
    function automatic real law(input real p0, input real t1, input real t2, input real v1,
                                input real tv, input real temp, input real vdd);
        return p0 * (1.0 + offset_law(t1, t2, v1, tv, temp, vdd));
    endfunction

    function automatic real offset_law(input real t1, input real t2, input real v1,
                                       input real tv, input real temp, input real vdd);
        real dt, dv;
        dt = temp - 27.0;
        dv = vdd - 1.8;
        return t1 * dt + t2 * dt * dt + v1 * dv + tv * dt * dv;
    endfunction

    function automatic real share(input integer c);
        return FIXED_SHARE + (1.0 - FIXED_SHARE) * real'(c) / UNITS;
    endfunction

    function automatic real wt(input real temp, input real vdd);
        return law(WT_RAD_S, WT_T1, WT_T2, WT_V1, WT_TV, temp, vdd);
    endfunction

    function automatic real source_share(input real temp, input real vdd);
        return law(SHARE, SHARE_T1, SHARE_T2, SHARE_V1, SHARE_TV, temp, vdd);
    endfunction

    function automatic real rloss(input real temp, input real vdd);
        return law(RLOSS_OHM, RLOSS_T1, RLOSS_T2, RLOSS_V1, RLOSS_TV, temp, vdd);
    endfunction

    function automatic real reactance(input real temp, input real vdd);
        return X_OHM + offset_law(X_T1, X_T2, X_V1, X_TV, temp, vdd);
    endfunction

    function automatic real rl(input integer c, input real temp, input real vdd);
        return law(RL_OHM, RL_T1, RL_T2, RL_V1, RL_TV, temp, vdd) * (1.0 + RL_CODE * real'(c) / UNITS);
    endfunction

    // GAIN
    // G = 2*f*wT*RL / (w0*(Rs + Rloss + wT*Ls)), referred to half the antenna source voltage.
    // The reactance left in the input loop is added in quadrature, and the source's share
    // scales the voltage that reaches rf.
    function automatic real loop_ohm(input real extra_r, input real extra_x,
                                     input real temp, input real vdd);
        real r, x;
        r = RS_OHM + rloss(temp, vdd) + wt(temp, vdd) * LS_H + extra_r;
        x = reactance(temp, vdd) + extra_x;
        return $sqrt(r * r + x * x);
    endfunction

    function automatic real gain_at(input integer c, input real temp, input real vdd);
        return PROCESS_SCALE * 2.0 * source_share(temp, vdd) * share(c) * wt(temp, vdd) * rl(c, temp, vdd)
               / (W0 * loop_ohm(0.0, 0.0, temp, vdd));
    endfunction

    function automatic real gain_db_at(input integer c, input real temp, input real vdd);
        return 20.0 * $log10(gain_at(c, temp, vdd));
    endfunction

    function automatic real gain_db(input integer c);
        return gain_db_at(c, TEMP_C, VDD_V);
    endfunction

    // CALIBRATION PATH
    // |V(mix)| over |V(cal)| with the calibration arm selected and the detectors on
    function automatic real cal_path_at(input integer c, input real temp, input real vdd);
        real cal_share, cal_dr, cal_dx;
        cal_share = law(CAL_SHARE, CAL_SHARE_T1, CAL_SHARE_T2, CAL_SHARE_V1, CAL_SHARE_TV, temp, vdd);
        cal_dr = CAL_DR_OHM + offset_law(CAL_DR_T1, CAL_DR_T2, CAL_DR_V1, CAL_DR_TV, temp, vdd);
        cal_dx = CAL_DX_OHM + offset_law(CAL_DX_T1, CAL_DX_T2, CAL_DX_V1, CAL_DX_TV, temp, vdd);
        return PROCESS_SCALE * cal_share * share(c) * wt(temp, vdd) * rl(c, temp, vdd) * DETECTOR_LOAD
               / (W0 * loop_ohm(cal_dr, cal_dx, temp, vdd));
    endfunction

    // Gain of the antenna path at which the detectors balance
    function automatic real balance_db_at(input real temp, input real vdd);
        return gain_db_at(16, temp, vdd) - 20.0 * $log10(cal_path_at(16, temp, vdd));
    endfunction

    // DETECTORS
    // Output shift of a follower for a tone of the given amplitude, n*phiT*ln(I0(x))
    function automatic real bessel_i0(input real x);
        real term, sum;
        sum = 1.0;
        term = 1.0;
        for (int k = 1; k < 30; k++) begin
            term = term * (x / 2.0) * (x / 2.0) / (real'(k) * real'(k));
            sum = sum + term;
        end
        return sum;
    endfunction

    function automatic real detector_mv(input real amplitude_mv, input real temp);
        real slope_mv;
        slope_mv = DETECTOR_N * BOLTZMANN_Q * (temp + 273.15) * 1.0e3;
        if (amplitude_mv <= 0.0)
            return 0.0;
        return DETECTOR_LOSS * slope_mv * $ln(bessel_i0(amplitude_mv / slope_mv));
    endfunction

    // COMPARATOR
    function automatic real det_a_mv();
        return detector_mv(CAL_PORT_MV, TEMP_C);
    endfunction

    function automatic real det_b_mv(input integer c);
        return detector_mv(CAL_PORT_MV * cal_path_at(c, TEMP_C, VDD_V) + OFFSET_MV, TEMP_C);
    endfunction

    initial decision = 1'b0;

    always @(posedge strobe)
        if (det_en)
            decision <= #1 (det_b_mv(int'(code)) > det_a_mv());

endmodule
