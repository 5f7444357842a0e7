// Gain controller testbench

`timescale 1ns / 1ps

module lna_gain_ctrl_tb;

    localparam int  SETTLE_CYCLES = 48;
    localparam real PERIOD        = 62.5;
    localparam int  RANDOM_STEPS  = 600;
    localparam int  PRINT_LIMIT   = 20;

    typedef enum int {MODE_LOW = 0, MODE_BOTH = 1, MODE_HIGH = 2} mode_t;

    logic CLK   = 1'b0;
    logic RST_N = 1'b1;
    logic GAIN  = 1'b1;
    logic S2_EN;
    logic BYP_EN;
    logic READY;

    int failures = 0;
    int unknowns = 0;
    bit checking = 1'b0;

    lna_gain_ctrl #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) dut (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .GAIN   (GAIN),
        .S2_EN  (S2_EN),
        .BYP_EN (BYP_EN),
        .READY  (READY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    task automatic fail(input string what);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("  FAIL at %0.3f ns: %s (S2_EN %b, BYP_EN %b, READY %b)",
                     $realtime, what, S2_EN, BYP_EN, READY);
    endtask

    // Model the sequence
    // The model counts clock edges since reset release and remembers the edge on which
    // stage 2 was turned on. GAIN reaches the sequencer two edges after it is sampled, and
    // the samples taken in reset read as low gain.
    mode_t model_mode;
    int    model_edge;
    int    model_make_edge;
    bit    model_request;
    bit    gain_pipe[$];

    // Count the changes the model takes, by mode before and after, and the resets by mode
    int changes[3][3];
    int resets[3];

    function automatic bit expected_s2();
        return model_mode != MODE_LOW;
    endfunction

    function automatic bit expected_byp();
        return model_mode != MODE_HIGH;
    endfunction

    function automatic bit expected_ready();
        return model_mode != MODE_BOTH;
    endfunction

    task automatic model_reset();
        model_mode      = MODE_LOW;
        model_edge      = 0;
        model_make_edge = 0;
        model_request   = 1'b0;
        gain_pipe       = '{1'b0, 1'b0};
    endtask

    task automatic model_clock();
        mode_t next;

        model_edge++;
        model_request = gain_pipe.pop_front();
        gain_pipe.push_back(GAIN);

        next = model_mode;
        if (!model_request) begin
            next = MODE_LOW;
        end else if (model_mode == MODE_LOW) begin
            next            = MODE_BOTH;
            model_make_edge = model_edge;
        end else if (model_mode == MODE_BOTH && model_edge - model_make_edge == SETTLE_CYCLES) begin
            next = MODE_HIGH;
        end

        if (next != model_mode) changes[int'(model_mode)][int'(next)]++;
        model_mode = next;
    endtask

    initial model_reset();

    always @(posedge CLK) if (RST_N === 1'b1) model_clock();

    // Reset the model and check the reset state at once
    always @(negedge RST_N) begin
        if (checking) resets[int'(model_mode)]++;
        model_reset();
        checking = 1'b1;
        #0.001;
        if (count_unknowns() != 0) begin
            unknowns += count_unknowns();
            fail("unknown output at reset assertion");
        end
        if (S2_EN !== 1'b0 || BYP_EN !== 1'b1 || READY !== 1'b1)
            fail("reset assertion did not give low gain at once");
    end

    // Count unknown outputs
    function automatic int count_unknowns();
        return int'($isunknown(S2_EN)) + int'($isunknown(BYP_EN)) + int'($isunknown(READY));
    endfunction

    // Compare with the model mid-cycle
    always @(negedge CLK) if (checking) begin
        unknowns += count_unknowns();
        if (S2_EN !== expected_s2())
            fail($sformatf("S2_EN differs from the model (expected %b)", expected_s2()));
        if (BYP_EN !== expected_byp())
            fail($sformatf("BYP_EN differs from the model (expected %b)", expected_byp()));
        if (READY !== expected_ready())
            fail($sformatf("READY differs from the model (expected %b)", expected_ready()));
    end

    // Check stage 2 against the target
    // Low gain is the target in reset and from the edge on which the sequencer sees a low
    // request. Stage 2 must then be off, whatever the model says.
    function automatic bit low_target();
        return RST_N !== 1'b1 || !model_request;
    endfunction

    always @(negedge CLK) if (checking && low_target() && S2_EN !== 1'b0)
        fail("S2_EN high while low gain is the target");

    always @(posedge S2_EN) if (checking) begin
        #0.001;
        if (low_target())
            fail("S2_EN rose while low gain is the target");
    end

    // Check make before break
    // The run counts rising clock edges taken with S2_EN already high, read before the
    // edge updates the outputs.
    int s2_run = 0;

    always @(posedge CLK) s2_run = (S2_EN === 1'b1) ? s2_run + 1 : 0;

    always @(negedge BYP_EN) if (checking) begin
        if (S2_EN !== 1'b1)
            fail("BYP_EN fell while S2_EN was not high");
        else if (s2_run < SETTLE_CYCLES)
            fail($sformatf("BYP_EN fell after S2_EN was high for only %0d cycles", s2_run));
    end

    always @(negedge S2_EN) if (checking) begin
        #0.001;
        if (BYP_EN !== 1'b1)
            fail("S2_EN fell without BYP_EN high on the same edge or before");
    end

    // Check both enables and READY mid-cycle
    always @(negedge CLK) if (checking) begin
        if (S2_EN === 1'b0 && BYP_EN === 1'b0)
            fail("both enables low");
        if (READY === 1'b1) begin
            if (S2_EN === BYP_EN)
                fail("READY high outside a steady mode");
            else if (S2_EN !== model_request)
                fail("READY high in a mode other than the synchronised request");
        end
    end

    // Drive the inputs
    // Every input change is placed 3 ps off the 10 ps grid, so that no change lands on a
    // clock edge by chance.
    localparam real OFF_GRID = 0.003;

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // Move GAIN a quarter period after an edge, away from both clock edges
    task automatic request(input bit high);
        @(posedge CLK);
        #(PERIOD / 4);
        GAIN = high;
    endtask

    task automatic request_near_edge(input bit high, input real offset);
        @(posedge CLK);
        if (offset >= 0.0) #(offset);
        else               #(PERIOD + offset);
        GAIN = high;
    endtask

    task automatic pulse_gain(input bit high, input real length);
        @(posedge CLK);
        #(PERIOD / 4);
        GAIN = high;
        #(length);
        GAIN = ~high;
    endtask

    task automatic reset_for(input real length);
        @(posedge CLK);
        #(PERIOD / 4);
        RST_N = 1'b0;
        #(length);
        RST_N = 1'b1;
    endtask

    // Toggle GAIN a number of times while reset is held
    task automatic toggle_in_reset(input int toggles);
        @(posedge CLK);
        #(PERIOD / 4);
        RST_N = 1'b0;
        repeat (toggles) begin
            #(1.7 * PERIOD);
            GAIN = ~GAIN;
        end
        #(PERIOD);
        RST_N = 1'b1;
    endtask

    task automatic settle();
        wait_cycles(SETTLE_CYCLES + 8);
    endtask

    int case_failures;
    int case_unknowns;

    task automatic begin_case();
        case_failures = failures;
        case_unknowns = unknowns;
    endtask

    task automatic end_case(input string name);
        $display("case %-36s %0d failures, %0d unknowns", name,
                 failures - case_failures, unknowns - case_unknowns);
    endtask

    task automatic check_taken(input string name, input int count);
        $display("  %-28s %0d", name, count);
        if (count == 0) begin
            failures++;
            $display("  FAIL: the cases never took %s", name);
        end
    endtask

    // Run the cases
    initial begin
        int  seed;
        int  gap;
        real delay;
        int  points[$];
        real offsets[$];
        real lengths[$];

        #(PERIOD * 1.3);

        begin_case();
        GAIN = 1'b1;
        reset_for(3 * PERIOD);
        settle();
        end_case("release with GAIN high");

        begin_case();
        request(1'b0);
        settle();
        end_case("high to low gain");

        begin_case();
        reset_for(3 * PERIOD);
        settle();
        end_case("release with GAIN low");

        begin_case();
        request(1'b1);
        settle();
        end_case("low to high gain");

        begin_case();
        points = '{0, 1, 2, 3, 5, 10, 24, 44, 45, 46, 47, 48, 49, 50};
        foreach (points[index]) begin
            request(1'b0);
            settle();
            request(1'b1);
            wait_cycles(points[index]);
            request(1'b0);
            settle();
        end
        request(1'b1);
        settle();
        end_case("low-high-low during the count");

        begin_case();
        points = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11};
        foreach (points[index]) begin
            request(1'b0);
            wait_cycles(points[index]);
            request(1'b1);
            settle();
        end
        end_case("high-low-high");

        begin_case();
        lengths = '{0.3 * PERIOD, 0.9 * PERIOD, 1.1 * PERIOD, 1.9 * PERIOD, 2.1 * PERIOD};
        foreach (lengths[index]) begin
            pulse_gain(1'b0, lengths[index]);
            settle();
        end
        request(1'b0);
        settle();
        foreach (lengths[index]) begin
            pulse_gain(1'b1, lengths[index]);
            settle();
        end
        request(1'b1);
        settle();
        end_case("short GAIN pulses");

        begin_case();
        offsets = '{-1.0, -0.1, -0.01, -0.001, 0.001, 0.01, 0.1, 1.0};
        foreach (offsets[index]) begin
            request_near_edge(1'b0, offsets[index]);
            settle();
            request_near_edge(1'b1, offsets[index]);
            settle();
        end
        end_case("GAIN edges near the clock");

        begin_case();
        reset_for(5 * PERIOD);
        settle();
        request(1'b0);
        settle();
        reset_for(5 * PERIOD);
        settle();
        request(1'b1);
        settle();
        end_case("reset in steady gain");

        begin_case();
        points = '{0, 1, 2, 24, 45, 46, 47, 48};
        foreach (points[index]) begin
            request(1'b0);
            settle();
            request(1'b1);
            wait_cycles(3 + points[index]);
            reset_for(2 * PERIOD);
            settle();
        end
        end_case("reset during the count");

        begin_case();
        request(1'b0);
        reset_for(2 * PERIOD);
        settle();
        request(1'b1);
        reset_for(2 * PERIOD);
        settle();
        request(1'b0);
        wait_cycles(1);
        reset_for(2 * PERIOD);
        settle();
        end_case("reset during the synchroniser delay");

        begin_case();
        toggle_in_reset(6);
        settle();
        toggle_in_reset(5);
        settle();
        end_case("GAIN moving in reset");

        begin_case();
        request(1'b1);
        settle();
        reset_for(1.0);
        settle();
        reset_for(0.5);
        settle();
        request(1'b0);
        settle();
        reset_for(0.5);
        settle();
        reset_for(PERIOD);
        settle();
        request(1'b1);
        settle();
        end_case("short reset");

        begin_case();
        seed = 24400;
        repeat (RANDOM_STEPS) begin
            gap = 1 + {$random(seed)} % 80;
            wait_cycles(gap);
            delay = 0.01 * (1 + {$random(seed)} % 6239) + OFF_GRID;
            #(delay);
            if ({$random(seed)} % 8 == 0) begin
                RST_N = 1'b0;
                #(0.01 * (50 + {$random(seed)} % 40000));
                RST_N = 1'b1;
            end else begin
                GAIN = ~GAIN;
            end
        end
        settle();
        end_case("random GAIN and reset sequence");

        // Check that every change was taken
        $display("changes taken by the model:");
        check_taken("low gain to both on", changes[MODE_LOW][MODE_BOTH]);
        check_taken("both on to high gain", changes[MODE_BOTH][MODE_HIGH]);
        check_taken("both on back to low gain", changes[MODE_BOTH][MODE_LOW]);
        check_taken("high to low gain", changes[MODE_HIGH][MODE_LOW]);
        check_taken("reset in low gain", resets[MODE_LOW]);
        check_taken("reset in both on", resets[MODE_BOTH]);
        check_taken("reset in high gain", resets[MODE_HIGH]);

        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $display("logic testbench done");
        $finish(0);
    end

endmodule
