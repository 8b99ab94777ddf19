// =============================================================================
// sar_logic_tb.sv  Self-checking testbench for sar_logic
// =============================================================================

`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real    PERIOD      = 260.0;
    localparam real    DECISION    = 10.0;
    localparam real    EDGE_WINDOW = 2.0;
    localparam real    GATE_DELAY  = 0.1;
    localparam integer REPORTED    = 20;

    logic       clk = 1'b0;
    logic       pd  = 1'b1;
    logic       outp;
    logic       outn;
    wire        trk;
    wire        clkc;
    wire  [8:0] upp;
    wire  [8:0] upn;
    wire  [9:0] d;
    wire        done;

    sar_logic dut (
        .CLK  (clk),
        .PD   (pd),
        .OUTP (outp),
        .OUTN (outn),
        .TRK  (trk),
        .CLKC (clkc),
        .UPP  (upp),
        .UPN  (upn),
        .D    (d),
        .DONE (done)
    );

    // -------------------------------------------------------------------------
    // Scoreboard
    // -------------------------------------------------------------------------

    integer checks          = 0;
    integer failures        = 0;
    integer unknown_outputs = 0;
    integer deliveries      = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic integer count_unknown();
        logic [34:0] outputs;
        integer      unknown;
        outputs = {trk, clkc, upp, upn, d, done};
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        return unknown;
    endfunction

    // Offset binary, ties resolved low as by the comparator below
    function automatic logic [9:0] ideal_code(input integer input_lsb);
        integer code;
        code = input_lsb + 511;
        if (code < 0)
            code = 0;
        if (code > 1023)
            code = 1023;
        return code[9:0];
    endfunction

    // -------------------------------------------------------------------------
    // Held input, DAC and comparator
    // -------------------------------------------------------------------------
    // Inputs are VINP - VINN in LSB. Raising capacitor k on one side moves that
    // top plate up by 2^k LSB.

    integer input_lsb;
    integer held_lsb;

    always @(trk or input_lsb)
        if (trk === 1'b1)
            held_lsb = input_lsb;

    function automatic integer dac_lsb(input logic [8:0] up_p, input logic [8:0] up_n);
        integer sum;
        sum = 0;
        for (int index = 0; index < 9; index++) begin
            if (up_p[index] === 1'b1)
                sum = sum + (1 << index);
            else if (up_p[index] !== 1'b0)
                return 'x;
            if (up_n[index] === 1'b1)
                sum = sum - (1 << index);
            else if (up_n[index] !== 1'b0)
                return 'x;
        end
        return sum;
    endfunction

    // The SR latch holds the last decision through the CLK-high half
    always @(posedge clkc) begin : comparator
        integer residue;
        residue = held_lsb + dac_lsb(upp, upn);
        outp <= #(DECISION) (residue > 0);
        outn <= #(DECISION) !(residue > 0);
    end

    // -------------------------------------------------------------------------
    // Expected sequence
    // -------------------------------------------------------------------------
    // cycle_number is -1 while PD is high. A result is due in cycles 0 and 1
    // only when cycle 0 was entered from cycle 11.

    integer     cycle_number;
    logic       result_due;
    logic [9:0] code_now;
    logic [9:0] code_delivered;
    real        clk_rise_time   = 0.0;
    real        clk_fall_time   = 0.0;
    real        d_change_time   = 0.0;
    real        up_change_time  = 0.0;
    real        done_rise_time  = 0.0;

    always @(posedge clk or posedge pd)
        if (pd) begin
            cycle_number   = -1;
            result_due     = 1'b0;
            code_delivered = '0;
        end else begin
            clk_rise_time = $realtime;
            if (cycle_number == 11) begin
                result_due     = 1'b1;
                code_delivered = code_now;
            end else if (cycle_number == 1)
                result_due = 1'b0;
            cycle_number = (cycle_number == 11 || cycle_number < 0) ? 0 : cycle_number + 1;
            if (cycle_number == 2)
                code_now = ideal_code(input_lsb);
        end

    always @(negedge clk)
        clk_fall_time = $realtime;

    // -------------------------------------------------------------------------
    // Output checks
    // -------------------------------------------------------------------------

    task automatic check_reset();
        integer unknown;
        unknown = count_unknown();
        unknown_outputs += unknown;
        check(unknown == 0, $sformatf("%0d unknown outputs with PD high", unknown));
        check(trk === 1'b0 && clkc === 1'b0 && done === 1'b0, "TRK, CLKC and DONE low with PD high");
        check(upp === '0 && upn === '0, "every UP line low with PD high");
        check(d === '0, "D cleared with PD high");
    endtask

    task automatic check_half();
        logic [8:0] expected_upp;
        logic [8:0] expected_upn;
        logic       expected_done;
        if (pd)
            check_reset();
        else begin
            for (int index = 0; index < 9; index++) begin
                logic raised;
                raised = cycle_number >= 3 && index >= 11 - cycle_number;
                expected_upn[index] = raised && code_now[index + 1];
                expected_upp[index] = raised && !code_now[index + 1];
            end
            expected_done = result_due && ((cycle_number == 0 && !clk) || (cycle_number == 1 && clk));
            check(clkc === !clk, "CLKC is the inverted bit clock");
            check(trk === (cycle_number <= 1),
                  $sformatf("TRK %b in cycle %0d", trk, cycle_number));
            check(upp === expected_upp && upn === expected_upn,
                  $sformatf("UPP %b UPN %b in cycle %0d, expected %b %b",
                            upp, upn, cycle_number, expected_upp, expected_upn));
            check(done === expected_done,
                  $sformatf("DONE %b in cycle %0d with CLK %b", done, cycle_number, clk));
            check(d === code_delivered,
                  $sformatf("D %0d in cycle %0d, expected %0d", d, cycle_number, code_delivered));
        end
    endtask

    // Mid-half samples
    always @(posedge clk) begin
        #(PERIOD / 4);
        check_half();
    end

    always @(negedge clk) begin
        #(PERIOD / 4);
        check_half();
    end

    // Edges
    always @(posedge done) begin
        deliveries++;
        done_rise_time = $realtime;
        check(!pd && cycle_number == 0 && clk === 1'b0 && $realtime - clk_fall_time < EDGE_WINDOW,
              "DONE rises on the falling edge of cycle 0");
        check($realtime - d_change_time > PERIOD / 4, "D settled before DONE rises");
        check(d === code_delivered,
              $sformatf("D %0d at DONE rise, expected %0d", d, code_delivered));
    end

    always @(negedge done)
        if (!pd) begin
            check(cycle_number == 1 && clk === 1'b0 && $realtime - clk_fall_time < EDGE_WINDOW,
                  "DONE falls on the falling edge of cycle 1");
            check(d_change_time < done_rise_time, "D stable while DONE is high");
            check(d === code_delivered,
                  $sformatf("D %0d at DONE fall, expected %0d", d, code_delivered));
        end

    always @(d) begin
        d_change_time = $realtime;
        if (!pd)
            check(cycle_number == 0 && clk === 1'b1 && $realtime - clk_rise_time < EDGE_WINDOW,
                  "D changes only on the edge that starts cycle 0");
    end

    always @(upp or upn) begin
        up_change_time = $realtime;
        if (!pd)
            check(clk === 1'b1 && $realtime - clk_rise_time < EDGE_WINDOW
                  && (cycle_number == 0 || cycle_number >= 3),
                  $sformatf("UP lines change on a rising edge of cycle 0 or 3 to 11, cycle %0d",
                            cycle_number));
    end

    // The switch must close strictly after the edge that clears the plates
    always @(posedge trk)
        check(!pd && cycle_number == 0 && upp === '0 && upn === '0
              && $realtime - clk_rise_time >= GATE_DELAY
              && $realtime - clk_rise_time < EDGE_WINDOW,
              "TRK rises gate delays after the UP lines clear in cycle 0");

    always @(negedge trk)
        if (!pd)
            check(cycle_number == 2 && clk === 1'b1 && $realtime - clk_rise_time < EDGE_WINDOW,
                  "TRK falls on the edge that starts cycle 2");

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // A new input is applied in cycle 5, while the previous one is held, so a
    // late TRK fall converts the wrong input.

    integer stimulus [0:63];
    integer next_input;
    integer last_input;

    always @(negedge clk)
        if (!pd && cycle_number == 5 && next_input < last_input) begin
            input_lsb  = stimulus[next_input];
            next_input = next_input + 1;
        end

    task automatic run_cycles(input integer count);
        repeat (count) begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    endtask

    // With deliver set, one more cycle 0 and 1 follows the last conversion
    task automatic burst(input integer first, input integer count, input logic deliver);
        integer deliveries_before;
        deliveries_before = deliveries;
        input_lsb  = stimulus[first];
        next_input = first + 1;
        last_input = first + count;
        #(PERIOD / 4);
        pd = 1'b0;
        #(PERIOD / 4);
        run_cycles(12 * count + (deliver ? 2 : 0));
        pd = 1'b1;
        #1;
        check_reset();
        check(deliveries - deliveries_before == (deliver ? count : 0),
              $sformatf("%0d DONE pulses in a burst of %0d conversions, delivered %b",
                        deliveries - deliveries_before, count, deliver));
        #(PERIOD);
    endtask

    integer seed = 12345;

    initial begin
        // Ends, mid-scale and the major transitions
        stimulus[0]  =  512;
        stimulus[1]  = -511;
        stimulus[2]  =    0;
        stimulus[3]  =    1;
        stimulus[4]  =   -1;
        stimulus[5]  =  137;
        stimulus[6]  = -300;
        stimulus[7]  =  341;
        stimulus[8]  = -700;
        stimulus[9]  =  700;
        stimulus[10] =  255;
        stimulus[11] =  256;
        stimulus[12] = -256;
        stimulus[13] = -257;
        stimulus[14] =  400;
        stimulus[15] = -100;
        stimulus[16] =   50;
        for (int index = 17; index < 37; index++) begin
            seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
            stimulus[index] = (seed >> 8) % 1041 - 520;
        end

        // PD high from time zero, with no edge
        #10;
        check_reset();

        // CLKC stays low even if CLK moves with PD high
        clk = 1'b1;
        #(PERIOD / 2);
        check_reset();
        clk = 1'b0;
        #(PERIOD / 2);
        check_reset();

        // Bursts
        burst(0, 8, 1'b1);
        burst(8, 6, 1'b1);

        // PD raised in cycle 6 resets at once
        input_lsb  = stimulus[14];
        next_input = 15;
        last_input = 15;
        pd = 1'b0;
        #(PERIOD / 4);
        run_cycles(6);
        clk = 1'b1;
        #(PERIOD / 8);
        pd = 1'b1;
        #1;
        check_reset();
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD);

        burst(15, 1, 1'b1);
        burst(16, 1, 1'b0);
        burst(17, 20, 1'b1);

        $display("checks          = %0d", checks);
        $display("deliveries      = %0d", deliveries);
        $display("failures        = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("sar_logic_tb %s", (failures == 0 && unknown_outputs == 0) ? "PASS" : "FAIL");
        $finish;
    end

endmodule
