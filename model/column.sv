// ==============================================================================
// column.sv   real-number model of the column readout
// ==============================================================================

`timescale 1ns/1ps

module column_model #(
    parameter real STEP_NS = 1.0
) (
    input  logic       sel,
    input  logic       pix_rst_n,
    input  logic       shs,
    input  logic       shr,
    input  logic       row0,
    input  real        light,
    output real        pd0,
    output real        pd1,
    output real        column,
    output real        buffer,
    output real        hold_sig,
    output real        hold_rst,
    output real        cds
);

    // ------------------------------------------------------------------------------
    // Parameters from the block runs
    // ------------------------------------------------------------------------------

    localparam int COUNT = 19;

    function automatic string parameter_name(input int index);
        case (index)
            0:  return "pd_reset_v";
            1:  return "c_pd";
            2:  return "c_pd_slope";
            3:  return "i_dark";
            4:  return "i_dark_slope";
            5:  return "col_line_v";
            6:  return "sf_gain";
            7:  return "sf_curve";
            8:  return "col_clamp_v";
            9:  return "col_knee_v";
            10: return "col_tau";
            11: return "col_slew";
            12: return "buf_offset";
            13: return "buf_gain";
            14: return "buf_tau";
            15: return "buf_slew_rise";
            16: return "buf_slew_fall";
            17: return "inj_offset";
            18: return "inj_slope";
            default: return "";
        endcase
    endfunction

    real pd_reset_v;      // V, photodiode once its reset switch has opened
    real c_pd;            // F, photodiode capacitance at pd_reset_v
    real c_pd_slope;      // F/V, growth of that capacitance below pd_reset_v
    real i_dark;          // A, discharge of a dark photodiode at pd_reset_v
    real i_dark_slope;    // A/V, growth of that discharge below pd_reset_v
    real col_line_v;      // V, follower's line at pd_reset_v, before the clamp
    real sf_gain;         // column over photodiode on that line, at pd_reset_v
    real sf_curve;        // 1/V, change of that gain below pd_reset_v
    real col_clamp_v;     // V, highest column that the select switch passes
    real col_knee_v;      // V, width of the bend between the line and the clamp
    real col_tau;         // s, column line small-signal settling
    real col_slew;        // V/s, column fall on the column source's current
    real buf_offset;      // V, follower output at zero input, from its fit
    real buf_gain;        // follower output over input
    real buf_tau;         // s, follower small-signal settling
    real buf_slew_rise;   // V/s
    real buf_slew_fall;   // V/s
    real inj_offset;      // V, held step at zero input when a switch opens
    real inj_slope;       // held step over input

    // Every name must appear exactly once with a finite value, and the time
    // constants, slews, gains and capacitance must be positive.
    task automatic load(input string path);
        int    file;
        int    line_number;
        int    fields;
        int    index;
        int    seen [COUNT];
        string line;
        string name;
        real   value;
        real   values [COUNT];

        foreach (seen[i]) seen[i] = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "column_model: parameter file %s can't be opened", path);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            line_number++;
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n")
                continue;
            name   = "";
            fields = $sscanf(line, "%s = %f", name, value);
            if (fields != 2)
                $fatal(1, "column_model: %s line %0d can't be read: %s", path, line_number, line);
            if (value != value || value > 1.0e30 || value < -1.0e30)
                $fatal(1, "column_model: %s is not finite in %s", name, path);
            index = -1;
            for (int i = 0; i < COUNT; i++)
                if (parameter_name(i) == name)
                    index = i;
            if (index < 0)
                $fatal(1, "column_model: unknown parameter %s in %s", name, path);
            if (seen[index] != 0)
                $fatal(1, "column_model: %s given twice in %s", name, path);
            seen[index]   = 1;
            values[index] = value;
        end
        $fclose(file);

        for (int i = 0; i < COUNT; i++)
            if (seen[i] == 0)
                $fatal(1, "column_model: %s missing from %s", parameter_name(i), path);

        pd_reset_v    = values[0];
        c_pd          = values[1];
        c_pd_slope    = values[2];
        i_dark        = values[3];
        i_dark_slope  = values[4];
        col_line_v    = values[5];
        sf_gain       = values[6];
        sf_curve      = values[7];
        col_clamp_v   = values[8];
        col_knee_v    = values[9];
        col_tau       = values[10];
        col_slew      = values[11];
        buf_offset    = values[12];
        buf_gain      = values[13];
        buf_tau       = values[14];
        buf_slew_rise = values[15];
        buf_slew_fall = values[16];
        inj_offset    = values[17];
        inj_slope     = values[18];

        if (c_pd <= 0 || sf_gain <= 0 || col_knee_v <= 0 || buf_gain <= 0 || col_tau <= 0 || col_slew <= 0
            || buf_tau <= 0 || buf_slew_rise <= 0 || buf_slew_fall <= 0)
            $fatal(1, "column_model: a capacitance, gain, time constant or slew in %s is not positive", path);
    endtask

    // ------------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------------

    // photodiode capacitance, larger as the junction's reverse bias falls
    function automatic real pd_capacitance(input real v);
        return c_pd + c_pd_slope * (pd_reset_v - v);
    endfunction

    // dark discharge: junction leakage less the reset switch's leakage from VDD
    function automatic real dark(input real v);
        return i_dark + i_dark_slope * (pd_reset_v - v);
    endfunction

    // Source follower onto the column: a line in the photodiode's drop below
    // its reset level, bent into the clamp of the select switch, whose gate
    // stands at the logic supply. The bend is the hyperbola
    // (line - column) (clamp - column) = knee^2 / 4.
    function automatic real follower(input real v);
        real drop;
        real line;
        drop = pd_reset_v - v;
        line = col_line_v - sf_gain * drop - 0.5 * sf_curve * drop * drop;
        return 0.5 * (line + col_clamp_v - $sqrt((line - col_clamp_v) ** 2 + col_knee_v ** 2));
    endfunction

    // first-order step toward target, its rate held within the slews
    function automatic real settle(input real now, input real target, input real tau,
                                   input real slew_up, input real slew_down, input real dt);
        real change;
        change = (target - now) * (1.0 - $exp(-dt / tau));
        if (change > slew_up * dt)
            change = slew_up * dt;
        if (change < -slew_down * dt)
            change = -slew_down * dt;
        return now + change;
    endfunction

    // held step when a switch opens, from its charge injection
    function automatic real injection(input real v);
        return inj_offset + inj_slope * v;
    endfunction

    // ------------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------------

    // The decoder reads pixel row0 while sel is high and resets a pixel only
    // while the other one is not selected. Each pixel integrates while the
    // other one is read.
    logic reset0;
    logic reset1;
    logic read0;
    logic read1;

    assign read0  = sel && !row0;
    assign read1  = sel && row0;
    assign reset0 = !pix_rst_n && !read1;
    assign reset1 = !pix_rst_n && !read0;

    string params_path;
    real   dt;
    real   target;

    initial begin
        if (!$value$plusargs("model_params=%s", params_path))
            $fatal(1, "column_model: no +model_params=FILE given");
        load(params_path);

        dt       = STEP_NS * 1.0e-9;
        pd0      = pd_reset_v;
        pd1      = pd_reset_v;
        column   = 0.0;
        buffer   = buf_offset;
        hold_sig = 0.0;
        hold_rst = 0.0;
        cds      = 0.0;

        forever begin
            #(STEP_NS);

            // photodiodes
            if (reset0)
                pd0 = pd_reset_v;
            else
                pd0 = pd0 - ((row0 ? light : 0.0) + dark(pd0)) * dt / pd_capacitance(pd0);
            if (reset1)
                pd1 = pd_reset_v;
            else
                pd1 = pd1 - ((row0 ? 0.0 : light) + dark(pd1)) * dt / pd_capacitance(pd1);

            // column line, pulled down by the column source when no pixel drives it
            if (read0)
                target = follower(pd0);
            else if (read1)
                target = follower(pd1);
            else
                target = 0.0;
            column = settle(column, target, col_tau, 1.0e30, col_slew, dt);

            // follower
            buffer = settle(buffer, buf_offset + buf_gain * column, buf_tau,
                            buf_slew_rise, buf_slew_fall, dt);

            // tracking samples
            if (shs)
                hold_sig = buffer;
            if (shr)
                hold_rst = buffer;
            cds = hold_rst - hold_sig;
        end
    end

    // ------------------------------------------------------------------------------
    // Sample switches opening
    // ------------------------------------------------------------------------------

    // Only a fall from 1 opens a switch. A control leaving x at reset does not.
    logic shs_last = 1'b0;
    logic shr_last = 1'b0;

    always @(shs) begin
        if (shs === 1'b0 && shs_last === 1'b1) begin
            hold_sig = hold_sig + injection(hold_sig);
            cds      = hold_rst - hold_sig;
        end
        shs_last = shs;
    end

    always @(shr) begin
        if (shr === 1'b0 && shr_last === 1'b1) begin
            hold_rst = hold_rst + injection(hold_rst);
            cds      = hold_rst - hold_sig;
        end
        shr_last = shr;
    end

endmodule
