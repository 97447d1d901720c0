// Reset test of calibration_sar: no output may be unknown once en has been low.
`timescale 1ns/1ps
module sar_reset;

    localparam real CLOCK_NS = 20.0;

    logic clk = 1'b0;
    logic en = 1'bx;                           // undriven at power-up
    logic decision = 1'bx;
    logic checking = 1'b0;
    logic random_decision = 1'b0;
    integer seed = 11;
    int unknown_outputs = 0;

    wire [4:0] code;
    wire sel_cal, det_en, strobe, done;
    wire [8:0] outputs = {done, strobe, det_en, sel_cal, code};

    always #(CLOCK_NS / 2) clk = ~clk;

    calibration_sar dut (
        .clk      (clk),
        .en       (en),
        .decision (decision),
        .code     (code),
        .sel_cal  (sel_cal),
        .det_en   (det_en),
        .strobe   (strobe),
        .done     (done)
    );

    // DECISION, NEW EACH CYCLE DURING A SEARCH
    always @(negedge clk)
        if (random_decision)
            decision = $random(seed) & 1;

    // MONITORS
    // Every output change and a sample every 0.5 ns, starting just after en first falls.
    always @(outputs)
        if (checking && $isunknown(outputs)) begin
            unknown_outputs++;
            $display("unknown output %b at %.2f ns", outputs, $realtime);
        end

    initial begin
        @(negedge en);
        #0.1 checking = 1'b1;
        forever begin
            if ($isunknown(outputs)) begin
                unknown_outputs++;
                $display("unknown output %b at %.2f ns", outputs, $realtime);
            end
            #0.5;
        end
    end

    // SEQUENCE
    initial begin
        #3 en = 1'b0;
        repeat (10) @(posedge clk);
        #4 decision = 1'b0;
        #4 decision = 1'bx;

        // search interrupted in mid-search
        #5 en = 1'b1;
        random_decision = 1'b1;
        repeat (60) @(posedge clk);
        #7 en = 1'b0;
        repeat (3) @(posedge clk);
        #13 en = 1'b1;

        // 2 ns low pulse during the second strobe
        repeat (48) @(posedge clk);
        #4 en = 1'b0;
        #2 en = 1'b1;

        // to done and after
        repeat (120) @(posedge clk);

        // en low for long, decision unknown
        #6 en = 1'b0;
        random_decision = 1'b0;
        decision = 1'bx;
        repeat (20) @(posedge clk);

        if (!checking) begin
            $display("the monitors never started");
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100us;
        $display("the reset test did not finish");
        $fatal(1);
    end

endmodule
