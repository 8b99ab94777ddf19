// =============================================================================
// activity_tb.sv  Switching activity of the routed sar_logic over a burst
// =============================================================================
// Runs the flow's gate-level netlist with the kit's cell models and dumps
// every net of the design to a VCD file for the power report.
//
//   +period_ps=N  bit clock period in ps
//   +vcd=PATH     the VCD file to write
//
// Every time is a fraction of the period, so a burst at another rate has the
// same transitions on a stretched time axis.

`timescale 1ns / 1ps

module activity_tb;

    localparam integer      CONVERSIONS = 8;
    localparam integer      CYCLES      = 12;
    localparam integer      EDGES       = CONVERSIONS * CYCLES + 1;
    localparam logic [15:0] SEED        = 16'hACE1;

    // Comparator decision time after CLKC rises, as a fraction of the period
    localparam real DECISION = 0.04;

    logic       clk  = 1'b0;
    logic       pd   = 1'b1;
    logic       outp = 1'b0;
    logic       outn = 1'b1;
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

    integer period_ps;
    real    period_ns;
    string  vcd_path;

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // Each rising CLKC fires the comparator. Its decision is the next bit of a
    // 16-bit maximal-length LFSR (x^16 + x^14 + x^13 + x^11 + 1) from a fixed
    // seed, and OUTN is its complement.

    logic [15:0] lfsr      = SEED;
    integer      decisions = 0;

    always @(posedge clkc) begin
        #(DECISION * period_ns);
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        outp = lfsr[0];
        outn = !lfsr[0];
        decisions++;
    end

    // -------------------------------------------------------------------------
    // Counts for the closing line
    // -------------------------------------------------------------------------

    integer edges   = 0;
    integer strobes = 0;

    always @(posedge done)
        strobes++;

    function automatic integer unknown_outputs();
        logic [34:0] outputs;
        integer      unknown;
        outputs = {trk, clkc, upp, upn, d, done};
        unknown = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index]))
                unknown++;
        return unknown;
    endfunction

    // -------------------------------------------------------------------------
    // Burst
    // -------------------------------------------------------------------------
    // The dump opens a tenth of a period in, with the flops reset. PD falls
    // 80 % of a period ahead of the first rising edge, which starts cycle 0.
    // The last of the 97 rising edges ends the eighth conversion, and the dump
    // closes a tenth of a period after it, so the window is 97 periods long.
    // The eighth DONE strobe would come after the window.

    initial begin
        if (!$value$plusargs("period_ps=%d", period_ps) || period_ps <= 0)
            $fatal(1, "activity_tb: no +period_ps=N");
        if (!$value$plusargs("vcd=%s", vcd_path))
            $fatal(1, "activity_tb: no +vcd=PATH");
        period_ns = period_ps / 1000.0;

        #(0.1 * period_ns);
        $dumpfile(vcd_path);
        $dumpvars(0, dut);
        #(0.1 * period_ns);
        pd = 1'b0;
        #(0.8 * period_ns);
        repeat (EDGES - 1) begin
            clk = 1'b1;
            edges++;
            #(0.5 * period_ns);
            clk = 1'b0;
            #(0.5 * period_ns);
        end
        clk = 1'b1;
        edges++;
        #(0.1 * period_ns);

        $display("activity_tb: %0d rising edges, %0d decisions, %0d done strobes, %0d unknown outputs",
                 edges, decisions, strobes, unknown_outputs());
        $finish;
    end

endmodule
