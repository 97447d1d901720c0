// Self-checking testbench of calibration_sar closed around the real-number model.
`timescale 1ns/1ps
module sar_bench;

    localparam real CLOCK_NS = 20.0;
    localparam int  PROCESSES = 25;
    localparam int  OFFSETS = 5;
    localparam int  CASES = PROCESSES * OFFSETS;
    localparam real OFFSET_STEP_MV = 2.25;     // -4.5 to 4.5 mV, 3 sigma of 1.5 mV
    localparam int  HOLD_CYCLES = 200;
    localparam int  PRINTED_FAILURES = 40;

    // EXPECTED TIMING, IN CLOCK EDGES AFTER EN RISES
    localparam int WAIT_CYCLES = 27;
    localparam int BIT_CYCLES = 14;
    localparam int BITS = 5;
    localparam int RELEASE_EDGE = 2;
    localparam int DET_EN_EDGE = RELEASE_EDGE;
    localparam int FIRST_STROBE_EDGE = DET_EN_EDGE + WAIT_CYCLES + BIT_CYCLES - 1;
    localparam int DONE_EDGE = DET_EN_EDGE + WAIT_CYCLES + BITS * BIT_CYCLES;
    // done's edge at most this long after en: the specification's 2 us, less 1 ns for the clock to
    // output of the flop that holds done (0.92 ns in the kit's slow Liberty, scripts/frontend.py)
    localparam real DONE_LIMIT_NS = 1999.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic override = 1'b0;                     // decision driven by the bench after done
    logic forced_decision = 1'b0;
    logic [4:0] probe_code = 5'd0;
    logic probe_strobe = 1'b0;

    wire [CASES-1:0][4:0] code;
    wire [CASES-1:0] sel_cal, det_en, strobe, done, decision, model_decision, probe_decision;

    real    offset_mv [CASES];
    real    spread_db [CASES];
    real    untrimmed_db [CASES];
    int     strobe_count [CASES];
    logic [31:0] high_at [CASES];              // reference decision at each code
    int     first_high [CASES];
    int     found [CASES];

    int     failures = 0;
    realtime en_rise_ns = 0.0;                 // when en last rose
    realtime longest_done_ns = 0.0;            // longest en to done of the searches followed to done
    int     toggles = 0;
    integer seed = 7;

    always #(CLOCK_NS / 2) clk = ~clk;

    // CASES: PROCESS SPREAD BY OFFSET
    // Each case has a model in the loop and an identical reference model that the bench
    // sweeps over every code to find where the decision turns.
    for (genvar p = 0; p < PROCESSES; p++) begin : process
        for (genvar o = 0; o < OFFSETS; o++) begin : offset
            localparam int  INDEX = p * OFFSETS + o;
            localparam real SPREAD_DB = -12.0 + 1.0 * p;    // wide enough for the model's nominal gain to move
            localparam real SCALE = 10.0 ** (SPREAD_DB / 20.0);
            localparam real OFFSET_MV = OFFSET_STEP_MV * (o - (OFFSETS - 1) / 2);

            assign decision[INDEX] = override ? forced_decision : model_decision[INDEX];

            calibration_sar dut (
                .clk      (clk),
                .en       (en),
                .decision (decision[INDEX]),
                .code     (code[INDEX]),
                .sel_cal  (sel_cal[INDEX]),
                .det_en   (det_en[INDEX]),
                .strobe   (strobe[INDEX]),
                .done     (done[INDEX])
            );

            rx_frontend_model #(.OFFSET_MV(OFFSET_MV), .PROCESS_SCALE(SCALE)) model (
                .code     (code[INDEX]),
                .det_en   (det_en[INDEX]),
                .strobe   (strobe[INDEX]),
                .decision (model_decision[INDEX])
            );

            rx_frontend_model #(.OFFSET_MV(OFFSET_MV), .PROCESS_SCALE(SCALE)) reference (
                .code     (probe_code),
                .det_en   (1'b1),
                .strobe   (probe_strobe),
                .decision (probe_decision[INDEX])
            );

            initial begin
                offset_mv[INDEX] = OFFSET_MV;
                spread_db[INDEX] = SPREAD_DB;
                untrimmed_db[INDEX] = model.gain_db(16);
            end

            always @(posedge strobe[INDEX]) strobe_count[INDEX] = strobe_count[INDEX] + 1;
        end
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINTED_FAILURES)
            $display("FAIL %s", what);
    endtask

    function automatic string case_name(input int index);
        return $sformatf("case %0d (spread %+.2f dB, offset %+.2f mV)", index, spread_db[index], offset_mv[index]);
    endfunction

    // REFERENCE SWEEP
    task automatic sweep_reference();
        for (int c = 0; c < 32; c++) begin
            probe_code = 5'(c);
            #5 probe_strobe = 1'b1;
            #5 probe_strobe = 1'b0;
            #5;
            for (int i = 0; i < CASES; i++)
                high_at[i][c] = probe_decision[i];
        end

        for (int i = 0; i < CASES; i++) begin
            first_high[i] = 32;
            for (int c = 31; c >= 0; c--)
                if (high_at[i][c] === 1'b1)
                    first_high[i] = c;
            for (int c = 0; c < 32; c++)
                if (high_at[i][c] !== (c >= first_high[i])) begin
                    fail($sformatf("%s: reference decision is not monotonic in the code (%b)", case_name(i), high_at[i]));
                    break;
                end
        end
    endtask

    // EN CONTROL
    always @(posedge en) en_rise_ns = $realtime;

    task automatic release_en(input real phase_ns);
        @(posedge clk);
        #(phase_ns) en = 1'b1;
    endtask

    task automatic drop_en();
        @(posedge clk);
        #3 en = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    task automatic check_reset_state(input string run_name);
        for (int i = 0; i < CASES; i++)
            if (code[i] !== 5'd16 || sel_cal[i] !== 1'b0 || det_en[i] !== 1'b0 || strobe[i] !== 1'b0 || done[i] !== 1'b0)
                fail($sformatf("%s, %s: outputs not reset at once when en falls (code %0d, sel_cal %b, det_en %b, strobe %b, done %b)",
                               run_name, case_name(i), code[i], sel_cal[i], det_en[i], strobe[i], done[i]));
    endtask

    // SEARCH CHECK
    // Counts edges from the rise of en and checks every output after each edge. The bit
    // under trial must follow the decision that the model gave in the strobe cycle. With
    // last_edge at 0 the search is followed to done and its code checked.
    task automatic check_search(input string run_name, input int last_edge);
        logic [4:0] expected [CASES];
        logic [CASES-1:0] latched, bad_enable, bad_strobe, bad_done, bad_code;
        int stop;
        bit strobe_edge, read_edge;
        int bit_number;

        stop = last_edge > 0 ? last_edge : DONE_EDGE + 2;
        for (int i = 0; i < CASES; i++) begin
            expected[i] = 5'd16;
            strobe_count[i] = 0;
        end
        latched = '0;
        bad_enable = '0;
        bad_strobe = '0;
        bad_done = '0;
        bad_code = '0;

        for (int n = 1; n <= stop; n++) begin
            @(posedge clk);
            if (n == DONE_EDGE && last_edge == 0) begin
                if ($realtime - en_rise_ns > longest_done_ns)
                    longest_done_ns = $realtime - en_rise_ns;
                if ($realtime - en_rise_ns > DONE_LIMIT_NS)
                    fail($sformatf("%s: done's edge %.2f ns after en", run_name, $realtime - en_rise_ns));
            end
            #0.5;
            strobe_edge = n >= FIRST_STROBE_EDGE && n < DONE_EDGE && (n - FIRST_STROBE_EDGE) % BIT_CYCLES == 0;
            read_edge = n > FIRST_STROBE_EDGE && n <= DONE_EDGE && (n - FIRST_STROBE_EDGE) % BIT_CYCLES == 1;
            bit_number = 4 - (n - FIRST_STROBE_EDGE) / BIT_CYCLES;

            for (int i = 0; i < CASES; i++) begin
                if (read_edge) begin
                    if (latched[i])
                        expected[i][bit_number] = 1'b0;
                    if (bit_number > 0)
                        expected[i][bit_number - 1] = 1'b1;
                end

                if (det_en[i] !== (n >= DET_EN_EDGE && n < DONE_EDGE) || sel_cal[i] !== det_en[i]) begin
                    if (!bad_enable[i])
                        fail($sformatf("%s, %s: det_en %b and sel_cal %b after edge %0d", run_name, case_name(i), det_en[i], sel_cal[i], n));
                    bad_enable[i] = 1'b1;
                end
                if (strobe[i] !== strobe_edge) begin
                    if (!bad_strobe[i])
                        fail($sformatf("%s, %s: strobe %b after edge %0d", run_name, case_name(i), strobe[i], n));
                    bad_strobe[i] = 1'b1;
                end
                if (done[i] !== (n >= DONE_EDGE)) begin
                    if (!bad_done[i])
                        fail($sformatf("%s, %s: done %b after edge %0d, %0d cycles from the synchronised release",
                                       run_name, case_name(i), done[i], n, n - RELEASE_EDGE));
                    bad_done[i] = 1'b1;
                end
                if (code[i] !== expected[i]) begin
                    if (!bad_code[i])
                        fail($sformatf("%s, %s: code %0d after edge %0d where the decisions give %0d",
                                       run_name, case_name(i), code[i], n, expected[i]));
                    bad_code[i] = 1'b1;
                end
            end

            @(negedge clk);
            latched = decision;
        end

        if (last_edge > 0)
            return;

        for (int i = 0; i < CASES; i++) begin
            found[i] = code[i];
            if (strobe_count[i] != BITS)
                fail($sformatf("%s, %s: %0d strobes", run_name, case_name(i), strobe_count[i]));
            if ($isunknown(code[i]) || found[i] < first_high[i] - 1 || found[i] > first_high[i])
                fail($sformatf("%s, %s: code %0d, where the reference turns high at %0d", run_name, case_name(i), code[i], first_high[i]));
        end
    endtask

    // HOLD AFTER DONE
    task automatic check_hold(input string run_name);
        logic [4:0] final_code [CASES];
        logic [CASES-1:0] bad;

        for (int i = 0; i < CASES; i++)
            final_code[i] = code[i];
        bad = '0;
        override = 1'b1;
        fork
            while (override) begin
                #(($random(seed) & 255) / 10.0);
                forced_decision = ~forced_decision;
                toggles++;
            end
            begin
                repeat (HOLD_CYCLES) begin
                    @(posedge clk);
                    #0.5;
                    for (int i = 0; i < CASES; i++)
                        if (!bad[i] && (code[i] !== final_code[i] || done[i] !== 1'b1 || strobe[i] !== 1'b0 || det_en[i] !== 1'b0 || sel_cal[i] !== 1'b0)) begin
                            fail($sformatf("%s, %s: after done, code %0d against %0d, done %b, strobe %b, det_en %b",
                                           run_name, case_name(i), code[i], final_code[i], done[i], strobe[i], det_en[i]));
                            bad[i] = 1'b1;
                        end
                end
                override = 1'b0;
            end
        join
    endtask

    // SEQUENCE
    real phases_ns [6] = '{0.1, 0.4, 5.0, 10.0, 15.0, 19.6};

    initial begin
        int lowest, highest;
        string codes;

        sweep_reference();

        foreach (phases_ns[k]) begin
            drop_en();
            check_reset_state("en low");
            release_en(phases_ns[k]);
            check_search($sformatf("en released %.1f ns after clk", phases_ns[k]), 0);
            check_hold($sformatf("en released %.1f ns after clk", phases_ns[k]));
        end

        // en low for three cycles in the bit before last
        drop_en();
        release_en(7.0);
        check_search("search interrupted", FIRST_STROBE_EDGE + 3 * BIT_CYCLES - 6);
        @(posedge clk);
        #7 en = 1'b0;
        #0.2 check_reset_state("en falling in mid-search");
        repeat (3) @(posedge clk);
        #13 en = 1'b1;
        check_search("search restarted", 0);
        check_hold("search restarted");

        // en low for 2 ns while the third strobe is high
        drop_en();
        release_en(12.0);
        check_search("search pulsed", FIRST_STROBE_EDGE + 2 * BIT_CYCLES);
        #3 en = 1'b0;
        #0.2 check_reset_state("en pulsed low during a strobe");
        #1.8 en = 1'b1;
        check_search("search restarted after a pulse", 0);
        check_hold("search restarted after a pulse");

        // the spread must carry the balance to both ends of the trim range
        lowest = 32;
        highest = -1;
        for (int i = 0; i < CASES; i++) begin
            if (first_high[i] < lowest) lowest = first_high[i];
            if (first_high[i] > highest) highest = first_high[i];
        end
        if (lowest > 1 || highest < 31)
            fail($sformatf("the process cases turn high between codes %0d and %0d only, not across the trim range", lowest, highest));

        for (int p = 0; p < PROCESSES; p++) begin
            codes = "";
            for (int o = 0; o < OFFSETS; o++)
                codes = {codes, $sformatf(" %2d/%2d", found[p * OFFSETS + o], first_high[p * OFFSETS + o])};
            $display("spread %+.2f dB, untrimmed %.2f dB, code/turn at offsets -4.5 to 4.5 mV:%s",
                     spread_db[p * OFFSETS], untrimmed_db[p * OFFSETS], codes);
        end
        $display("longest en to done edge %.2f ns", longest_done_ns);
        $display("decision toggled %0d times while the code was held", toggles);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL the bench did not finish");
        $fatal(1);
    end

endmodule
