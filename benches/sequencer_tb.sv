// Self-checking testbench of the start-up sequencer (Icarus, -g2012)
`timescale 1ns / 100ps

module sequencer_tb;

    localparam real PERIOD_NS = 5.0;
    localparam int CLOCKS_PER_CONVERSION = 8;
    localparam int SELF_TEST_LIMIT = 24;
    localparam logic [5:0] TEST_CODE = 6'd32;

    typedef struct packed {
        logic       track;
        logic       test_sel;
        logic       coarse_az;
        logic       coarse_strobe;
        logic       fine_az;
        logic       fine_held;
        logic       fine_strobe;
        logic       seg_clear;
        logic       seg_capture;
        logic [5:0] code;
        logic       valid;
        logic       ready;
        logic       fault;
    } outputs_t;

    logic       clk = 1'b0;
    logic       enable;
    logic [5:0] gray_in;

    wire        track, test_sel, coarse_az, coarse_strobe, fine_az, fine_held, fine_strobe;
    wire        seg_clear, seg_capture, valid, ready, fault;
    wire  [5:0] code;

    sequencer dut (
        .clk          (clk),
        .enable       (enable),
        .gray_in      (gray_in),
        .track        (track),
        .test_sel     (test_sel),
        .coarse_az    (coarse_az),
        .coarse_strobe(coarse_strobe),
        .fine_az      (fine_az),
        .fine_held    (fine_held),
        .fine_strobe  (fine_strobe),
        .seg_clear    (seg_clear),
        .seg_capture  (seg_capture),
        .code         (code),
        .valid        (valid),
        .ready        (ready),
        .fault        (fault)
    );

    outputs_t outputs;
    assign outputs = {track, test_sel, coarse_az, coarse_strobe, fine_az, fine_held, fine_strobe,
                      seg_clear, seg_capture, code, valid, ready, fault};

    always #(PERIOD_NS / 2) clk = ~clk;

    // scenario
    string      scenario;
    logic [5:0] answers [0:255];
    bit         passes;
    int         last_test;
    int         first_az_cycle;
    int         first_conversion_cycle;
    int         self_test_end;

    // counters
    int cycle;
    int failures = 0;
    int unknown_outputs = 0;
    bit checking = 1'b0;
    int ready_cycle, fault_cycle, valid_pulses;

    always @(posedge enable) cycle = 0;
    always @(posedge clk) if (enable === 1'b1) cycle++;

    always @(posedge ready) ready_cycle = cycle;
    always @(posedge fault) fault_cycle = cycle;
    always @(posedge valid) valid_pulses++;

    // converter stand-in
    // The encoder's Gray code settles after the fine strobe and stays until the next segment is taken.
    // Between the two it is unknown, so that a code register loaded at the wrong edge reads x.
    int conversion;

    always @(posedge fine_strobe) begin
        #1 gray_in = answers[conversion] ^ (answers[conversion] >> 1);
        conversion++;
    end

    always @(posedge seg_capture) #1 gray_in = 'x;

    always @(negedge enable) begin
        conversion = 0;
        gray_in = 'x;
    end

    // expected outputs
    function automatic outputs_t reset_outputs();
        outputs_t value = '0;
        value.test_sel = 1'b1;
        value.fine_held = 1'b1;
        value.seg_clear = 1'b1;
        return value;
    endfunction

    // level of a phase in half period 0 to 15 of a conversion, for a window in ns from its first rising edge
    function automatic logic in_window(int step, real from_ns, real to_ns);
        real start_ns = step * PERIOD_NS / 2;
        return start_ns >= from_ns && start_ns < to_ns;
    endfunction

    function automatic outputs_t expected_outputs(int clocks, int half);
        outputs_t value = reset_outputs();
        int conversion_index, slot, step;

        if (enable !== 1'b1 || clocks < first_az_cycle) return value;

        if (clocks < first_conversion_cycle) begin
            value.track = 1'b1;
            value.coarse_az = 1'b1;
            value.fine_az = 1'b1;
            return value;
        end

        if (!passes && clocks >= self_test_end) begin
            value.fault = 1'b1;
            value.code = answers[last_test];
            if (clocks == self_test_end && last_test > 0) value.code = answers[last_test - 1];
            return value;
        end

        conversion_index = (clocks - first_conversion_cycle) / CLOCKS_PER_CONVERSION;
        slot = (clocks - first_conversion_cycle) % CLOCKS_PER_CONVERSION;
        step = 2 * slot + half;

        value.track = in_window(step, 0.0, 15.0);
        value.coarse_az = in_window(step, 0.0, 17.5);
        value.coarse_strobe = in_window(step, 22.5, 40.0);
        value.seg_clear = in_window(step, 0.0, 20.0);
        value.seg_capture = in_window(step, 25.0, 30.0);
        value.fine_az = in_window(step, 0.0, 32.5);
        value.fine_held = !in_window(step, 22.5, 32.5);
        value.fine_strobe = in_window(step, 37.5, 40.0);

        value.test_sel = clocks < self_test_end;
        value.ready = clocks >= self_test_end;
        // the binary code follows one clock after the Gray register at the conversion's end
        if (slot > 0 && conversion_index > 0) value.code = answers[conversion_index - 1];
        if (slot == 0 && conversion_index > 1) value.code = answers[conversion_index - 2];
        value.valid = slot == 1 && conversion_index - 1 > last_test;
        return value;
    endfunction

    function automatic string describe(int clocks, int half);
        int offset = clocks - first_conversion_cycle;
        string which = "first";
        if (half) which = "second";
        if (enable !== 1'b1) return "enable low";
        if (clocks < first_az_cycle) return $sformatf("clock %0d, bias wait", clocks);
        if (offset < 0) return $sformatf("clock %0d, first auto-zero", clocks);
        return $sformatf("clock %0d, conversion %0d slot %0d %s half", clocks, offset / CLOCKS_PER_CONVERSION,
                         offset % CLOCKS_PER_CONVERSION, which);
    endfunction

    // checks
    task automatic fail(input string message);
        failures++;
        $display("FAIL %9.1f ns, %s: %s", $realtime, scenario, message);
    endtask

    task automatic compare(input string where, input string name, input logic [5:0] actual,
                           input logic [5:0] expected);
        if (actual !== expected) fail($sformatf("%s, %s is %0d, expected %0d", where, name, actual, expected));
    endtask

    task automatic check_outputs;
        outputs_t actual, expected;
        int half;
        string where;

        if (checking) begin
            actual = outputs;
            half = clk ? 0 : 1;
            expected = expected_outputs(cycle, half);
            where = describe(cycle, half);

            for (int bit_index = 0; bit_index < $bits(outputs_t); bit_index++)
                if (actual[bit_index] !== 1'b0 && actual[bit_index] !== 1'b1) unknown_outputs++;

            compare(where, "track", actual.track, expected.track);
            compare(where, "test_sel", actual.test_sel, expected.test_sel);
            compare(where, "coarse_az", actual.coarse_az, expected.coarse_az);
            compare(where, "coarse_strobe", actual.coarse_strobe, expected.coarse_strobe);
            compare(where, "fine_az", actual.fine_az, expected.fine_az);
            compare(where, "fine_held", actual.fine_held, expected.fine_held);
            compare(where, "fine_strobe", actual.fine_strobe, expected.fine_strobe);
            compare(where, "seg_clear", actual.seg_clear, expected.seg_clear);
            compare(where, "seg_capture", actual.seg_capture, expected.seg_capture);
            compare(where, "code", actual.code, expected.code);
            compare(where, "valid", actual.valid, expected.valid);
            compare(where, "ready", actual.ready, expected.ready);
            compare(where, "fault", actual.fault, expected.fault);
        end
    endtask

    // one check a half period, 1 ns after each clock edge, and one just after enable falls
    always @(posedge clk) #1 check_outputs();
    always @(negedge clk) #1 check_outputs();
    always @(negedge enable) #0.1 check_outputs();

    // scenario steps
    task automatic begin_scenario(input string name);
        scenario = name;
        for (int n = 0; n < 256; n++) answers[n] = 6'((37 * n + 11) % 64);
        ready_cycle = -1;
        fault_cycle = -1;
        valid_pulses = 0;
    endtask

    // The self-test ends with the first pair of 32s, or after SELF_TEST_LIMIT conversions without one.
    task automatic plan_self_test;
        passes = 1'b0;
        last_test = SELF_TEST_LIMIT - 1;
        for (int n = 1; n < SELF_TEST_LIMIT && !passes; n++) begin
            if (answers[n] == TEST_CODE && answers[n - 1] == TEST_CODE) begin
                passes = 1'b1;
                last_test = n;
            end
        end
        self_test_end = first_conversion_cycle + CLOCKS_PER_CONVERSION * (last_test + 1);
    endtask

    task automatic raise_enable(input real after_edge_ns);
        plan_self_test();
        @(posedge clk);
        #(after_edge_ns) enable = 1'b1;
    endtask

    // returns 0.2 ns after the rising edge that ends the given clock count after enable
    task automatic wait_clocks(input int clocks);
        do begin
            @(posedge clk);
            #0.2;
        end while (cycle < clocks);
    endtask

    function automatic string rose_at(int clocks);
        string text = "never rose";
        if (clocks >= 0) text = $sformatf("rose at clock %0d", clocks);
        return text;
    endfunction

    task automatic finish_scenario;
        int column_codes = 0;
        if (passes && cycle > self_test_end) column_codes = (cycle - self_test_end - 1) / CLOCKS_PER_CONVERSION;

        if (passes && ready_cycle != self_test_end)
            fail($sformatf("ready %s, expected at clock %0d", rose_at(ready_cycle), self_test_end));
        if (!passes && ready_cycle != -1)
            fail($sformatf("ready %s in a failing self-test", rose_at(ready_cycle)));
        if (!passes && fault_cycle != self_test_end)
            fail($sformatf("fault %s, expected at clock %0d", rose_at(fault_cycle), self_test_end));
        if (passes && fault_cycle != -1)
            fail($sformatf("fault %s in a passing self-test", rose_at(fault_cycle)));
        if (valid_pulses != column_codes)
            fail($sformatf("%0d valid pulses for %0d column codes", valid_pulses, column_codes));

        $display("%s: ready %s, fault %s, %0d valid pulses", scenario, rose_at(ready_cycle), rose_at(fault_cycle),
                 valid_pulses);
    endtask

    // enable falls at the given clock count, after_edge_ns after its rising edge, and stays low
    task automatic drop_enable(input int clocks, input real after_edge_ns, input int low_clocks);
        wait_clocks(clocks);
        finish_scenario();
        #(after_edge_ns - 0.2) enable = 1'b0;
        repeat (low_clocks) @(posedge clk);
    endtask

    function automatic int conversion_start(int index);
        return first_conversion_cycle + CLOCKS_PER_CONVERSION * index;
    endfunction

    initial begin
        // enable takes two edges through the synchroniser and one more to leave IDLE
        first_az_cycle = 3 + dut.BIAS_CYCLES;
        first_conversion_cycle = first_az_cycle + dut.FIRST_AZ_CYCLES;
        enable = 1'b0;
        gray_in = 'x;
        cycle = 0;
        scenario = "power-up";

        @(posedge clk);
        checking = 1'b1;
        repeat (4) @(posedge clk);

        // two 32s at once; enable falls in slot 5 of a column conversion, with most phases active
        begin_scenario("start-up");
        answers[0] = TEST_CODE;
        answers[1] = TEST_CODE;
        raise_enable(0.6);
        drop_enable(conversion_start(12) + 5, 3.7, 6);

        // lone 32s between other codes; enable falls while valid is high
        begin_scenario("lone 32s");
        answers[0] = 32;
        answers[1] = 31;
        answers[2] = 32;
        answers[3] = 0;
        answers[4] = 32;
        answers[5] = 63;
        answers[6] = 33;
        answers[7] = 32;
        answers[8] = 32;
        raise_enable(3.8);
        drop_enable(self_test_end + 6 * CLOCKS_PER_CONVERSION, 1.5, 5);

        // the pair of 32s completes in the last conversion that the self-test allows
        begin_scenario("last chance");
        for (int n = 0; n < SELF_TEST_LIMIT - 2; n++) answers[n] = n % 2 ? 31 : 32;
        answers[SELF_TEST_LIMIT - 2] = TEST_CODE;
        answers[SELF_TEST_LIMIT - 1] = TEST_CODE;
        raise_enable(1.1);
        drop_enable(self_test_end + 3 * CLOCKS_PER_CONVERSION + 2, 0.4, 4);

        // no pair within the limit; a pair right after it must not raise ready
        begin_scenario("fault");
        for (int n = 0; n < SELF_TEST_LIMIT - 2; n++) answers[n] = n % 2 ? 33 : 32;
        answers[SELF_TEST_LIMIT - 2] = 31;
        for (int n = SELF_TEST_LIMIT - 1; n < 64; n++) answers[n] = TEST_CODE;
        raise_enable(2.0);
        drop_enable(self_test_end + 30 * CLOCKS_PER_CONVERSION + 3, 2.9, 6);

        // a clean start-up after the fault
        begin_scenario("restart");
        answers[0] = TEST_CODE;
        answers[1] = TEST_CODE;
        raise_enable(4.6);
        drop_enable(self_test_end + 4 * CLOCKS_PER_CONVERSION + 7, 4.1, 3);

        checking = 1'b0;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
