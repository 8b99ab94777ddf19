// =============================================================================
// logic_tb.sv  Self-checking testbench of sar_logic around the model
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

    localparam real    COMMON_MODE_V = 0.6;
    localparam real    FAST_PERIOD   = 260.4;
    localparam real    SLOW_PERIOD   = 2083.3;
    localparam integer REPORTED      = 20;

    real        vinp = COMMON_MODE_V;
    real        vinn = COMMON_MODE_V;
    logic       clk  = 1'b0;
    logic       mode = 1'b0;
    logic       pd   = 1'b1;
    wire  [9:0] d;
    wire        done;

    radel_model dut (
        .VINP(vinp), .VINN(vinn), .CLK(clk), .MODE(mode), .PD(pd), .D(d), .DONE(done));

    // -------------------------------------------------------------------------
    // Scoreboard
    // -------------------------------------------------------------------------

    integer checks      = 0;
    integer failures    = 0;
    integer conversions = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Input and its record
    // -------------------------------------------------------------------------
    // applied_v is the differential input on the pins. The value at each TRK
    // fall is the conversion's intended input.

    real    applied_v = 0.0;
    real    intended_v;
    integer edges = 0;

    always @* begin
        vinp = COMMON_MODE_V + applied_v / 2.0;
        vinn = COMMON_MODE_V - applied_v / 2.0;
    end

    always @(negedge dut.TRK)
        if (!pd)
            intended_v = applied_v;

    always @(posedge clk or posedge pd)
        if (pd)
            edges = 0;
        else
            edges++;

    // -------------------------------------------------------------------------
    // Delivered codes
    // -------------------------------------------------------------------------
    // A result is due on DONE in cycle 0 of every conversion after the first,
    // which starts on rising edge 12k + 1 after a wake. The delivered code is
    // the model's own noise-free code of the input that it held, within four
    // sigma of the comparator's noise.

    integer expected;
    integer tolerance;

    always @(posedge done) begin
        conversions++;
        check(!pd && edges >= 13 && (edges - 1) % 12 == 0,
              $sformatf("DONE after rising edge %0d of a burst, before a whole conversion", edges));
        check(^d !== 1'bx, $sformatf("D %b unknown at DONE", d));
        check(dut.held_v - intended_v < 0.25 * dut.lsb_v && intended_v - dut.held_v < 0.25 * dut.lsb_v,
              $sformatf("held %0.6f V for an input of %0.6f V", dut.held_v, intended_v));
        expected  = dut.code_of(dut.held_v, mode);
        tolerance = $rtoi($ceil(4.0 * dut.noise_v / dut.lsb_v));
        check(d <= expected + tolerance && d + tolerance >= expected,
              $sformatf("code %0d for a held %0.6f V, expected %0d within %0d",
                        d, dut.held_v, expected, tolerance));
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // A new input goes on the pins in the second half of cycle 2, after the
    // sampling instant, so a conversion that samples late converts the wrong
    // input.

    real    stimulus [0:63];
    integer next_input;

    always @(negedge clk)
        if (!pd && edges % 12 == 3) begin
            applied_v  = stimulus[next_input % 64];
            next_input = next_input + 1;
        end

    real period = FAST_PERIOD;

    task automatic run_cycles(input integer count);
        repeat (count) begin
            clk = 1'b1;
            #(period / 2.0);
            clk = 1'b0;
            #(period / 2.0);
        end
    endtask

    // MODE and the clock change only while PD is high
    task automatic set_mode(input logic slow);
        check(pd === 1'b1, "MODE changed with PD low");
        mode   = slow;
        period = slow ? SLOW_PERIOD : FAST_PERIOD;
        #(period);
    endtask

    // A burst of conversions. With deliver set, one more cycle 0 and 1
    // delivers the last one, else it is lost when PD rises.
    task automatic burst(input integer count, input logic deliver, input string what);
        integer delivered_before;
        delivered_before = conversions;
        applied_v  = stimulus[next_input % 64];
        next_input = next_input + 1;
        #(period / 4.0);
        pd = 1'b0;
        #(period / 4.0);
        run_cycles(12 * count + (deliver ? 2 : 0));
        pd = 1'b1;
        #(period / 2.0);
        check(done === 1'b0 && d === '0, $sformatf("DONE low and D cleared under PD after %s", what));
        check(conversions - delivered_before == (deliver ? count : count - 1),
              $sformatf("%0d results from %s of %0d conversions", conversions - delivered_before, what, count));
        #(period);
    endtask

    // A burst cut by PD in the middle of a conversion delivers what was whole
    task automatic cut_burst(input integer whole, input integer extra_cycles);
        integer delivered_before;
        delivered_before = conversions;
        applied_v  = stimulus[next_input % 64];
        next_input = next_input + 1;
        #(period / 4.0);
        pd = 1'b0;
        #(period / 4.0);
        run_cycles(12 * whole + extra_cycles);
        clk = 1'b1;
        #(period / 8.0);
        pd = 1'b1;
        #(period / 2.0);
        clk = 1'b0;
        #(period);
        check(conversions - delivered_before == (whole > 0 ? whole - 1 : 0) + (extra_cycles >= 1 && whole > 0 ? 1 : 0),
              $sformatf("%0d results from a burst cut %0d cycles after %0d conversions",
                        conversions - delivered_before, extra_cycles, whole));
    endtask

    integer seed = 2024;

    initial begin
        // Both ends beyond full scale, mid-scale, the major code edges and
        // random inputs
        stimulus[0]  =  0.95;
        stimulus[1]  = -0.95;
        stimulus[2]  =  0.0;
        stimulus[3]  =  0.0009;
        stimulus[4]  = -0.0009;
        stimulus[5]  =  0.45;
        stimulus[6]  = -0.45;
        stimulus[7]  =  0.225;
        stimulus[8]  = -0.675;
        stimulus[9]  =  0.8;
        stimulus[10] = -0.8;
        for (int index = 11; index < 64; index++)
            stimulus[index] = ($urandom(seed) % 1801 - 900) * 1.0e-3;
        next_input = 0;

        #(FAST_PERIOD);

        // Fast bursts, the second right after a wake
        burst(8, 1'b1, "a fast burst");
        burst(5, 1'b1, "a fast burst after a wake");
        burst(3, 1'b0, "a fast burst ended without delivery");

        // Slow mode, set under PD
        set_mode(1'b1);
        burst(6, 1'b1, "a slow burst");
        burst(1, 1'b1, "a single slow conversion");

        // Back to fast, then bursts cut by PD
        set_mode(1'b0);
        burst(1, 1'b1, "a single fast conversion");
        cut_burst(0, 6);
        cut_burst(2, 0);
        cut_burst(2, 1);
        cut_burst(3, 7);
        burst(20, 1'b1, "a long fast burst");

        $display("checks      = %0d", checks);
        $display("conversions = %0d", conversions);
        $display("failures    = %0d", failures);
        $finish;
    end

endmodule
