// Known-answer testbench of the core model, driven phase by phase without the control.
`timescale 1ns / 1ps

module core_tb;

    logic        p1e = 1'b0, p1 = 1'b0, p2e = 1'b0, p2 = 1'b0, latch = 1'b0, rst = 1'b1;
    logic [4:0]  sel = 5'b00100;
    logic [15:0] trim_onehot = 16'b1 << 8;
    real         vin = 0.0;
    logic [3:0]  cmp;

    houla_core core (.*);

    int failures = 0;

    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic check_state(input real x1, input real x2, input string when);
        check(core.x1 - x1 < 1e-9 && x1 - core.x1 < 1e-9 && core.x2 - x2 < 1e-9 && x2 - core.x2 < 1e-9,
              $sformatf("integrators at %0.9f and %0.9f V %s, expected %0.9f and %0.9f", core.x1, core.x2, when,
                        x1, x2));
    endtask

    // PHASES
    task automatic phase_a();
        #10 {p1e, p1} = 2'b11;
        #50 p1e = 1'b0;
        #10 p1 = 1'b0;
    endtask

    task automatic phase_b(input real input_after = 0.0, input logic change_after = 1'b0);
        #10 {p2e, p2} = 2'b11;
        #50 p2e = 1'b0;
        #1 if (change_after)
            vin = input_after;  // after the summing plate opened, too late for Cin1
        #9 p2 = 1'b0;
    endtask

    task automatic decide();
        #10 latch = 1'b1;
        #10 latch = 1'b0;
    endtask

    initial begin
        int earlier;

        // reset holds both integrators and the DAC at zero while the input is sampled
        vin = 0.5;
        sel = 5'b10000;
        phase_a();
        phase_b(-0.3, 1'b1);
        check_state(0.0, 0.0, "in reset");
        check(core.violations == 0, "violation flagged in reset");

        // one sample of the +0.5 V taken in reset, with the DAC at zero: x1 = 15/30 u, x2 = 4/8 x1
        #50 rst = 1'b0;
        sel = 5'b00100;
        vin = 0.5;
        phase_a();
        check_state(0.25, 0.0, "after phase A at +0.5 V");
        phase_b();
        check_state(0.25, 0.125, "after phase B");
        decide();
        check(cmp === 4'b0111, $sformatf("comparators %b at x2 = 0.125 V, expected 0111", cmp));

        // level +1 at trim code 0 (t = 15/16 / 0.985), then -1/2 at trim code 15 (t = 15/16 / 1.015)
        sel = 5'b10000;
        trim_onehot = 16'b1 << 0;
        phase_a();
        phase_b();
        check_state(-0.007614213, -0.116751269, "after level +1 at trim code 0");
        check(cmp === 4'b0111, $sformatf("comparators %b moved without LATCH", cmp));
        decide();
        check(cmp === 4'b0001, $sformatf("comparators %b at x2 = -0.117 V, expected 0001", cmp));

        sel = 5'b00010;
        trim_onehot = 16'b1 << 15;
        phase_a();
        phase_b();
        check_state(0.488691206, 0.243049999, "after level -1/2 at trim code 15");
        decide();
        check(cmp === 4'b1111, $sformatf("comparators %b at x2 = 0.243 V, expected 1111", cmp));

        // an illegal SEL is flagged and leaves the comparators unknown until reset
        earlier = core.violations;
        sel = 5'b00110;
        phase_a();
        decide();
        check(core.violations == earlier + 1, "SEL 00110 not flagged");
        check(cmp === 4'bxxxx, $sformatf("comparators %b after an illegal SEL, expected unknown", cmp));
        rst = 1'b1;
        sel = 5'b00100;
        #50 rst = 1'b0;
        decide();
        check(cmp === 4'b0011 && core.x2 == 0.0, $sformatf("comparators %b after reset, expected 0011", cmp));

        // trim words with no bit and with two bits set
        earlier = core.violations;
        trim_onehot = 16'b0;
        phase_a();
        trim_onehot = 16'b0000_0001_0000_0001;
        phase_b();
        check(core.violations == earlier + 2, $sformatf("%0d illegal trim words flagged, expected 2",
                                                        core.violations - earlier));

        // reset released 10 ns after phase B, with the OTA barely off Cf2
        rst = 1'b1;
        trim_onehot = 16'b1 << 8;
        #50 earlier = core.violations;
        phase_b();
        #10 rst = 1'b0;
        #1 check(core.violations == earlier + 1, "reset release 10 ns after phase B not flagged");

        // phase B starting inside phase A
        rst = 1'b1;
        #50 rst = 1'b0;
        earlier = core.violations;
        #10 p1 = 1'b1;
        #10 p2 = 1'b1;
        #10 {p1, p2} = 2'b00;
        check(core.violations == earlier + 1, "overlapping phases not flagged");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
