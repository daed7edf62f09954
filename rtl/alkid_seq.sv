// Frame sequencer of the ALKID wake-up receiver.
`timescale 1ns/1ps

module alkid_seq #(
    parameter int SETTLE_CYCLES = 6,  // counted after the two-flop release, set at the slow corner
    parameter int FRAME_CYCLES  = 9
) (
    input  logic clk,      // gated off at the macro input while PD is high
    input  logic pd,
    input  logic biasok,
    input  logic decision, // latch output, valid from the strobe until the next strobe
    output logic settle,
    output logic rst,
    output logic sample,
    output logic strobe,
    output logic ready,
    output logic flag,
    output logic hit
);

    // RESET AND RELEASE
    // PD or a low BIASOK resets everything at once; release is synchronised by two flops.
    logic reset_n;
    logic [1:0] release_sync;

    assign reset_n = ~pd & biasok;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};
    end

    logic released;
    assign released = release_sync[1];

    // SETTLE COUNT
    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);
    logic [COUNT_WIDTH-1:0] settle_count;

    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            settle_count <= '0;
            ready        <= 1'b0;
        end else if (!ready) begin
            if (settle_count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) ready <= 1'b1;
            settle_count <= settle_count + 1'b1;
        end
    end

    // FRAME COUNT
    // Phase 0 is the ninth cycle: strobe in its first half, dump in its second half.
    localparam int PHASE_WIDTH = $clog2(FRAME_CYCLES);
    logic [PHASE_WIDTH-1:0] phase;
    logic last_cycle;
    logic dump_cycle;   // phase 0, registered on the rising edge
    logic second_half;  // dump_cycle seen by the falling edge

    assign last_cycle = (phase == PHASE_WIDTH'(FRAME_CYCLES - 1));

    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            phase      <= '0;
            dump_cycle <= 1'b0;
        end else if (ready) begin
            phase      <= last_cycle ? '0 : phase + 1'b1;
            dump_cycle <= last_cycle;
        end
    end

    always_ff @(negedge clk or negedge released) begin
        if (!released) second_half <= 1'b0;
        else            second_half <= dump_cycle;
    end

    // Each output is the AND or OR of flops that change on opposite edges, so it cannot glitch.
    assign settle = ~ready;
    assign strobe = dump_cycle & ~second_half;
    assign rst    = ~ready | (dump_cycle & second_half);
    assign sample = rst;

    // DECISIONS
    // The first window after READY is discarded, and never shown on HIT, because the couplings
    // may still hold the offset stored when SETTLE opened.
    logic primed;
    logic previous_hit;

    always_ff @(posedge clk or negedge released) begin
        if (!released) begin
            hit          <= 1'b0;
            primed       <= 1'b0;
            previous_hit <= 1'b0;
            flag         <= 1'b0;
        end else if (dump_cycle) begin
            hit    <= decision & primed;
            primed <= 1'b1;
            if (primed) begin
                previous_hit <= decision;
                if (decision && previous_hit) flag <= 1'b1;
            end
        end
    end

endmodule
