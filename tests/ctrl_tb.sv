// Testbench of the conversion control against the slot table, the wake sequence and an ideal loop.
`timescale 1ns / 1ps

module ctrl_tb;

    localparam real SLOT = 48.828125;  // half a clock
    localparam int  RESET_SAMPLES = 6;
    localparam int  BUBBLE_CODES = 16;
    localparam int  MEAN_CODES = 128;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        pd = 1'b0;
    logic [3:0]  cmp = 4'b0000;
    logic [3:0]  trim = 4'd8;
    logic        p1e, p1, p2e, p2, latch, rst, valid, ready;
    logic [4:0]  sel;
    logic [15:0] trim_onehot;
    logic [2:0]  code;

    int errors = 0;
    int checks = 0;

    ctrl dut (.*);

    always #(SLOT) if (clock_on) clk = !clk;

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            errors++;
            if (errors <= 20)
                $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    // IDEAL LOOP AND COMPARATORS
    // The loop state moves when LATCH rises, with the level that SEL holds, and the comparators answer
    // 5 ns later. In bubble mode they answer with a fixed pseudo-random pattern instead.
    real u = 0.0;
    real x1 = 0.0, x2 = 0.0;
    logic bubble_mode = 1'b0;
    logic [7:0] lfsr = 8'hb5;
    int latched_ones = -1;

    function automatic int ones_of(input logic [3:0] bits);
        return int'(bits[0]) + int'(bits[1]) + int'(bits[2]) + int'(bits[3]);
    endfunction

    function automatic real level_of(input logic [4:0] select);
        for (int k = 0; k < 5; k++)
            if (select == 5'b00001 << k)
                return 0.5 * (k - 2);
        return 1.0e9;
    endfunction

    always @(posedge latch) begin
        real v_prev;
        v_prev = level_of(sel);
        x1 = x1 + 0.5 * (u - v_prev);
        x2 = x2 + 0.5 * (x1 - 0.5 * v_prev);
        #5;
        if (bubble_mode) begin
            lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
            cmp = lfsr[3:0];
        end else begin
            cmp = {4.0 * x2 > 0.75, 4.0 * x2 > 0.25, 4.0 * x2 > -0.25, 4.0 * x2 > -0.75};
        end
        latched_ones = ones_of(cmp);
    end

    // SLOT TABLE
    // Checked in the middle of every slot of `samples` samples from slot 0 of the first sample.
    real code_sum;
    int  code_count;

    task automatic run_samples(input int samples);
        int slot, sample, expected_code;
        logic [4:0] expected_sel;
        expected_code = 2;
        expected_sel = 5'b00100;
        code_sum = 0.0;
        code_count = 0;
        for (int half = 0; half < 16 * samples; half++) begin
            @(clk);
            #(SLOT / 2);
            slot = half % 16;
            sample = half / 16;
            if (slot == 0 && sample > RESET_SAMPLES) begin
                expected_code = latched_ones;
                expected_sel = 5'b00001 << latched_ones;
            end
            check(p1e === (slot >= 1 && slot <= 6), $sformatf("P1E in slot %0d", slot));
            check(p1 === (slot >= 1 && slot <= 7), $sformatf("P1 in slot %0d", slot));
            check(p2e === (slot >= 9 && slot <= 14), $sformatf("P2E in slot %0d", slot));
            check(p2 === (slot >= 9 && slot <= 15), $sformatf("P2 in slot %0d", slot));
            check(latch === (slot == 15 && sample >= RESET_SAMPLES),
                  $sformatf("LATCH in slot %0d of sample %0d", slot, sample));
            check(rst === (sample < RESET_SAMPLES), $sformatf("RST in sample %0d", sample));
            check(ready === (sample > RESET_SAMPLES), $sformatf("READY in sample %0d", sample));
            check(valid === (sample > RESET_SAMPLES && slot <= 1),
                  $sformatf("VALID in slot %0d of sample %0d", slot, sample));
            check(sel === expected_sel, $sformatf("SEL %b, expected %b", sel, expected_sel));
            check(code === 3'(expected_code), $sformatf("CODE %0d, expected %0d", code, expected_code));
            if (slot == 0 && sample > RESET_SAMPLES + BUBBLE_CODES) begin
                code_sum += code;
                code_count++;
            end
        end
    endtask

    // POWER-DOWN STATE
    task automatic check_powered_down(input string when);
        check(!$isunknown({p1e, p1, p2e, p2, latch, rst, sel, trim_onehot, code, valid, ready}),
              {"unknown output ", when});
        check({p1e, p1, p2e, p2, latch} === 5'b0, {"phases low ", when});
        check(rst === 1'b1 && sel === 5'b00100 && code === 3'd2, {"RST, SEL and CODE ", when});
        check(valid === 1'b0 && ready === 1'b0, {"VALID and READY low ", when});
    endtask

    // WAKE AND CONVERT
    // PD falls in the middle of a clock low. The synchronizer takes two rising edges, and the third starts
    // slot 0.
    task automatic wake_and_convert(input real input_level);
        real mean_level;
        u = input_level;
        x1 = 0.0;
        x2 = 0.0;
        bubble_mode = 1'b1;
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        check_powered_down("with the clock running");
        @(negedge clk);
        #(SLOT / 2) pd = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        fork
            run_samples(RESET_SAMPLES + 1 + BUBBLE_CODES + MEAN_CODES);
            begin
                repeat (8 * (RESET_SAMPLES + 1 + BUBBLE_CODES)) @(posedge clk);
                #1;
                bubble_mode = 1'b0;
                x1 = 0.0;
                x2 = 0.0;
            end
        join
        mean_level = 0.5 * (code_sum / code_count - 2.0);
        $display("input %0.2f: mean level of %0d codes %0.4f", input_level, code_count, mean_level);
        check(code_count == MEAN_CODES, "number of codes");
        // the loop state and the last bubble code leave up to 4/128 of a level in the mean
        check(mean_level > input_level - 0.035 && mean_level < input_level + 0.035, "mean level against the input");

        // power-down in the middle of phase B, then the clock stops
        repeat (5) @(posedge clk);
        #(SLOT / 3) pd = 1'b1;
        #1 check_powered_down("right after PD rises");
        @(negedge clk) clock_on = 1'b0;
        #1000 check_powered_down("with the clock held");
    endtask

    initial begin
        #10 pd = 1'b1;
        #1 check_powered_down("before the first clock");

        for (int t = 0; t < 16; t++) begin
            trim = t;
            #1 check(trim_onehot === 16'b1 << t, $sformatf("trim one-hot of %0d", t));
        end
        trim = 4'd8;

        wake_and_convert(0.5);
        wake_and_convert(-0.8);

        if (errors == 0)
            $display("PASS %0d checks", checks);
        else
            $display("FAILED %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
