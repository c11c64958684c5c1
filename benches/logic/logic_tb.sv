// Self-checking testbench of the conversion control driving the real-valued model of the analog core.
`timescale 1ns / 1ps

module logic_tb;

    localparam real HALF = 48.828125;  // one slot, half a clock of 10.24 MHz
    localparam int  RESET_SAMPLES = 6;  // 48 clocks
    localparam int  MEAN_CODES = 128;
    localparam logic [63:0] ONES = 64'h4332_3221_3221_2110;  // ones of each comparator word, a nibble each

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        pd = 1'b0;
    logic [3:0]  trim = 4'd8;
    real         vin = 0.0;
    logic [3:0]  cmp, core_cmp;
    logic [3:0]  forced_word = 4'b0000;
    logic        forcing = 1'b0;
    logic        p1e, p1, p2e, p2, latch, rst, valid, ready;
    logic [4:0]  sel;
    logic [15:0] trim_onehot;
    logic [2:0]  code;

    assign cmp = forcing ? forced_word : core_cmp;

    ctrl dut (.*);

    houla_core core (
        .p1e(p1e), .p1(p1), .p2e(p2e), .p2(p2), .latch(latch), .rst(rst), .sel(sel),
        .trim_onehot(trim_onehot), .vin(vin), .cmp(core_cmp)
    );

    always #(HALF) if (clock_on) clk = !clk;

    // FAILURES
    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, what);
    endtask

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1)
            fail(what);
    endtask

    function automatic int ones_of(input logic [3:0] word);
        if ($isunknown(word))
            return -1;
        return ONES[4 * word +: 4];
    endfunction

    // SLOT TRACKER
    // Counts slots from slot 0 of the sample that follows a wake-up and checks the slot table in the
    // middle of every slot. It runs on the bench's own count of clock edges, never on the control's.
    int   half = -1;
    logic tracking = 1'b0;
    int   expected_code = 2;
    int   next_code = -1;
    int   codes [$];
    event slot_checked;

    task automatic check_level(input logic value, input logic expected, input string name, input int sample,
                               input int slot);
        check(value === expected, $sformatf("%s is %b in slot %0d of sample %0d, expected %b", name, value, slot,
                                            sample, expected));
    endtask

    task automatic check_slot(input int sample, input int slot);
        check_level(p1e, slot >= 1 && slot <= 6, "P1E", sample, slot);
        check_level(p1, slot >= 1 && slot <= 7, "P1", sample, slot);
        check_level(p2e, slot >= 9 && slot <= 14, "P2E", sample, slot);
        check_level(p2, slot >= 9 && (slot <= 14 || slot == 15 && sample >= RESET_SAMPLES), "P2", sample, slot);
        check_level(latch, slot == 15 && sample >= RESET_SAMPLES, "LATCH", sample, slot);
        check_level(rst, sample < RESET_SAMPLES, "RST", sample, slot);
        check_level(ready, sample > RESET_SAMPLES, "READY", sample, slot);
        check_level(valid, sample > RESET_SAMPLES && slot <= 1, "VALID", sample, slot);

        if (slot == 0 && sample > RESET_SAMPLES) begin
            expected_code = next_code;
            codes.push_back(code);
        end
        check(code === 3'(expected_code) && expected_code >= 0,
              $sformatf("CODE is %b in slot %0d of sample %0d, expected %0d", code, slot, sample, expected_code));
        check(sel === 5'b00001 << expected_code && expected_code >= 0,
              $sformatf("SEL is %b in slot %0d of sample %0d, expected the select of code %0d", sel, slot, sample,
                        expected_code));
        check(trim_onehot === 16'b1 << trim, $sformatf("TRIM one-hot is %b for trim code %0d", trim_onehot, trim));

        if (slot == 15 && sample >= RESET_SAMPLES) begin
            next_code = ones_of(cmp);
            check(next_code >= 0, $sformatf("comparator word %b unknown in sample %0d", cmp, sample));
        end
    endtask

    always @(clk)
        if (tracking) begin
            half++;
            #(HALF / 2);
            if (tracking) begin
                check_slot(half / 16, half % 16);
                ->slot_checked;
            end
        end

    task automatic wait_slot(input int slot);
        do
            @(slot_checked);
        while (half % 16 != slot);
    endtask

    // PHASE EDGES
    // Every phase moves on a clock edge while PD is low, so non-overlap never rests on gate delay.
    realtime last_edge = -1.0;

    always @(clk) last_edge = $realtime;

    always @(p1e or p1 or p2e or p2 or latch)
        if (pd === 1'b0)
            check($realtime == last_edge,
                  $sformatf("phases %b (P1E P1 P2E P2 LATCH) moved %0.3f ns after the last clock edge, expected on it",
                            {p1e, p1, p2e, p2, latch}, $realtime - last_edge));

    always @(p1e or p1 or p2e or p2)
        check(!((p1e === 1'b1 || p1 === 1'b1) && (p2e === 1'b1 || p2 === 1'b1)),
              $sformatf("phases %b (P1E P1 P2E P2) overlap", {p1e, p1, p2e, p2}));

    // The DAC select and the code change only on the edge that starts slot 0.
    always @(sel or code)
        if (tracking)
            check($realtime == last_edge && half % 16 == 0,
                  $sformatf("SEL %b and CODE %0d changed %0.3f ns into slot %0d, expected at the start of slot 0",
                            sel, code, $realtime - last_edge, half % 16));

    // WAKE SEQUENCE EDGES
    always @(negedge rst)
        if (tracking)
            check(half == 16 * RESET_SAMPLES,
                  $sformatf("RST fell %0d slots after slot 0, expected %0d (48 clocks, a sample boundary)", half,
                            16 * RESET_SAMPLES));

    always @(posedge ready)
        if (tracking)
            check(valid === 1'b1 && half == 16 * (RESET_SAMPLES + 1),
                  $sformatf("READY rose %0d slots after slot 0 with VALID %b, expected with the first code at %0d",
                            half, valid, 16 * (RESET_SAMPLES + 1)));

    // POWER-DOWN STATE
    task automatic check_powered_down(input string when);
        check(!$isunknown({p1e, p1, p2e, p2, latch, rst, sel, trim_onehot, code, valid, ready}),
              $sformatf("unknown output %s", when));
        check({p1e, p1, p2e, p2, latch} === 5'b0,
              $sformatf("phases %b (P1E P1 P2E P2 LATCH) %s, expected all low", {p1e, p1, p2e, p2, latch}, when));
        check(rst === 1'b1 && sel === 5'b00100 && code === 3'd2,
              $sformatf("RST %b, SEL %b, CODE %b %s, expected 1, 00100, 2", rst, sel, code, when));
        check(valid === 1'b0 && ready === 1'b0,
              $sformatf("VALID %b and READY %b %s, expected low", valid, ready, when));
        check(core.x1 == 0.0 && core.x2 == 0.0,
              $sformatf("integrators at %0.4f and %0.4f V %s, expected held at zero", core.x1, core.x2, when));
    endtask

    // IDEAL LOOP
    // The loop of Architecture, Loop with the drawn inner coefficient c = 15/32, and the DAC scaled by
    // 1 / (1 + g) for the trim code.
    int ideal [MEAN_CODES];

    task automatic run_ideal(input real level, input int trim_code);
        real x1, x2, v, scale;
        int  ones;
        scale = 1.0 / (1.0 + (-0.015 + 0.002 * trim_code));
        x1 = 0.0;
        x2 = 0.0;
        v = 0.0;
        for (int n = 0; n < MEAN_CODES; n++) begin
            x1 = x1 + 0.5 * (level - scale * v);
            x2 = x2 + 0.5 * (x1 - 15.0 / 32.0 * scale * v);
            ones = (4.0 * x2 > -0.75) + (4.0 * x2 > -0.25) + (4.0 * x2 > 0.25) + (4.0 * x2 > 0.75);
            ideal[n] = ones;
            v = 0.5 * (ones - 2);
        end
    endtask

    // WAKE AND CONVERT
    // PD falls in the middle of a clock half. The synchronizer takes two rising edges and the third
    // starts slot 0. Every one of the first 128 codes after RST falls must equal the ideal loop's, and
    // their mean must lie within 0.2 % of the full-scale range at +-50 % and 0.35 % at +-80 % of the
    // input times the trimmed gain (Architecture, Loop).
    task automatic wake_and_convert(input real level, input logic [3:0] trim_code, input logic pd_in_high,
                                    input real allowed_pct_fsr);
        real mean_level, target;
        int  mismatches, first_mismatch;
        int  violations_before;

        violations_before = core.violations;
        vin = level;
        trim = trim_code;
        #1 check_powered_down($sformatf("before the wake-up at %0.2f of full scale", level));

        if (pd_in_high)
            @(posedge clk);
        else
            @(negedge clk);
        #(HALF / 2) pd = 1'b0;
        for (int edges = 0; edges < 2; edges++) begin
            @(posedge clk);
            #(HALF / 2);
            check({p1e, p1, p2e, p2, latch} === 5'b0 && rst === 1'b1 && ready === 1'b0,
                  $sformatf("phases %b, RST %b, READY %b %0d rising edges after PD fell, expected PD state",
                            {p1e, p1, p2e, p2, latch}, rst, ready, edges + 1));
        end
        @(negedge clk);
        check({p1e, p1, p2e, p2, latch} === 5'b0, "a phase moved before slot 0");
        half = -1;
        expected_code = 2;
        next_code = -1;
        codes.delete();
        tracking = 1'b1;

        do
            @(slot_checked);
        while (codes.size() < MEAN_CODES);
        run_ideal(level, trim_code);
        mismatches = 0;
        first_mismatch = -1;
        mean_level = 0.0;
        for (int n = 0; n < MEAN_CODES; n++) begin
            mean_level += 0.5 * (codes[n] - 2.0) / MEAN_CODES;
            if (codes[n] != ideal[n]) begin
                mismatches++;
                if (first_mismatch < 0)
                    first_mismatch = n;
            end
        end
        $display("input %0.2f, trim %0d: mean level of %0d codes %0.5f", level, trim_code, MEAN_CODES, mean_level);
        check(mismatches == 0,
              $sformatf("%0d of %0d codes differ from the ideal loop at %0.2f, first code %0d is %0d, expected %0d",
                        mismatches, MEAN_CODES, level, first_mismatch, first_mismatch < 0 ? 0 : codes[first_mismatch],
                        first_mismatch < 0 ? 0 : ideal[first_mismatch]));
        target = level * (1.0 + (-0.015 + 0.002 * trim_code));
        check(mean_level - target <= 0.02 * allowed_pct_fsr && target - mean_level <= 0.02 * allowed_pct_fsr,
              $sformatf("mean level %0.5f at %0.2f with trim %0d, expected %0.5f within %0.2f %% of the range",
                        mean_level, level, trim_code, target, allowed_pct_fsr));
        check(core.violations == violations_before,
              $sformatf("the core model flagged %0d violations", core.violations - violations_before));
    endtask

    // ENCODER
    // The comparators are bypassed for 16 samples, one word each, bubbles included.
    task automatic encoder_sweep();
        for (int word = 0; word < 16; word++) begin
            wait_slot(8);
            forcing = 1'b1;
            forced_word = 4'(word);
            wait_slot(0);
            check(code === 3'(ones_of(4'(word))) && sel === 5'b00001 << ones_of(4'(word)),
                  $sformatf("comparator word %b gave CODE %0d and SEL %b, expected code %0d", 4'(word), code, sel,
                            ones_of(4'(word))));
        end
        wait_slot(8);
        forcing = 1'b0;
    endtask

    // POWER-DOWN IN A CONVERSION
    task automatic power_down_in_slot(input int slot);
        wait_slot(slot);
        tracking = 1'b0;
        #(HALF / 8) pd = 1'b1;
        #1 check_powered_down($sformatf("1 ns after PD rose in slot %0d", slot));
        repeat (4) @(posedge clk);
        #1 check_powered_down($sformatf("4 clocks after PD rose in slot %0d", slot));
    endtask

    // STOPPED CLOCK
    // The clock stops in a slot, every output must hold, and PD must still take hold without a clock.
    logic stopped = 1'b0;

    always @(p1e or p1 or p2e or p2 or latch or rst or sel or code or valid or ready)
        if (stopped)
            fail($sformatf("clock stopped, yet phases %b, RST %b, SEL %b, CODE %0d, VALID %b, READY %b",
                           {p1e, p1, p2e, p2, latch}, rst, sel, code, valid, ready));

    task automatic stop_clock_in_slot(input int slot);
        logic [31:0] held;
        real x1_held, x2_held;
        wait_slot(slot);
        clock_on = 1'b0;
        tracking = 1'b0;
        held = {p1e, p1, p2e, p2, latch, rst, sel, trim_onehot, code, valid, ready};
        x1_held = core.x1;
        x2_held = core.x2;
        stopped = 1'b1;
        #2000;
        check({p1e, p1, p2e, p2, latch, rst, sel, trim_onehot, code, valid, ready} === held,
              $sformatf("outputs moved in 2 us with the clock stopped in slot %0d", slot));
        check(core.x1 == x1_held && core.x2 == x2_held,
              $sformatf("integrators moved with the clock stopped in slot %0d", slot));
        stopped = 1'b0;
        pd = 1'b1;
        #1 check_powered_down($sformatf("1 ns after PD rose with the clock stopped in slot %0d", slot));
        #2000 check_powered_down($sformatf("2 us after PD rose with the clock stopped in slot %0d", slot));
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #1 check_powered_down("4 clocks after the clock restarted in PD");
    endtask

    // SEQUENCE
    initial begin
        #10 pd = 1'b1;
        #1 check_powered_down("before the first clock");

        for (int t = 0; t < 16; t++) begin
            trim = 4'(t);
            #1 check(trim_onehot === 16'b1 << t, $sformatf("TRIM one-hot is %b for trim code %0d", trim_onehot, t));
        end
        trim = 4'd8;

        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        #1 check_powered_down("with the clock running");

        wake_and_convert(0.0, 4'd8, 1'b0, 0.2);
        encoder_sweep();
        power_down_in_slot(12);

        wake_and_convert(0.5, 4'd8, 1'b1, 0.2);
        stop_clock_in_slot(4);

        wake_and_convert(-0.5, 4'd8, 1'b0, 0.2);
        stop_clock_in_slot(11);

        wake_and_convert(0.8, 4'd0, 1'b1, 0.35);
        power_down_in_slot(3);

        wake_and_convert(-0.8, 4'd15, 1'b0, 0.35);
        power_down_in_slot(0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A run that stalls ends with a failure rather than hanging.
    initial begin
        #2ms;
        fail("testbench did not finish in 2 ms");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
