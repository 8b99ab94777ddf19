// =============================================================================
// reset_tb.sv  Unknown outputs of sar_logic after PD
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 260.4;

    logic       clk  = 1'bx;
    logic       pd   = 1'bx;
    logic       outp = 1'bx;
    logic       outn = 1'bx;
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

    integer checks          = 0;
    integer unknown_outputs = 0;

    // Counts the output bits that are neither 0 nor 1
    task automatic count_unknown(input string when);
        logic [34:0] outputs;
        integer      unknown;
        outputs = {trk, clkc, upp, upn, d, done};
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        checks++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("unknown after PD (%s): %0d of 35 outputs, TRK %b CLKC %b UPP %b UPN %b D %b DONE %b",
                     when, unknown, trk, clkc, upp, upn, d, done);
    endtask

    task automatic run_cycles(input integer count);
        repeat (count) begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    endtask

    integer seed = 7;

    initial begin
        // Power-up: every input unknown, then PD alone
        #5;
        pd = 1'b1;
        #5;
        count_unknown("power-up, CLK and comparator unknown");

        // CLK toggling under PD with the comparator still unknown
        run_cycles(3);
        count_unknown("CLK toggling under PD");

        // A burst with random decisions, cut by PD in every cycle
        for (int cut = 0; cut < 14; cut++) begin
            pd = 1'b0;
            #(PERIOD / 4);
            for (int half = 0; half < 2 * cut + 1; half++) begin
                clk  = !clk;
                outp = $random(seed);
                outn = !outp;
                #(PERIOD / 2);
            end
            outp = 1'bx;
            outn = 1'bx;
            pd   = 1'b1;
            #1;
            count_unknown($sformatf("PD raised after %0d half cycles", 2 * cut + 1));
            clk = 1'b0;
            #(PERIOD);
            count_unknown($sformatf("PD held after %0d half cycles", 2 * cut + 1));
        end

        $display("checks          = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
