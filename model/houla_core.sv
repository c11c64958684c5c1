// Real-valued view of the analog core as the conversion control drives it.
`timescale 1ns / 1ps

module houla_core #(
    parameter real VREF  = 1.0,   // differential reference, V
    parameter real CIN1  = 15.0,  // unit capacitors
    parameter real CDAC1 = 16.0,
    parameter real CF1   = 30.0,
    parameter real C2S   = 4.0,
    parameter real C2D   = 2.0,
    parameter real CF2   = 8.0,
    parameter real SLOT  = 48.828125  // ns, half a clock
) (
    input  logic        p1e,
    input  logic        p1,
    input  logic        p2e,
    input  logic        p2,
    input  logic        latch,
    input  logic        rst,
    input  logic [4:0]  sel,
    input  logic [15:0] trim_onehot,
    input  real         vin,          // differential input, V
    output logic [3:0]  cmp
);

    localparam real TRIM_FIRST = -0.015;  // g of trim code 0
    localparam real TRIM_STEP  = 0.002;

    real x1 = 0.0;          // integrator outputs, V differential
    real x2 = 0.0;
    real held_input = 0.0;  // on Cin1 since the last phase B
    real held_x1 = 0.0;     // on C2s since the last phase A
    logic corrupt = 1'b0;
    logic [3:0] decided = 4'bxxxx;  // SR latches power up unknown
    int violations = 0;  // read by the testbenches

    assign cmp = corrupt ? 4'bxxxx : decided;

    task automatic violation(input string what);
        violations++;
        corrupt = 1'b1;
        $display("houla_core %0.3f ns: %s", $realtime, what);
    endtask

    // DAC
    // A SEL or trim word that is not one-hot is a violation when a phase takes charge from the string.
    function automatic int one_hot_index(input logic [15:0] word, input int width);
        int found = -1;
        for (int j = 0; j < width; j++)
            if (word[j] === 1'b1) begin
                if (found >= 0)
                    return -1;
                found = j;
            end else if (word[j] !== 1'b0) begin
                return -1;
            end
        return found;
    endfunction

    function automatic logic dac_legal();
        if (rst === 1'b1)
            return 1'b1;
        return rst === 1'b0 && one_hot_index({11'b0, sel}, 5) >= 0 && one_hot_index(trim_onehot, 16) >= 0;
    endfunction

    function automatic real dac_level();
        real t;
        if (rst !== 1'b0 || !dac_legal())
            return 0.0;
        t = (CIN1 / CDAC1) / (1.0 + TRIM_FIRST + TRIM_STEP * one_hot_index(trim_onehot, 16));
        return t * VREF * (one_hot_index({11'b0, sel}, 5) - 2) / 2.0;
    endfunction

    // RESET
    always @(posedge rst) begin
        x1 = 0.0;
        x2 = 0.0;
        held_x1 = 0.0;
        corrupt = 1'b0;
    end

    // RESET RELEASE
    // RST opens the short across the output plates of Cf1 and Cf2. An OTA still on those plates drives
    // them open loop as the short opens, so both phases must have been low for a slot.
    realtime phases_low_since = 0.0;

    always @(negedge p1 or negedge p2)
        if (p1 === 1'b0 && p2 === 1'b0)
            phases_low_since = $realtime;

    always @(negedge rst)
        if (rst === 1'b0 && (p1 !== 1'b0 || p2 !== 1'b0 || $realtime - phases_low_since < SLOT - 0.001))
            violation($sformatf("RST fell %0.3f ns after the OTA left the integrators, P1 %b, P2 %b",
                                $realtime - phases_low_since, p1, p2));

    // PHASE A
    // The summing plates open when P1E falls, so that edge fixes the charge on Cf1 and on C2s. Only a
    // fall from 1 counts, since the flops leave X for 0 when power-down first takes hold.
    logic p1e_was = 1'b0, p2e_was = 1'b0;

    always @(p1e) begin
        if (p1e_was === 1'b1 && p1e === 1'b0) begin
            if (!dac_legal())
                violation($sformatf("DAC in phase A with SEL %b, trim %b, RST %b", sel, trim_onehot, rst));
            if (rst !== 1'b0)
                x1 = 0.0;
            else
                x1 = x1 + (CIN1 * held_input - CDAC1 * dac_level()) / CF1;
            held_x1 = x1;
        end
        p1e_was = p1e;
    end

    // PHASE B
    always @(p2e) begin
        if (p2e_was === 1'b1 && p2e === 1'b0) begin
            if (!dac_legal())
                violation($sformatf("DAC in phase B with SEL %b, trim %b, RST %b", sel, trim_onehot, rst));
            if (rst !== 1'b0)
                x2 = 0.0;
            else
                x2 = x2 + (C2S * held_x1 - C2D * dac_level()) / CF2;
            held_input = vin;  // Cin1 keeps sampling through reset
        end
        p2e_was = p2e;
    end

    // OVERLAP
    // Both integrators on the one OTA at once short the summing nodes together.
    always @(posedge p1 or posedge p1e)
        if (p2 !== 1'b0 || p2e !== 1'b0)
            violation("phase A starts while phase B is on");

    always @(posedge p2 or posedge p2e)
        if (p1 !== 1'b0 || p1e !== 1'b0)
            violation("phase B starts while phase A is on");

    // COMPARATORS
    always @(posedge latch)
        decided = {x2 > 0.1875 * VREF, x2 > 0.0625 * VREF, x2 > -0.0625 * VREF, x2 > -0.1875 * VREF};

endmodule
