// =============================================================================
// radel_model.sv  Real-number model of the RADEL converter
// =============================================================================

`timescale 1ns / 1ps

// =============================================================================
// Block parameters
// =============================================================================

package radel_params;

    localparam real BOLTZMANN_J_PER_K = 1.380649e-23;

    // The file is read again for every name, which costs nothing at time zero
    // and leaves no shared state between the blocks.
    function automatic real value(input string name);
        string  path;
        string  line;
        string  key;
        integer file;
        integer count;
        real    number;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot read parameter file %s", path);

        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) <= 0)
                continue;
            key   = "";
            count = $sscanf(line, "%s %f", key, number);
            if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#" || key != name)
                continue;
            $fclose(file);
            if (count != 2)
                $fatal(1, "model: parameter %s has no numeric value in %s", name, path);
            return number;
        end

        $fclose(file);
        $fatal(1, "model: parameter %s missing from %s", name, path);
        return 0.0;
    endfunction

    // Bit and dummy capacitors of one side (Ct)
    function automatic real array_f(input string side);
        real total;
        total = value({"cap_", side, "_dummy_f"})
              + value({"cap_", side, "_8_up_f"}) + value({"cap_", side, "_8_dn_f"})
              + value({"cap_", side, "_7_up_f"}) + value({"cap_", side, "_7_dn_f"});
        for (int k = 0; k <= 6; k++)
            total += value($sformatf("cap_%s_%0d_f", side, k));
        return total;
    endfunction

    // Whole top-plate capacitance of one side while holding
    function automatic real top_plate_f(input string side);
        return array_f(side) + value({"parasitic_", side, "_f"});
    endfunction

    // One segment of a linear interpolation
    function automatic real between(input real x, input real x0, input real x1,
                                    input real y0, input real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic void check_ascending(input string sweep, input integer entry,
                                            input real lower, input real upper);
        if (!(upper > lower))
            $fatal(1, "model: %s inputs are not ascending at entry %0d", sweep, entry);
    endfunction

    function automatic integer seed(input integer offset);
        integer base;
        if (!$value$plusargs("seed=%d", base))
            $fatal(1, "model: no +seed=N given");
        return 3 * base + offset;
    endfunction

endpackage

// =============================================================================
// Sampling switch
// =============================================================================
// HOLD is the level that the switch leaves on its top plate: the input while
// TRK is high, then the sampled input with its kT/C noise and the droop since
// the sampling instant.

module radel_switch #(
    parameter string  SIDE        = "p",
    parameter integer SEED_OFFSET = 1
) (
    input  real  VIN,
    input  logic TRK,
    input  logic REFRESH,
    output real  HOLD,
    output real  HELD
);

    import radel_params::check_ascending;

    real    temp_c;
    real    top_plate_f;
    real    kt_c_sigma_v;
    real    droop_level_v       [0:2];
    real    droop_rate_v_per_s  [0:2];
    real    droop_v_per_s;
    realtime sampled_at;
    integer seed;

    initial begin
        temp_c      = radel_params::value("temp_c");
        top_plate_f = radel_params::top_plate_f(SIDE);
        for (int i = 0; i <= 2; i++) begin
            droop_level_v[i]      = radel_params::value($sformatf("droop_level_%0d_v", i));
            droop_rate_v_per_s[i] = radel_params::value($sformatf("droop_rate_%0d_v_per_s", i));
        end
        for (int i = 1; i <= 2; i++)
            check_ascending("droop", i, droop_level_v[i - 1], droop_level_v[i]);
        kt_c_sigma_v = $sqrt(radel_params::BOLTZMANN_J_PER_K * (temp_c + 273.15) / top_plate_f);
        seed         = radel_params::seed(SEED_OFFSET);
        HOLD         = 0.0;
        HELD         = 0.0;
        sampled_at   = 0;
    end

    // Held flat beyond the table
    function automatic real droop_at(input real level_v);
        if (level_v <= droop_level_v[0])
            return droop_rate_v_per_s[0];
        if (level_v <= droop_level_v[1])
            return radel_params::between(level_v, droop_level_v[0], droop_level_v[1],
                                         droop_rate_v_per_s[0], droop_rate_v_per_s[1]);
        if (level_v <= droop_level_v[2])
            return radel_params::between(level_v, droop_level_v[1], droop_level_v[2],
                                         droop_rate_v_per_s[1], droop_rate_v_per_s[2]);
        return droop_rate_v_per_s[2];
    endfunction

    // Tracking
    always @(VIN or TRK)
        if (TRK === 1'b1)
            HOLD = VIN;

    // Sampling instant
    always @(negedge TRK) begin
        HELD          = VIN + kt_c_sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
        droop_v_per_s = droop_at(HELD);
        sampled_at    = $realtime;
        HOLD          = HELD;
    end

    // REFRESH is a model port (CLKC in the assembly). The droop is brought up
    // to date on its rising edges, which is where the comparator reads its
    // inputs.
    always @(posedge REFRESH)
        if (TRK === 1'b0)
            HOLD = HELD + droop_v_per_s * ($realtime - sampled_at) * 1.0e-9;

endmodule

// =============================================================================
// DAC array
// =============================================================================
// Top plate = held level + (VREF * switched capacitance - charge drawn by the
// comparator) / whole top-plate capacitance. While TRK is high the switch
// holds the top plate at its input.

module radel_cdac #(
    parameter string SIDE = "p"
) (
    input  real        HOLD,
    input  logic       TRK,
    input  logic [8:0] UP,
    input  logic [8:7] DN,
    input  real        CHARGE,
    output real        TOP
);

    real vref_v;
    real cap_f [0:6];
    real cap_8_up_f;
    real cap_8_dn_f;
    real cap_7_up_f;
    real cap_7_dn_f;
    real cap_dummy_f;
    real parasitic_f;
    real top_plate_f;
    real weight_v [0:6];
    real weight_8_up_v;
    real weight_8_dn_v;
    real weight_7_up_v;
    real weight_7_dn_v;

    initial begin
        vref_v = radel_params::value("vref_v");
        for (int k = 0; k <= 6; k++)
            cap_f[k] = radel_params::value($sformatf("cap_%s_%0d_f", SIDE, k));
        cap_8_up_f  = radel_params::value({"cap_", SIDE, "_8_up_f"});
        cap_8_dn_f  = radel_params::value({"cap_", SIDE, "_8_dn_f"});
        cap_7_up_f  = radel_params::value({"cap_", SIDE, "_7_up_f"});
        cap_7_dn_f  = radel_params::value({"cap_", SIDE, "_7_dn_f"});
        cap_dummy_f = radel_params::value({"cap_", SIDE, "_dummy_f"});
        parasitic_f = radel_params::value({"parasitic_", SIDE, "_f"});
        top_plate_f = radel_params::top_plate_f(SIDE);

        // Top-plate step of each bottom plate moving by VREF
        for (int k = 0; k <= 6; k++)
            weight_v[k] = vref_v * cap_f[k] / top_plate_f;
        weight_8_up_v = vref_v * cap_8_up_f / top_plate_f;
        weight_8_dn_v = vref_v * cap_8_dn_f / top_plate_f;
        weight_7_up_v = vref_v * cap_7_up_f / top_plate_f;
        weight_7_dn_v = vref_v * cap_7_dn_f / top_plate_f;
    end

    // Top-plate step from the bottom plates, relative to their starting levels.
    // Written out, because a loop here doubles the run time in Icarus.
    function automatic real shift_v(input logic [8:0] up, input logic [8:7] dn);
        return (up[8] ? weight_8_up_v : 0.0) - (dn[8] ? weight_8_dn_v : 0.0)
             + (up[7] ? weight_7_up_v : 0.0) - (dn[7] ? weight_7_dn_v : 0.0)
             + (up[6] ? weight_v[6] : 0.0) + (up[5] ? weight_v[5] : 0.0)
             + (up[4] ? weight_v[4] : 0.0) + (up[3] ? weight_v[3] : 0.0)
             + (up[2] ? weight_v[2] : 0.0) + (up[1] ? weight_v[1] : 0.0)
             + (up[0] ? weight_v[0] : 0.0);
    endfunction

    always @*
        if (TRK === 1'b1)
            TOP = HOLD;
        else
            TOP = HOLD + shift_v(UP, DN) - CHARGE / top_plate_f;

endmodule

// =============================================================================
// Comparator
// =============================================================================
// Preamplifier and StrongARM with the NAND SR latch behind them. Each CLKC
// rising edge gives one decision, delivered after the decision time unless
// CLKC falls first. CHARGEP and CHARGEN are the charges that INP and INN have
// drawn from their floating top plates since the sampling instant.

module radel_comparator #(
    parameter integer SEED_OFFSET = 0
) (
    input  real  INP,
    input  real  INN,
    input  logic CLKC,
    input  logic TRK,
    input  logic MODE,
    output logic OUTP,
    output logic OUTN,
    output real  CHARGEP,
    output real  CHARGEN
);

    import radel_params::check_ascending;

    // Inputs are read this long after an edge, so every top plate that moves
    // on the same edge has settled first.
    localparam realtime APERTURE = 0.001;

    real    offset_fast_v;
    real    offset_slow_v;
    real    noise_fast_v;
    real    noise_slow_v;
    real    delay_fast_in_v   [0:7];
    real    delay_fast_s      [0:7];
    real    delay_slow_in_v   [0:7];
    real    delay_slow_s      [0:7];
    real    ln_fast_in        [0:7];
    real    ln_slow_in        [0:7];
    real    charge_in_v       [0:8];
    real    charge_track_c    [0:8];
    real    charge_decide_c   [0:8];
    real    decide_slope_c_per_v;
    real    track_p_c;
    real    track_n_c;
    real    vd_sampled;
    real    vd;
    real    delay_s;
    logic   decision;
    integer seed;

    initial begin
        offset_fast_v = radel_params::value("offset_fast_v");
        offset_slow_v = radel_params::value("offset_slow_v");
        noise_fast_v  = radel_params::value("noise_fast_v");
        noise_slow_v  = radel_params::value("noise_slow_v");
        for (int i = 0; i <= 7; i++) begin
            delay_fast_in_v[i] = radel_params::value($sformatf("delay_fast_%0d_in_v", i));
            delay_fast_s[i]    = radel_params::value($sformatf("delay_fast_%0d_s", i));
            delay_slow_in_v[i] = radel_params::value($sformatf("delay_slow_%0d_in_v", i));
            delay_slow_s[i]    = radel_params::value($sformatf("delay_slow_%0d_s", i));
        end
        for (int i = 0; i <= 8; i++) begin
            charge_in_v[i]     = radel_params::value($sformatf("charge_%0d_in_v", i));
            charge_track_c[i]  = radel_params::value($sformatf("charge_track_%0d_c", i));
            charge_decide_c[i] = radel_params::value($sformatf("charge_decide_%0d_c", i));
        end
        for (int i = 1; i <= 7; i++) begin
            check_ascending("delay_fast", i, delay_fast_in_v[i - 1], delay_fast_in_v[i]);
            check_ascending("delay_slow", i, delay_slow_in_v[i - 1], delay_slow_in_v[i]);
        end
        for (int i = 1; i <= 8; i++)
            check_ascending("charge", i, charge_in_v[i - 1], charge_in_v[i]);
        // Half the single-ended input capacitance, because the table's
        // input is the difference of two plates that move apart
        decide_slope_c_per_v = radel_params::value("input_cap_f") / 2.0;
        if (!(delay_fast_in_v[0] > 0.0) || !(delay_slow_in_v[0] > 0.0))
            $fatal(1, "model: delay table inputs must be positive");
        for (int i = 0; i <= 7; i++) begin
            ln_fast_in[i] = $ln(delay_fast_in_v[i]);
            ln_slow_in[i] = $ln(delay_slow_in_v[i]);
        end

        seed       = radel_params::seed(SEED_OFFSET);
        track_p_c  = 0.0;
        track_n_c  = 0.0;
        CHARGEP    = 0.0;
        CHARGEN    = 0.0;
        OUTP       = 1'b0;
        OUTN       = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Tables
    // -------------------------------------------------------------------------

    function automatic real offset_v(input logic mode);
        return mode ? offset_slow_v : offset_fast_v;
    endfunction

    function automatic real noise_v(input logic mode);
        return mode ? noise_slow_v : noise_fast_v;
    endfunction

    // Linear in ln|vd|. Below the table the first segment is extended, so the
    // time keeps growing as the input vanishes; above it the last entry holds.
    function automatic real decision_time_s(input real vd_v, input logic mode);
        real magnitude;
        int  i;

        magnitude = vd_v < 0.0 ? -vd_v : vd_v;
        if (magnitude == 0.0)
            return 1.0;

        if (!mode) begin
            if (magnitude >= delay_fast_in_v[7])
                return delay_fast_s[7];
            i = 0;
            while (i < 6 && magnitude > delay_fast_in_v[i + 1])
                i++;
            return radel_params::between($ln(magnitude), ln_fast_in[i], ln_fast_in[i + 1],
                                         delay_fast_s[i], delay_fast_s[i + 1]);
        end

        if (magnitude >= delay_slow_in_v[7])
            return delay_slow_s[7];
        i = 0;
        while (i < 6 && magnitude > delay_slow_in_v[i + 1])
            i++;
        return radel_params::between($ln(magnitude), ln_slow_in[i], ln_slow_in[i + 1],
                                     delay_slow_s[i], delay_slow_s[i + 1]);
    endfunction

    // INP's charge at a differential input, held flat beyond the sweep. INN's
    // is INP's at the opposite input. The deciding comparator's own input
    // capacitance (INN held) is already part of parasitic_SIDE_f, so its
    // linear charge is taken out here and only the rest moves a top plate.
    function automatic real charge_c(input real vd_v, input logic decide);
        int  i;
        real raw;
        if (vd_v <= charge_in_v[0])
            raw = decide ? charge_decide_c[0] : charge_track_c[0];
        else if (vd_v >= charge_in_v[8])
            raw = decide ? charge_decide_c[8] : charge_track_c[8];
        else begin
            i = 0;
            while (vd_v > charge_in_v[i + 1])
                i++;
            if (decide)
                raw = radel_params::between(vd_v, charge_in_v[i], charge_in_v[i + 1],
                                            charge_decide_c[i], charge_decide_c[i + 1]);
            else
                raw = radel_params::between(vd_v, charge_in_v[i], charge_in_v[i + 1],
                                            charge_track_c[i], charge_track_c[i + 1]);
        end
        return raw - decide_slope_c_per_v * vd_v;
    endfunction

    function automatic real charge_track(input real vd_v);
        return charge_c(vd_v, 1'b0);
    endfunction

    function automatic real charge_decide(input real vd_v);
        return charge_c(vd_v, 1'b1);
    endfunction

    // Quasi-static charge moved since sampling, evaluated at the input before
    // this step's charge is applied. The error is second order, because the
    // charge moves a top plate by a fraction of an LSB.
    task automatic draw_charge(input real vd_now_v);
        CHARGEP = charge_decide(vd_now_v) - track_p_c;
        CHARGEN = charge_decide(-vd_now_v) - track_n_c;
    endtask

    // -------------------------------------------------------------------------
    // Input charge
    // -------------------------------------------------------------------------
    // While TRK is high the switch supplies the charge, so nothing moves. The
    // tail turns on a few ns after TRK falls.

    always @(posedge TRK) begin
        CHARGEP = 0.0;
        CHARGEN = 0.0;
    end

    always @(negedge TRK) begin
        #(APERTURE);
        vd_sampled = INP - INN;
        track_p_c  = charge_track(vd_sampled);
        track_n_c  = charge_track(-vd_sampled);
        draw_charge(vd_sampled);
    end

    // -------------------------------------------------------------------------
    // Decision
    // -------------------------------------------------------------------------

    always @(posedge CLKC) begin
        #(APERTURE);
        if (TRK === 1'b0)
            draw_charge(INP - INN);
        #(APERTURE);

        vd       = INP - INN + offset_v(MODE) + noise_v(MODE) * $dist_normal(seed, 0, 1000000) / 1.0e6;
        decision = vd > 0.0;
        delay_s  = decision_time_s(vd, MODE);

        // An unresolved StrongARM is reset by CLKC falling, and the SR latch
        // keeps the previous decision.
        fork
            begin
                #(delay_s * 1.0e9 > 2.0 * APERTURE ? delay_s * 1.0e9 - 2.0 * APERTURE : 0.0);
                OUTP = decision;
                OUTN = !decision;
            end
            @(negedge CLKC);
        join_any
        disable fork;
    end

endmodule

// =============================================================================
// Converter
// =============================================================================

module radel_model (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       MODE,
    input  logic       PD,
    output logic [9:0] D,
    output logic       DONE
);

    wire       TRK;
    wire       CLKC;
    wire [8:0] UPP;
    wire [8:0] UPN;
    wire       OUTP;
    wire       OUTN;
    wire real  HOLDP;
    wire real  HOLDN;
    wire real  HELDP;
    wire real  HELDN;
    wire real  TOPP;
    wire real  TOPN;
    wire real  CHARGEP;
    wire real  CHARGEN;

    // For testbenches
    real held_v;
    real lsb_v;
    real noise_v;

    // -------------------------------------------------------------------------
    // Blocks
    // -------------------------------------------------------------------------

    radel_switch #(.SIDE("p"), .SEED_OFFSET(1)) xswitchp (
        .VIN(VINP), .TRK(TRK), .REFRESH(CLKC), .HOLD(HOLDP), .HELD(HELDP));
    radel_switch #(.SIDE("n"), .SEED_OFFSET(2)) xswitchn (
        .VIN(VINN), .TRK(TRK), .REFRESH(CLKC), .HOLD(HOLDN), .HELD(HELDN));

    // Each array's DN[8:7] is the other array's UP[8:7]
    radel_cdac #(.SIDE("p")) xdacp (
        .HOLD(HOLDP), .TRK(TRK), .UP(UPP), .DN(UPN[8:7]), .CHARGE(CHARGEP), .TOP(TOPP));
    radel_cdac #(.SIDE("n")) xdacn (
        .HOLD(HOLDN), .TRK(TRK), .UP(UPN), .DN(UPP[8:7]), .CHARGE(CHARGEN), .TOP(TOPN));

    radel_comparator #(.SEED_OFFSET(0)) xcomparator (
        .INP(TOPP), .INN(TOPN), .CLKC(CLKC), .TRK(TRK), .MODE(MODE),
        .OUTP(OUTP), .OUTN(OUTN), .CHARGEP(CHARGEP), .CHARGEN(CHARGEN));

    sar_logic xlogic (
        .CLK(CLK), .PD(PD), .OUTP(OUTP), .OUTN(OUTN), .TRK(TRK), .CLKC(CLKC),
        .UPP(UPP), .UPN(UPN), .D(D), .DONE(DONE));

    // -------------------------------------------------------------------------
    // Testbench view
    // -------------------------------------------------------------------------
    // The LSB is full scale over 512, with full scale VREF * Ct / (Ct + Cp)
    // averaged over the two sides.

    initial begin
        lsb_v = radel_params::value("vref_v") / 1024.0
              * (radel_params::array_f("p") / radel_params::top_plate_f("p")
               + radel_params::array_f("n") / radel_params::top_plate_f("n"));
    end

    always @* held_v  = HELDP - HELDN;
    always @(MODE or xcomparator.noise_fast_v or xcomparator.noise_slow_v)
        noise_v = xcomparator.noise_v(MODE);

    // Deterministic code of a held differential input: the array weights and
    // the comparator offset, with no noise, droop or input charge
    function automatic integer code_of(input real held_diff_v, input logic mode);
        logic [8:0] upp;
        logic [8:0] upn;
        logic       decision;
        real        vd;

        upp = '0;
        upn = '0;
        for (int k = 8; k >= -1; k--) begin
            vd = held_diff_v + xdacp.shift_v(upp, upn[8:7]) - xdacn.shift_v(upn, upp[8:7])
               + xcomparator.offset_v(mode);
            decision = vd > 0.0;
            if (k >= 0) begin
                upp[k] = !decision;
                upn[k] = decision;
            end
        end
        return {upn, decision};
    endfunction

endmodule
