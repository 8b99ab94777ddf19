// =============================================================================
// radel_model_tb.sv  Stimulus and code record for the converter model
// =============================================================================

`timescale 1ns / 1ps

module radel_model_tb;

    localparam real COMMON_MODE_V = 0.6;
    localparam real PD_RELEASE_NS = 100.0;
    localparam real FIRST_EDGE_NS = 200.0;
    localparam real PI            = 3.14159265358979323846;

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
    // Options
    // -------------------------------------------------------------------------

    string  mode_name;
    string  stimulus;
    string  codes_path;
    string  held_path;
    string  levels_path;
    integer count;
    integer cycles;
    integer swap;
    real    low_lsb;
    real    high_lsb;
    real    levels [0:4095];
    integer level_count;
    real    half_period_ns;
    real    full_scale_v;
    real    amplitude_v;

    integer codes_file;
    integer held_file = 0;
    integer captured  = 0;
    integer edges     = 0;

    task automatic read_levels(input string path);
        integer file;
        real    level;
        level_count = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb: cannot read levels file %s", path);
        while ($fscanf(file, "%f", level) == 1) begin
            if (level_count > 4095)
                $fatal(1, "tb: more than 4096 levels in %s", path);
            levels[level_count] = level;
            level_count++;
        end
        if (!$feof(file))
            $fatal(1, "tb: levels file %s holds a value that is not a number", path);
        $fclose(file);
        if (level_count == 0)
            $fatal(1, "tb: levels file %s is empty", path);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode_name))
            $fatal(1, "tb: no +mode=fast|slow");
        if (!$value$plusargs("stimulus=%s", stimulus))
            $fatal(1, "tb: no +stimulus=sine|ramp|levels");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "tb: no +codes=PATH");
        if (!$value$plusargs("swap=%d", swap))
            swap = 0;

        // Icarus compares strings in if, never in case
        if (mode_name == "fast") begin
            mode           = 1'b0;
            half_period_ns = 0.5e9 / 3.84e6;
        end else if (mode_name == "slow") begin
            mode           = 1'b1;
            half_period_ns = 0.5e9 / 480.0e3;
        end else
            $fatal(1, "tb: unknown mode %s", mode_name);
        // Rounded to the 1 ps resolution, so the sine below stays coherent
        half_period_ns = $rtoi(half_period_ns * 1000.0 + 0.5) / 1000.0;

        if (stimulus == "sine") begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("cycles=%d", cycles))
                $fatal(1, "tb: a sine needs +count=N and +cycles=M");
            if (cycles <= 0 || 2 * cycles >= count)
                $fatal(1, "tb: %0d cycles in %0d samples is outside the first Nyquist zone", cycles, count);
        end else if (stimulus == "ramp") begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("low=%f", low_lsb)
                    || !$value$plusargs("high=%f", high_lsb))
                $fatal(1, "tb: a ramp needs +count=N, +low=LSB and +high=LSB");
            if (count < 2)
                $fatal(1, "tb: a ramp needs two or more conversions");
        end else if (stimulus == "levels") begin
            if (!$value$plusargs("levels=%s", levels_path))
                $fatal(1, "tb: levels need +levels=PATH");
            read_levels(levels_path);
            count = level_count;
        end else
            $fatal(1, "tb: unknown stimulus %s", stimulus);
        if (count < 1)
            $fatal(1, "tb: no conversion asked for");

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "tb: cannot write %s", codes_path);
        if ($value$plusargs("held=%s", held_path)) begin
            held_file = $fopen(held_path, "w");
            if (held_file == 0)
                $fatal(1, "tb: cannot write %s", held_path);
        end

        #(PD_RELEASE_NS);
        full_scale_v = 512.0 * dut.lsb_v;
        amplitude_v  = full_scale_v * 10.0 ** (-1.0 / 20.0);
        pd = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // Conversion k samples on edge 12 k + 2, counted from the first rising
    // edge. The inputs change only on clock edges, and the switch opens after
    // the rising edge, so each sample is the input set at that edge.

    function automatic real differential_v(input integer edge_index);
        integer conversion;
        real    t_ns;
        conversion = edge_index / 12;
        if (stimulus == "sine") begin
            t_ns = (edge_index - 2) * 2.0 * half_period_ns;
            return amplitude_v * $sin(2.0 * PI * cycles * t_ns / (count * 24.0 * half_period_ns));
        end
        if (conversion >= count)
            conversion = count - 1;
        if (stimulus == "ramp")
            return (low_lsb + (high_lsb - low_lsb) * conversion / (count - 1.0)) * dut.lsb_v;
        return levels[conversion];
    endfunction

    task automatic apply_input(input integer edge_index);
        real vd;
        vd = differential_v(edge_index);
        if (swap) begin
            vinp = COMMON_MODE_V - vd / 2.0;
            vinn = COMMON_MODE_V + vd / 2.0;
        end else begin
            vinp = COMMON_MODE_V + vd / 2.0;
            vinn = COMMON_MODE_V - vd / 2.0;
        end
    endtask

    // -------------------------------------------------------------------------
    // Bit clock
    // -------------------------------------------------------------------------

    initial begin
        #(FIRST_EDGE_NS);
        forever begin
            apply_input(edges / 2);
            clk = 1'b1;
            edges++;
            #(half_period_ns);
            clk = 1'b0;
            edges++;
            #(half_period_ns);
        end
    end

    // -------------------------------------------------------------------------
    // Code record
    // -------------------------------------------------------------------------
    // D is stable across DONE, and held_v still belongs to the conversion
    // delivered, since the next one samples a cycle later.

    always @(posedge done) begin
        if ($isunknown(d))
            $fatal(1, "tb: unknown code at DONE %0d", captured);
        $fdisplay(codes_file, "%0d", d);
        if (held_file != 0)
            $fdisplay(held_file, "%.9e %0d", dut.held_v, dut.code_of(dut.held_v, mode));
        captured++;
        if (captured == count) begin
            $fclose(codes_file);
            if (held_file != 0)
                $fclose(held_file);
            $display("tb: %0d codes", captured);
            $finish;
        end
    end

endmodule
