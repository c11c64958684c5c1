// Conversion control: clock divider for the switch phases, thermometer encoder and wake sequence.
`timescale 1ns / 1ps

module ctrl (
    input  logic        clk,
    input  logic        pd,
    input  logic [3:0]  cmp,
    input  logic [3:0]  trim,
    output logic        p1e,
    output logic        p1,
    output logic        p2e,
    output logic        p2,
    output logic        latch,
    output logic        rst,
    output logic [4:0]  sel,
    output logic [15:0] trim_onehot,
    output logic [2:0]  code,
    output logic        valid,
    output logic        ready
);

    localparam logic [2:0] RESET_SAMPLES = 3'd6;  // 48 clocks

    function automatic logic in_window(input logic [3:0] slot, input logic [3:0] first, input logic [3:0] last);
        if (first <= last)
            in_window = slot >= first && slot <= last;
        else
            in_window = slot >= first || slot <= last;
    endfunction

    // PD SYNCHRONIZER
    // Power-down is asserted asynchronously so that it takes hold with the clock stopped, and released
    // on the clock.
    logic pd_meta, pd_sync;

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end

    // DIVIDER
    logic       active;
    logic [2:0] count;  // clocks into the sample
    logic [2:0] count_next;
    logic [3:0] even_slot, odd_slot;
    logic       sample_end;

    assign count_next = active ? count + 3'd1 : 3'd0;
    assign even_slot  = {count_next, 1'b0};
    assign odd_slot   = {count, 1'b1};
    assign sample_end = active && count == 3'd7;

    always_ff @(posedge clk or posedge pd_sync)
        if (pd_sync) begin
            active <= 1'b0;
            count  <= 3'd0;
        end else begin
            active <= 1'b1;
            count  <= count_next;
        end

    // WAKE RESET
    logic [2:0] reset_samples;
    logic       reset_release;

    assign reset_release = sample_end && rst && reset_samples == RESET_SAMPLES - 3'd1;

    always_ff @(posedge clk or posedge pd_sync)
        if (pd_sync) begin
            rst           <= 1'b1;
            reset_samples <= 3'd0;
        end else if (sample_end && rst) begin
            rst           <= !reset_release;
            reset_samples <= reset_samples + 3'd1;
        end

    // PHASE FLOPS
    // A phase that rises on a falling edge and falls on a rising edge is the AND of a negedge flop and a
    // posedge flop. Only one input of each AND moves at a time, so the output cannot glitch.
    // In reset, P2 falls with P2E at the start of slot 15, so the OTA has left Cf2 a slot before RST
    // opens the short across its output plates.
    logic p1e_neg, p1_neg, p2e_neg, p2_neg, latch_neg;
    logic p1_pos, p2_pos, latch_pos;

    always_ff @(negedge clk or posedge pd_sync)
        if (pd_sync) begin
            p1e_neg   <= 1'b0;
            p1_neg    <= 1'b0;
            p2e_neg   <= 1'b0;
            p2_neg    <= 1'b0;
            latch_neg <= 1'b0;
        end else begin
            p1e_neg   <= active && in_window(odd_slot, 4'd1, 4'd6);
            p1_neg    <= active && in_window(odd_slot, 4'd1, 4'd8);
            p2e_neg   <= active && in_window(odd_slot, 4'd9, 4'd14);
            p2_neg    <= active && in_window(odd_slot, 4'd9, rst ? 4'd14 : 4'd0);
            latch_neg <= active && in_window(odd_slot, 4'd15, 4'd0);
        end

    always_ff @(posedge clk or posedge pd_sync)
        if (pd_sync) begin
            p1_pos    <= 1'b0;
            p2_pos    <= 1'b0;
            latch_pos <= 1'b0;
        end else begin
            p1_pos    <= in_window(even_slot, 4'd0, 4'd7);
            p2_pos    <= in_window(even_slot, 4'd8, 4'd15);
            latch_pos <= in_window(even_slot, 4'd14, 4'd15) && !rst;
        end

    assign p1e   = p1e_neg;
    assign p1    = p1_neg & p1_pos;
    assign p2e   = p2e_neg;
    assign p2    = p2_neg & p2_pos;
    assign latch = latch_neg & latch_pos;

    // ENCODER
    // The comparators decide early in slot 15 and hold their result in SR latches, so cmp is taken on the edge
    // that ends the sample, where LATCH falls.
    logic [2:0] ones;

    assign ones = 3'(cmp[0]) + 3'(cmp[1]) + 3'(cmp[2]) + 3'(cmp[3]);

    always_ff @(posedge clk or posedge pd_sync)
        if (pd_sync) begin
            code  <= 3'd2;
            sel   <= 5'b00100;
            valid <= 1'b0;
            ready <= 1'b0;
        end else begin
            valid <= sample_end && !rst;
            if (sample_end && !rst) begin
                code  <= ones;
                sel   <= 5'b00001 << ones;
                ready <= 1'b1;
            end
        end

    // TRIM
    assign trim_onehot = 16'b1 << trim;

endmodule
