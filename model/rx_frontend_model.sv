// Real-number model of the front end's gain against trim code, temperature and supply, with the calibration decision.
`timescale 1ns / 1ps

module rx_frontend_model #(
    parameter real TEMP_C    = 27.0,
    parameter real VDD_V     = 1.8,
    parameter real OFFSET_MV = 0.0,       // detector pair and comparator, at the detector inputs

    // Every law below is p0*(1 + t1*dT + t2*dT^2 + v1*dV + tv*dT*dV), with dT = T - 27 C and
    // dV = vdd - 1.8 V.
    parameter real PROCESS_SCALE = 1.0,   // linear factor on the gain

    // TRIM LEGS
    parameter real FIXED_SHARE = 0.4364,  // share at code 0; the 31 units share the rest evenly

    // INPUT DEVICE
    parameter real WT_RAD_S = 4.0e10,
    parameter real WT_T1    = 0.0,
    parameter real WT_T2    = 0.0,
    parameter real WT_V1    = 0.0,
    parameter real WT_TV    = 0.0,
    parameter real LS_H     = 0.5e-9,     // degeneration seen by the input, Re(Zin) = wT*Ls

    // INPUT LOSS AND DETUNING
    parameter real RLOSS_OHM = 16.5,
    parameter real RLOSS_T1  = 0.0,
    parameter real RLOSS_T2  = 0.0,
    parameter real RLOSS_V1  = 0.0,
    parameter real RLOSS_TV  = 0.0,
    parameter real X_OHM     = 0.0,       // reactance left in the input loop
    parameter real X_T1      = 0.0,
    parameter real X_T2      = 0.0,
    parameter real X_V1      = 0.0,
    parameter real X_TV      = 0.0,
    parameter real SOURCE_SHARE = 1.0,    // open-circuit voltage at rf over the antenna source's

    // OUTPUT LOAD
    parameter real RL_OHM = 230.0,        // |V(mix)| over the current that the legs deliver
    parameter real RL_T1  = 0.0,
    parameter real RL_T2  = 0.0,
    parameter real RL_V1  = 0.0,
    parameter real RL_TV  = 0.0,

    // CALIBRATION ARM
    parameter real CAL_PORT_MV   = 56.2,  // tone amplitude at the cal node
    parameter real CAL_SHARE     = 0.5,   // open-circuit voltage at rf over V(cal)
    parameter real CAL_SHARE_T1  = 0.0,
    parameter real CAL_SHARE_V1  = 0.0,
    parameter real CAL_DR_OHM    = 0.0,   // source resistance of the arm less the antenna's
    parameter real CAL_DR_T1     = 0.0,
    parameter real CAL_DR_V1     = 0.0,
    parameter real CAL_DX_OHM    = 0.0,   // source reactance of the arm less the antenna's
    parameter real DETECTOR_LOAD = 1.0,   // load at mix with det_en high over det_en low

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
        real dt, dv;
        dt = temp - 27.0;
        dv = vdd - 1.8;
        return p0 * (1.0 + t1 * dt + t2 * dt * dt + v1 * dv + tv * dt * dv);
    endfunction

    function automatic real share(input integer c);
        return FIXED_SHARE + (1.0 - FIXED_SHARE) * real'(c) / UNITS;
    endfunction

    function automatic real wt(input real temp, input real vdd);
        return law(WT_RAD_S, WT_T1, WT_T2, WT_V1, WT_TV, temp, vdd);
    endfunction

    function automatic real rloss(input real temp, input real vdd);
        return law(RLOSS_OHM, RLOSS_T1, RLOSS_T2, RLOSS_V1, RLOSS_TV, temp, vdd);
    endfunction

    function automatic real reactance(input real temp, input real vdd);
        return law(X_OHM, X_T1, X_T2, X_V1, X_TV, temp, vdd);
    endfunction

    function automatic real rl(input real temp, input real vdd);
        return law(RL_OHM, RL_T1, RL_T2, RL_V1, RL_TV, temp, vdd);
    endfunction

    // GAIN
    // G = 2*f*wT*RL / (w0*(Rs + Rloss + wT*Ls)), with the residual reactance of the input
    // loop added in quadrature, referred to half the antenna source voltage.
    function automatic real loop_ohm(input real extra_r, input real extra_x,
                                     input real temp, input real vdd);
        real r, x;
        r = RS_OHM + rloss(temp, vdd) + wt(temp, vdd) * LS_H + extra_r;
        x = reactance(temp, vdd) + extra_x;
        return $sqrt(r * r + x * x);
    endfunction

    function automatic real gain_at(input integer c, input real temp, input real vdd);
        return PROCESS_SCALE * 2.0 * SOURCE_SHARE * share(c) * wt(temp, vdd) * rl(temp, vdd)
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
        real cal_share, cal_dr;
        cal_share = CAL_SHARE * (1.0 + CAL_SHARE_T1 * (temp - 27.0) + CAL_SHARE_V1 * (vdd - 1.8));
        cal_dr = CAL_DR_OHM * (1.0 + CAL_DR_T1 * (temp - 27.0) + CAL_DR_V1 * (vdd - 1.8));
        return PROCESS_SCALE * cal_share * share(c) * wt(temp, vdd) * rl(temp, vdd) * DETECTOR_LOAD
               / (W0 * loop_ohm(cal_dr, CAL_DX_OHM, temp, vdd));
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
