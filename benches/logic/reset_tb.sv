// Reset test of the conversion control: no output may be unknown once power-down has taken hold.
`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF = 48.828125;  // one slot, half a clock
    localparam int  OUTPUT_BITS = 32;

    logic        clk = 1'b0;
    logic        clock_on = 1'b1;
    logic        pd = 1'b0;
    logic [3:0]  cmp = 4'b0000;
    logic [3:0]  trim = 4'd5;
    logic        p1e, p1, p2e, p2, latch, rst, valid, ready;
    logic [4:0]  sel;
    logic [15:0] trim_onehot;
    logic [2:0]  code;

    ctrl dut (.*);

    always #(HALF) if (clock_on) clk = !clk;

    // COMPARATOR WORDS
    // Every input stays driven, and the comparators answer each LATCH with a new pseudo-random word.
    logic [7:0] lfsr = 8'hb5;

    always @(posedge latch) begin
        #5;
        lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        cmp = lfsr[3:0];
    end

    // UNKNOWN OUTPUTS
    // Each output bit that is ever X or Z after reset counts once.
    logic                    checking = 1'b0;
    logic [OUTPUT_BITS-1:0]  seen_unknown = '0;
    int                      samples_taken = 0;
    string                   names [OUTPUT_BITS];

    function automatic logic [OUTPUT_BITS-1:0] outputs();
        return {p1e, p1, p2e, p2, latch, rst, sel, trim_onehot, code, valid, ready};
    endfunction

    task automatic sample_outputs();
        logic [OUTPUT_BITS-1:0] now;
        now = outputs();
        samples_taken++;
        for (int b = 0; b < OUTPUT_BITS; b++)
            if ($isunknown(now[b]) && !seen_unknown[b]) begin
                seen_unknown[b] = 1'b1;
                $display("UNKNOWN %0.3f ns: %s is %b", $realtime, names[b], now[b]);
            end
    endtask

    always @(clk)
        if (checking) begin
            #1 sample_outputs();
        end

    always @(p1e or p1 or p2e or p2 or latch or rst or sel or trim_onehot or code or valid or ready)
        if (checking)
            sample_outputs();

    initial begin
        names[31] = "P1E";
        names[30] = "P1";
        names[29] = "P2E";
        names[28] = "P2";
        names[27] = "LATCH";
        names[26] = "RST";
        for (int b = 0; b < 5; b++)
            names[21 + b] = $sformatf("SEL[%0d]", b);
        for (int b = 0; b < 16; b++)
            names[5 + b] = $sformatf("TRIM_ONEHOT[%0d]", b);
        for (int b = 0; b < 3; b++)
            names[2 + b] = $sformatf("CODE[%0d]", b);
        names[1] = "VALID";
        names[0] = "READY";
    end

    // SEQUENCE
    // Power comes up with the clock running and PD low, so the flops start unknown. PD then rises in
    // the middle of a clock high and is the only reset there is.
    initial begin
        repeat (3) @(posedge clk);
        #(HALF / 2) pd = 1'b1;
        #1 checking = 1'b1;
        sample_outputs();

        repeat (10) @(posedge clk);
        @(negedge clk);
        #(HALF / 2) pd = 1'b0;
        repeat (8 * 30) @(posedge clk);

        // power-down in a conversion, the clock stopped, then a second wake-up
        #(HALF / 3) pd = 1'b1;
        @(negedge clk) clock_on = 1'b0;
        #1000 sample_outputs();
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #(HALF / 2) pd = 1'b0;
        repeat (8 * 30) @(posedge clk);

        $display("output samples = %0d", samples_taken);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
