// =============================================================================
// sar_logic.sv  RADEL SAR sequencer
// =============================================================================

`timescale 1ns / 1ps

module sar_logic (
    input  logic       CLK,
    input  logic       PD,
    input  logic       OUTP,
    input  logic       OUTN,
    output logic       TRK,
    output logic       CLKC,
    output logic [8:0] UPP,
    output logic [8:0] UPN,
    output logic [9:0] D,
    output logic       DONE
);

    localparam logic [3:0] LAST_CYCLE = 4'd11;
    localparam logic [3:0] IDLE       = 4'd15;

    logic [3:0] cycle;
    logic       valid;
    logic       tracking;
    logic       plates_low;
    logic       decision;
    logic       reset;

    // The SR latch keeps OUTP and OUTN complementary between decisions, so OUTP
    // alone carries the bit and OUTN is left unconnected.
    assign decision = OUTP;

    // ---------------------------------------------------------------------------
    // Reset
    // ---------------------------------------------------------------------------
    // PD is the only reset. It must be held high until VDDA and VDDD have
    // settled and be lowered before the first CLK edge. always_comb runs once
    // at time zero after every process has started, so a PD that is already
    // high at power-up still gives the flops an edge in co-simulation.

    always_comb reset = PD;

    // ---------------------------------------------------------------------------
    // Cycle counter
    // ---------------------------------------------------------------------------
    // IDLE wraps to cycle 0 on the first rising edge after PD falls.

    always_ff @(posedge CLK or posedge reset)
        if (reset)
            cycle <= IDLE;
        else if (cycle == LAST_CYCLE)
            cycle <= '0;
        else
            cycle <= cycle + 4'd1;

    // ---------------------------------------------------------------------------
    // Result and valid flag
    // ---------------------------------------------------------------------------
    // Only a whole conversion reaches cycle 11, so the first cycle 0 after a
    // wake neither loads D nor sets the flag. D0 is the decision still held on
    // the edge that ends cycle 11, and D9 to D1 are read back from UPN.

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            valid <= 1'b0;
            D     <= '0;
        end else if (cycle == LAST_CYCLE) begin
            valid <= 1'b1;
            D     <= {UPN, 1'b0};
        end

    // Done strobe
    always_ff @(negedge CLK or posedge reset)
        if (reset)
            DONE <= 1'b0;
        else
            DONE <= valid && cycle == 4'd0;

    // ---------------------------------------------------------------------------
    // Bottom plates
    // ---------------------------------------------------------------------------
    // The edge that starts cycle k (3 to 11) captures D(12-k) and raises line
    // 11-k on the lower side. Every line clears on the edge that starts cycle 0.

    always_ff @(posedge CLK or posedge reset)
        if (reset) begin
            UPP <= '0;
            UPN <= '0;
        end else if (cycle == LAST_CYCLE) begin
            UPP <= '0;
            UPN <= '0;
        end else begin
            for (int index = 0; index < 9; index++)
                if (cycle == 4'(10 - index)) begin
                    UPP[index] <= !decision;
                    UPN[index] <= decision;
                end
        end

    // ---------------------------------------------------------------------------
    // Tracking
    // ---------------------------------------------------------------------------

    always_ff @(posedge CLK or posedge reset)
        if (reset)
            tracking <= 1'b0;
        else if (cycle == LAST_CYCLE || cycle == IDLE)
            tracking <= 1'b1;
        else if (cycle == 4'd1)
            tracking <= 1'b0;

    // TRK is gated by the cleared UP lines, so the sampling switch closes only
    // after every bottom plate is back at VSS. The delay stands for that gate
    // tree in co-simulation and is ignored by synthesis.
    assign plates_low = ~|{UPP, UPN};
    assign #0.5 TRK   = tracking & plates_low;

    // Comparator clock
    assign CLKC = !(CLK || PD);

endmodule
