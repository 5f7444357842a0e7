// Gain controller of dit_twogain_lna

`timescale 1ns / 1ps

module lna_gain_ctrl #(
    // Stage 2 takes 1.6 us to turn on at the cold corner (0.77 us at tt), so the bypass
    // is held for 48 cycles of the 16 MHz clock (3.0 us) before it is dropped.
    parameter int unsigned SETTLE_CYCLES  = 48,
    // Bypass switches are on within 50 ns of their level shifters' edges
    parameter int unsigned OVERLAP_CYCLES = 8
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic GAIN,
    output logic S2_EN,
    output logic BYP_EN,
    output logic READY
);

    localparam int unsigned COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
    localparam logic [COUNT_WIDTH-1:0] SETTLE_LAST  = COUNT_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] OVERLAP_LAST = COUNT_WIDTH'(OVERLAP_CYCLES - 1);

    logic [1:0]             gain_sync;
    logic                   high_gain;
    logic                   target_high;
    logic [COUNT_WIDTH-1:0] count;

    // Synchronise GAIN
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) gain_sync <= 2'b11;
        else        gain_sync <= {gain_sync[0], GAIN};
    end

    assign high_gain = gain_sync[1];

    // Sequence the enables, make before break
    // Reset leaves both paths on and heads for high gain, so the bypass is dropped only
    // after the full settling count, whatever mode the reset was taken in. The release of
    // RST_N is not synchronised: on the first edge after it only gain_sync[0] and count[0]
    // can change, so a release inside the recovery window shifts the sequence by one cycle.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            S2_EN       <= 1'b1;
            BYP_EN      <= 1'b1;
            READY       <= 1'b0;
            target_high <= 1'b1;
            count       <= '0;
        end else if (S2_EN && BYP_EN) begin
            if (high_gain != target_high) begin
                // request changed during a change: restart the count towards the new mode
                target_high <= high_gain;
                count       <= '0;
            end else if (target_high && count == SETTLE_LAST) begin
                BYP_EN <= 1'b0;
                READY  <= 1'b1;
            end else if (!target_high && count == OVERLAP_LAST) begin
                S2_EN <= 1'b0;
                READY <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end else if (high_gain != S2_EN) begin
            // new request from a steady mode: turn the other path on first
            S2_EN       <= 1'b1;
            BYP_EN      <= 1'b1;
            READY       <= 1'b0;
            target_high <= high_gain;
            count       <= '0;
        end
    end

endmodule
