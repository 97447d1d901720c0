// Co-simulation shell with one input and one output vector, because vlnggen reorders ports.
module calibration_sar_cosim (
    input  wire [2:0] digital_in,   // {decision, en, clk}
    output wire [8:0] digital_out   // {done, strobe, det_en, sel_cal, code[4:0]}
);

    calibration_sar sar (
        .clk      (digital_in[0]),
        .en       (digital_in[1]),
        .decision (digital_in[2]),
        .code     (digital_out[4:0]),
        .sel_cal  (digital_out[5]),
        .det_en   (digital_out[6]),
        .strobe   (digital_out[7]),
        .done     (digital_out[8])
    );

endmodule
