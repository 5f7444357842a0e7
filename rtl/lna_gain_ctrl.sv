// Gain controller of dit_twogain_lna

`timescale 1ns / 1ps

module lna_gain_ctrl #(
    // Stage 2 takes 1.6 us to turn on at the cold corner (0.77 us at tt), so the bypass
    // is held for 48 cycles of the 16 MHz clock (3.0 us) before it is dropped.
    parameter int unsigned SETTLE_CYCLES = 48
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic GAIN,
    output logic S2_EN,
    output logic BYP_EN,
    output logic READY
);

    localparam int unsigned COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST = COUNT_WIDTH'(SETTLE_CYCLES - 1);

    logic [1:0]             gain_sync;
    logic                   high_gain;
    logic [COUNT_WIDTH-1:0] count;

    // Synchronise GAIN
    // Samples taken in reset read as low gain, the state that reset holds.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) gain_sync <= 2'b00;
        else        gain_sync <= {gain_sync[0], GAIN};
    end

    assign high_gain = gain_sync[1];

    // Sequence the enables
    // Stage 2 is never on while low gain is the target. Low gain is taken on one edge,
    // since the output switch cuts stage 2 on that edge anyway, and only the change to
    // high gain makes before it breaks. The release of RST_N is not synchronised, but the sequencer
    // sees low gain on the first two edges after it and only reloads its reset values, so
    // a register that leaves reset a cycle late at most delays the sequence by that cycle.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            S2_EN  <= 1'b0;
            BYP_EN <= 1'b1;
            READY  <= 1'b1;  // low gain is in force and the synchroniser reads low gain
            count  <= '0;
        end else if (!high_gain) begin
            // take low gain on this edge
            S2_EN  <= 1'b0;
            BYP_EN <= 1'b1;
            READY  <= 1'b1;
            count  <= '0;
        end else if (!S2_EN) begin
            // turn stage 2 on first
            S2_EN <= 1'b1;
            READY <= 1'b0;
        end else if (BYP_EN) begin
            // drop the bypass once stage 2 has settled
            if (count == SETTLE_LAST) begin
                BYP_EN <= 1'b0;
                READY  <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end
    end

endmodule
