// Start-up and conversion sequencer of the column ADC.
// After enable rises we wait for the bias, hold one long auto-zero while the coupling capacitors charge,
// then convert the code-32 tap until two conversions in a row give 32, and only then sample the column
// and raise ready. Every conversion is eight clock periods, and its switch phases fall on both clock edges.
// The encoder gives its code in Gray, which is registered as it is at the end of the conversion, so
// that a fine decision still moving at that edge can only give one of its two codes. One clock later
// the code pins take its binary, and valid is high for that clock when it is a new column code.

module sequencer #(
    // The hold amplifier's cascode biases settle 0.6 to 0.7 us after enable (staircase, tt, extracted
    // comparators); with 20 cycles the self-test at 30 MS/s needed five conversions. 60 cycles start the
    // self-test at 0.73 us (25 MS/s) and 0.6 us (30 MS/s), and a fault still shows by 1.7 us.
    parameter int BIAS_CYCLES = 60,
    parameter int FIRST_AZ_CYCLES = 80,
    parameter int TEST_LIMIT = 24
) (
    input  logic       clk,
    input  logic       enable,
    input  logic [5:0] gray_in,

    output logic       track,
    output logic       test_sel,
    output logic       coarse_az,
    output logic       coarse_strobe,
    output logic       fine_az,
    output logic       fine_held,
    output logic       fine_strobe,
    output logic       seg_clear,
    output logic       seg_capture,
    output logic [5:0] code,
    output logic       valid,
    output logic       ready,
    output logic       fault
);

    // code 32 in Gray
    localparam logic [5:0] TEST_GRAY = 6'b110000;

    typedef enum logic [2:0] {
        IDLE,
        BIAS_WAIT,
        FIRST_AZ,
        SELF_TEST,
        CONVERT,
        FAILED
    } state_t;

    state_t     state;
    logic [1:0] enable_sync;
    logic       run;
    logic [6:0] wait_count;
    logic [2:0] slot;
    logic [4:0] tests;
    logic       last_was_test_code;
    logic       fine_gap;
    logic [5:0] gray;
    logic       code_due;
    logic       column_due;

    // enable synchroniser, cleared at once when enable falls
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) enable_sync <= '0;
        else         enable_sync <= {enable_sync[0], 1'b1};
    end

    assign run = enable_sync[1];

    wire converting = (state == SELF_TEST) || (state == CONVERT);
    wire [2:0] next_slot = slot + 3'd1;
    wire conversion_end = converting && (slot == 3'd7);
    wire test_code = (gray_in == TEST_GRAY);

    // binary of the Gray register
    logic [5:0] binary;
    always_comb
        for (int bit_index = 0; bit_index < 6; bit_index++)
            binary[bit_index] = ^(gray >> bit_index);

    // state, counters and output register
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            state <= IDLE;
            wait_count <= '0;
            slot <= '0;
            tests <= '0;
            last_was_test_code <= 1'b0;
            gray <= '0;
            code_due <= 1'b0;
            column_due <= 1'b0;
            code <= '0;
            valid <= 1'b0;
            ready <= 1'b0;
            fault <= 1'b0;
            test_sel <= 1'b1;
        end else begin
            // binary code and valid, one clock after the Gray register
            code_due <= conversion_end;
            column_due <= conversion_end && (state == CONVERT);
            valid <= column_due;
            if (code_due) code <= binary;

            case (state)
                IDLE: begin
                    state <= BIAS_WAIT;
                    wait_count <= '0;
                end

                BIAS_WAIT: begin
                    wait_count <= wait_count + 7'd1;
                    if (wait_count == 7'(BIAS_CYCLES - 1)) begin
                        state <= FIRST_AZ;
                        wait_count <= '0;
                    end
                end

                FIRST_AZ: begin
                    wait_count <= wait_count + 7'd1;
                    if (wait_count == 7'(FIRST_AZ_CYCLES - 1)) begin
                        state <= SELF_TEST;
                        slot <= '0;
                    end
                end

                SELF_TEST, CONVERT: begin
                    slot <= next_slot;
                    if (conversion_end) begin
                        gray <= gray_in;
                        if (state == SELF_TEST) begin
                            // counted whatever the code, to keep the code off this path
                            tests <= tests + 5'd1;
                            last_was_test_code <= test_code;
                            if (test_code && last_was_test_code) begin
                                state <= CONVERT;
                                ready <= 1'b1;
                                test_sel <= 1'b0;
                            end else if (tests == 5'(TEST_LIMIT - 1)) begin
                                state <= FAILED;
                                fault <= 1'b1;
                            end
                        end
                    end
                end

                default: begin
                    state <= FAILED;
                end
            endcase
        end
    end

    // phases switched on the rising edge: they take the slot that starts at this edge
    wire [2:0] slot_after = (state == FIRST_AZ && wait_count == 7'(FIRST_AZ_CYCLES - 1)) ? 3'd0 : next_slot;
    wire converting_after = converting || (state == FIRST_AZ && wait_count == 7'(FIRST_AZ_CYCLES - 1));
    wire leaving = conversion_end && (state == SELF_TEST) && !(test_code && last_was_test_code)
                   && (tests == 5'(TEST_LIMIT - 1));

    // Most phases have one edge on the rising clock and the other on the falling one. Each is the
    // AND of a register of either edge, so that it cannot glitch between them.
    logic coarse_early, coarse_window, fine_early, fine_window;
    logic coarse_late, coarse_fire, fine_late, fine_fire;
    wire first_az_level = (state == FIRST_AZ) || (state == BIAS_WAIT && wait_count == 7'(BIAS_CYCLES - 1));

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            track <= 1'b0;
            coarse_early <= 1'b0;
            coarse_window <= 1'b0;
            fine_early <= 1'b0;
            fine_window <= 1'b0;
            seg_clear <= 1'b1;
            seg_capture <= 1'b0;
        end else if (converting_after && !leaving) begin
            track <= (slot_after <= 3'd2);
            coarse_early <= (slot_after <= 3'd3);
            coarse_window <= (slot_after >= 3'd4);
            fine_early <= (slot_after <= 3'd6);
            fine_window <= (slot_after == 3'd7);
            seg_clear <= (slot_after <= 3'd3);
            seg_capture <= (slot_after == 3'd5);
        end else begin
            // the long first auto-zero: sampling switch on and every capacitor on its tap
            track <= first_az_level;
            coarse_early <= first_az_level;
            coarse_window <= 1'b0;
            fine_early <= first_az_level;
            fine_window <= 1'b0;
            seg_clear <= 1'b1;
            seg_capture <= 1'b0;
        end
    end

    // falling-edge halves, in the middle of slots 3 to 7
    always_ff @(negedge clk or negedge run) begin
        if (!run) begin
            coarse_late <= 1'b0;
            coarse_fire <= 1'b0;
            fine_late <= 1'b0;
            fine_fire <= 1'b0;
            fine_gap <= 1'b0;
        end else begin
            coarse_late <= converting && (slot == 3'd3);
            coarse_fire <= converting && (slot >= 3'd4);
            fine_late <= converting && (slot == 3'd6);
            fine_fire <= converting && (slot == 3'd7);
            fine_gap <= converting && ((slot == 3'd4) || (slot == 3'd5));
        end
    end

    // coarse capacitors on their taps until 17.5 ns, while the held step settles; latch from 22.5 ns
    assign coarse_az = coarse_early && !coarse_late;
    assign coarse_strobe = coarse_window && coarse_fire;

    // fine capacitors off held from 22.5 ns, before the segment taken at 25 ns connects them to their
    // taps, until their auto-zero ends at 32.5 ns; fine latch from 37.5 ns
    assign fine_az = fine_early && !fine_late;
    assign fine_held = !(fine_az && fine_gap);
    assign fine_strobe = fine_window && fine_fire;

endmodule
