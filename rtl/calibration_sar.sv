// Successive-approximation trim of the front-end gain, run once after enable.
module calibration_sar (
    input  logic       clk,
    input  logic       en,        // low holds the trim at mid code
    input  logic       decision,  // 1 when the gain is high
    output logic [4:0] code,
    output logic       sel_cal,
    output logic       det_en,
    output logic       strobe,
    output logic       done
);

    // The first strobe comes 40 cycles after det_en. The detector pair swings by tens of mV as the
    // arms change over and recovers over about 600 ns, and at 37 cycles it still read 2 mV high,
    // which put the MSB at the mercy of a 0.5 mV beat from the antenna. Later bits see smaller
    // steps and get 13 cycles. done rises 97 cycles after the release, 98 after the first edge
    // that sees en high.
    localparam int WAIT_CYCLES = 27;
    localparam int BIT_CYCLES  = 14;
    localparam int COUNT_BITS  = $clog2(BIT_CYCLES > WAIT_CYCLES ? BIT_CYCLES : WAIT_CYCLES);

    typedef enum logic [1:0] {WAIT, TRIAL, FINISHED} state_t;

    state_t     state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0] bit_index;
    logic [1:0] enable_sync;
    logic       run;             // en, released on clk

    // ENABLE SYNCHRONISER
    // en is asynchronous to clk. Its fall resets everything at once, and its rise reaches the
    // search only on the second clock edge, so every flop of the search leaves reset on the
    // same edge and the first flop has a cycle to settle.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign run = enable_sync[1];

    // CALIBRATION ARM AND DETECTORS
    // On from the release to done. They follow run through one gate, so they change over on the
    // edge that releases the search and the wait counts from there. run falls before done when en
    // falls, so neither glitches high.
    assign det_en  = run & ~done;
    assign sel_cal = det_en;

    // SEARCH
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            state     <= WAIT;
            count     <= '0;
            bit_index <= 3'd4;
            code      <= 5'b10000;
            strobe    <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                // bias and detector settling
                WAIT: begin
                    if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
                        state <= TRIAL;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // one bit: settle, strobe in the last cycle, decide on the edge after it
                TRIAL: begin
                    count  <= count + 1'b1;
                    strobe <= (count == COUNT_BITS'(BIT_CYCLES - 2));
                    if (count == COUNT_BITS'(BIT_CYCLES - 1)) begin
                        count <= '0;
                        if (decision)
                            code[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= FINISHED;
                            done  <= 1'b1;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
