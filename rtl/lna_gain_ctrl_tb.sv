// Gain controller testbench

`timescale 1ns / 1ps

module lna_gain_ctrl_tb;

    localparam int  SETTLE_CYCLES  = 48;
    localparam int  OVERLAP_CYCLES = 8;
    localparam real PERIOD         = 62.5;
    localparam int  RANDOM_CHANGES = 400;
    localparam int  PRINT_LIMIT    = 20;

    typedef enum {MODE_HIGH, MODE_LOW, MODE_BOTH} mode_t;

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
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .OVERLAP_CYCLES (OVERLAP_CYCLES)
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
    // The model counts clock edges since reset release and remembers at which edge the
    // current make began. GAIN reaches the sequencer two edges after it is sampled, and
    // the samples taken in reset read as high gain.
    mode_t model_mode;
    bit    model_heading_high;
    int    model_edge;
    int    model_make_edge;
    bit    model_request;
    bit    gain_pipe[$];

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
        model_mode         = MODE_BOTH;
        model_heading_high = 1'b1;
        model_edge         = 0;
        model_make_edge    = 0;
        model_request      = 1'b1;
        gain_pipe          = '{1'b1, 1'b1};
    endtask

    task automatic model_clock();
        int hold;

        model_edge++;
        model_request = gain_pipe.pop_front();
        gain_pipe.push_back(GAIN);

        case (model_mode)
            MODE_HIGH:
                if (!model_request) begin
                    model_mode         = MODE_BOTH;
                    model_heading_high = 1'b0;
                    model_make_edge    = model_edge;
                end
            MODE_LOW:
                if (model_request) begin
                    model_mode         = MODE_BOTH;
                    model_heading_high = 1'b1;
                    model_make_edge    = model_edge;
                end
            MODE_BOTH: begin
                hold = model_heading_high ? SETTLE_CYCLES : OVERLAP_CYCLES;
                if (model_request != model_heading_high) begin
                    model_heading_high = model_request;
                    model_make_edge    = model_edge;
                end else if (model_edge - model_make_edge == hold) begin
                    model_mode = model_heading_high ? MODE_HIGH : MODE_LOW;
                end
            end
        endcase
    endtask

    initial model_reset();

    always @(negedge RST_N) model_reset();

    always @(posedge CLK) if (RST_N === 1'b1) model_clock();

    // Count unknown outputs
    function automatic int count_unknowns();
        return int'($isunknown(S2_EN)) + int'($isunknown(BYP_EN)) + int'($isunknown(READY));
    endfunction

    always @(negedge RST_N) begin
        checking = 1'b1;
        #0.001;
        if (count_unknowns() != 0) begin
            unknowns += count_unknowns();
            fail("unknown output at reset assertion");
        end
    end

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

    // Check the invariants
    // The runs count rising clock edges taken with the enable already high, read before
    // the edge updates the outputs.
    int s2_run  = 0;
    int byp_run = 0;

    always @(posedge CLK) begin
        s2_run  = (S2_EN === 1'b1)  ? s2_run + 1  : 0;
        byp_run = (BYP_EN === 1'b1) ? byp_run + 1 : 0;
    end

    always @(negedge BYP_EN) if (checking) begin
        if (S2_EN !== 1'b1)
            fail("BYP_EN fell while S2_EN was not high");
        else if (s2_run < SETTLE_CYCLES)
            fail($sformatf("BYP_EN fell after S2_EN was high for only %0d cycles", s2_run));
    end

    always @(negedge S2_EN) if (checking) begin
        if (BYP_EN !== 1'b1)
            fail("S2_EN fell while BYP_EN was not high");
        else if (byp_run < OVERLAP_CYCLES)
            fail($sformatf("S2_EN fell after BYP_EN was high for only %0d cycles", byp_run));
    end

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

    task automatic reset_for(input real length);
        @(posedge CLK);
        #(PERIOD / 4);
        RST_N = 1'b0;
        #(length);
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
        $display("case %-28s %0d failures, %0d unknowns", name,
                 failures - case_failures, unknowns - case_unknowns);
    endtask

    // Run the cases
    initial begin
        int seed;
        int gap;
        int points[$];
        real offsets[$];

        #(PERIOD * 1.3);

        begin_case();
        GAIN = 1'b1;
        reset_for(3 * PERIOD);
        settle();
        end_case("reset in high gain");

        begin_case();
        request(1'b0);
        settle();
        end_case("high to low gain");

        begin_case();
        request(1'b1);
        settle();
        end_case("low to high gain");

        begin_case();
        points = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11};
        foreach (points[index]) begin
            request(1'b0);
            wait_cycles(points[index]);
            request(1'b1);
            settle();
        end
        end_case("high-low-high during overlap");

        begin_case();
        points = '{0, 1, 2, 5, 10, 24, 45, 46, 47, 48, 49, 50};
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
        end_case("low-high-low during settle");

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
        request(1'b0);
        settle();
        reset_for(5 * PERIOD);
        settle();
        end_case("reset in low gain");

        begin_case();
        request(1'b1);
        wait_cycles(20);
        reset_for(2 * PERIOD);
        settle();
        request(1'b0);
        wait_cycles(6);
        reset_for(2 * PERIOD);
        settle();
        request(1'b1);
        settle();
        end_case("reset during a change");

        begin_case();
        reset_for(1.0);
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
        repeat (RANDOM_CHANGES) begin
            gap = 1 + {$random(seed)} % 80;
            wait_cycles(gap);
            #(0.01 * (1 + {$random(seed)} % 6240));
            GAIN = ~GAIN;
        end
        settle();
        end_case("random GAIN sequence");

        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $display("logic testbench done");
        $finish(0);
    end

endmodule
