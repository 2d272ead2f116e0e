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
    input  logic       hold,
    input  logic       stby,
    input  real        light0,
    input  real        light1,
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

    localparam int COUNT = 35;

    // design values of each sample's hold capacitor and of the buffer's
    // compensation capacitor, in F
    localparam real HOLD_CAPACITANCE   = 2.0e-12;
    localparam real MILLER_CAPACITANCE = 1.45e-12;

    // the sequencer's row, 70 ticks of its 10 MHz clock, in s
    localparam real ROW_TIME = 7.0e-6;

    // pixels of this model column, held in reset in standby
    localparam int PIXELS = 2;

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
            8:  return "col_tau";
            9:  return "col_slew";
            10: return "buf_offset";
            11: return "buf_gain";
            12: return "buf_tau";
            13: return "buf_slew_rise";
            14: return "buf_slew_fall";
            15: return "inj_offset";
            16: return "inj_slope";
            17: return "buf_zero";
            18: return "out_sink";
            19: return "out_slope";
            20: return "sw_log0";
            21: return "sw_log1";
            22: return "sw_log2";
            23: return "sw_log3";
            24: return "active_current";
            25: return "pixel_current";
            26: return "standby_current";
            27: return "pixel_standby";
            28: return "wake_start";
            29: return "wake_time";
            30: return "col_slew_level";
            31: return "col_slew_slope";
            32: return "buf_slew_slope";
            33: return "buf_lag";
            34: return "out_conductance";
            default: return "";
        endcase
    endfunction

    real pd_reset_v;      // V, photodiode once its reset switch has opened
    real c_pd;            // F, photodiode capacitance at pd_reset_v
    real c_pd_slope;      // F/V, growth of that capacitance below pd_reset_v
    real i_dark;          // A, discharge of a dark photodiode at pd_reset_v
    real i_dark_slope;    // A/V, growth of that discharge below pd_reset_v
    real col_line_v;      // V, column with the photodiode at pd_reset_v
    real sf_gain;         // column over photodiode, at pd_reset_v
    real sf_curve;        // 1/V, change of that gain below pd_reset_v
    real col_tau;         // s, column line small-signal settling, read photodiode floating
    real col_slew;        // V/s, column fall on the column source's current, at col_slew_level
    real col_slew_level;  // V
    real col_slew_slope;  // 1/V, growth of that slew with the column's level
    real buf_offset;      // V, follower output at zero input, from its fit
    real buf_gain;        // follower output over input
    real buf_tau;         // s, Miller node's integration of a small error
    real buf_slew_rise;   // V/s, Miller node's slew at col_line_v
    real buf_slew_fall;   // V/s
    real buf_slew_slope;  // 1/V, growth of both slews with the input pair's common mode
    real buf_zero;        // s, compensation zero
    real buf_lag;         // s, first stage's lag
    real out_sink;        // A, class-A output stage's sink current at col_line_v
    real out_slope;       // V, output stage's current e-fold in gate drive
    real out_conductance; // 1/V, growth of the sink current with the output, over out_sink
    real sw_log0;         // ln S, sample switch conductance against hold level
    real sw_log1;         // 1/V
    real sw_log2;         // 1/V^2
    real sw_log3;         // 1/V^3
    real inj_offset;      // V, held step at zero input when a switch opens
    real inj_slope;       // held step over input
    real active_current;  // A, column supply while rows are read, pixel aside
    real pixel_current;   // A, read pixel's own supply
    real standby_current; // A, column supply at the end of standby
    real pixel_standby;   // A, supply of one pixel held in reset in standby
    real wake_start;      // s, from stby falling to the start of the output's rise
    real wake_time;       // s, from stby falling to the output within 1 mV of final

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
        col_tau       = values[8];
        col_slew      = values[9];
        buf_offset    = values[10];
        buf_gain      = values[11];
        buf_tau       = values[12];
        buf_slew_rise = values[13];
        buf_slew_fall = values[14];
        inj_offset    = values[15];
        inj_slope     = values[16];
        buf_zero      = values[17];
        out_sink      = values[18];
        out_slope     = values[19];
        sw_log0       = values[20];
        sw_log1       = values[21];
        sw_log2       = values[22];
        sw_log3       = values[23];

        active_current  = values[24];
        pixel_current   = values[25];
        standby_current = values[26];
        pixel_standby   = values[27];
        wake_start      = values[28];
        wake_time       = values[29];

        col_slew_level  = values[30];
        col_slew_slope  = values[31];
        buf_slew_slope  = values[32];
        buf_lag         = values[33];
        out_conductance = values[34];

        if (c_pd <= 0 || sf_gain <= 0 || buf_gain <= 0 || col_tau <= 0 || col_slew <= 0
            || buf_tau <= 0 || buf_slew_rise <= 0 || buf_slew_fall <= 0 || buf_zero <= 0
            || out_sink <= 0 || out_slope <= 0)
            $fatal(1, "column_model: a capacitance, gain, time constant, slew or current in %s is not positive", path);
        if (active_current <= 0 || pixel_current <= 0 || standby_current <= 0 || pixel_standby <= 0)
            $fatal(1, "column_model: a supply current in %s is not positive", path);
        if (wake_start < 0 || wake_time <= wake_start)
            $fatal(1, "column_model: the wake in %s does not start at or after stby falls and before it ends", path);
        if (buf_lag <= 0 || out_conductance < 0)
            $fatal(1, "column_model: the first stage's lag or the output conductance in %s is out of range", path);
        if (!(col_slew_slope * col_slew_level < 1.0 && col_slew_slope * (col_slew_level - col_line_v) < 1.0
              && buf_slew_slope * col_line_v < 1.0 && out_conductance * col_line_v < 1.0))
            $fatal(1, "column_model: a slew or the sink current in %s is not positive from ground to col_line_v", path);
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

    // source follower onto the column, over the whole swing
    function automatic real follower(input real v);
        real drop;
        drop = pd_reset_v - v;
        return col_line_v - sf_gain * drop - 0.5 * sf_curve * drop * drop;
    endfunction

    // Column one step toward target. The source sinks the current of its
    // slew, which grows with the column's level, and the follower sources it
    // times exp((target - v) / a) with a = slew col_tau. That law is solved
    // exactly over the step at the present slew.
    function automatic real column_step(input real now, input real target, input real dt);
        real slew;
        real scale;
        real late;
        real floor;
        slew = col_slew * (1.0 + col_slew_slope * (now - col_slew_level));
        if (!(slew > 0))
            $fatal(1, "column_model: the column's slew is not positive at %.4g V", now);
        scale = slew * col_tau;
        late  = (now - target) / scale - dt / col_tau;
        floor = $ln(1.0 - $exp(-dt / col_tau));
        if (late > floor)
            return target + scale * (late + $ln(1.0 + $exp(floor - late)));
        return target + scale * (floor + $ln(1.0 + $exp(late - floor)));
    endfunction

    // Miller node's rate for an input error: the input pair's tanh. Its slew
    // scales with the tail current, which grows with the pair's common mode
    // at level, while the constant-gm stage holds its small-signal gain, so
    // a small error is integrated over buf_tau at every level.
    function automatic real first_stage(input real error, input real level);
        real limit;
        real tail;
        limit = (error > 0) ? buf_slew_rise : buf_slew_fall;
        tail  = 1.0 + buf_slew_slope * (level - col_line_v);
        if (!(tail > 0))
            $fatal(1, "column_model: the buffer's slew is not positive at %.4g V", level);
        return limit * tail * $tanh(error / (limit * tail * buf_tau));
    endfunction

    // sample switch conductance at the hold's level
    function automatic real switch_conductance(input real v);
        return $exp(sw_log0 + v * (sw_log1 + v * (sw_log2 + v * sw_log3)));
    endfunction

    // Current that the output stage gives the sample branches: the PMOS,
    // exponential in its gate drive, less the sink, which grows with the
    // output, and less the compensation capacitor's current into the output.
    function automatic real stage_current(input real out, input real drive, input real rate);
        real grow;
        grow = $exp(((drive - out) / out_slope < 60.0) ? (drive - out) / out_slope : 60.0);
        return out_sink * (grow - 1.0 - out_conductance * (out - col_line_v)) - MILLER_CAPACITANCE * rate;
    endfunction

    // Output node where the stage's current equals the closed branches',
    // g (out - hold) to their mean hold level. The current falls as the
    // output rises, so the root is bracketed first, and Newton steps leaving
    // the bracket bisect.
    function automatic real output_node(input real drive, input real rate, input real g, input real hold);
        real low;
        real high;
        real out;
        real error;
        real falling;
        real next;
        low  = ((hold < drive) ? hold : drive) - 0.1;
        high = ((hold < drive) ? drive : hold) + 0.1;
        for (int i = 0; i < 60 && stage_current(low, drive, rate) - g * (low - hold) <= 0; i++)
            low = low - 0.1;
        for (int i = 0; i < 60 && stage_current(high, drive, rate) - g * (high - hold) >= 0; i++)
            high = high + 0.1;
        out = drive;
        for (int i = 0; i < 60; i++) begin
            error = stage_current(out, drive, rate) - g * (out - hold);
            if (error > 0)
                low = out;
            else
                high = out;
            falling = out_sink * $exp(((drive - out) / out_slope < 60.0) ? (drive - out) / out_slope : 60.0)
                      / out_slope + out_sink * out_conductance + g;
            next = out + error / falling;
            if (!(next > low && next < high))
                next = 0.5 * (low + high);
            if (next - out < 1.0e-12 && out - next < 1.0e-12)
                return next;
            out = next;
        end
        return out;
    endfunction

    // drive that holds the output at level with no branch closed
    function automatic real rest_drive(input real level);
        return level + out_slope * $ln(1.0 + out_conductance * (level - col_line_v));
    endfunction

    // held step when a switch opens, from its charge injection
    function automatic real injection(input real v);
        return inj_offset + inj_slope * v;
    endfunction

    // Average supply power of one column in W over whole frames of rows rows
    // at frame_rate. Each frame takes the lead-in row and its rows at the
    // active current, and the column stands by for the rest of the frame with
    // every pixel held in reset. The other rows' pixels are left out while a
    // frame is read, because their followers see a column well above ground.
    function automatic real average_power(input int rows, input real frame_rate, input real supply_v);
        real period;
        real awake;
        if (rows < 1 || !(frame_rate > 0) || !(supply_v > 0))
            $fatal(1, "column_model: average power needs rows, a frame rate and a supply above zero");
        period = 1.0 / frame_rate;
        awake  = (rows + 1) * ROW_TIME;
        if (awake > period)
            $fatal(1, "column_model: %0d rows and the lead-in take %.4g s, more than the frame period %.4g s",
                   rows, awake, period);
        return supply_v * ((active_current + pixel_current) * awake
                           + (standby_current + rows * pixel_standby) * (period - awake)) / period;
    endfunction

    // ------------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------------

    // The decoder addresses pixel row0 while sel is high, which drives that
    // pixel's sel_n line low. The addressed pixel is reset while pix_rst_n is
    // low and the other one while hold is high, and both while sel is low.
    // Each pixel integrates its own photocurrent.
    logic reset0;
    logic reset1;
    logic read0;
    logic read1;

    assign read0  = sel && !row0;
    assign read1  = sel && row0;
    assign reset0 = !sel || (read0 ? !pix_rst_n : hold);
    assign reset1 = !sel || (read1 ? !pix_rst_n : hold);

    string params_path;
    real   dt;
    real   target;
    real   input_level;
    real   rate;
    real   miller;
    real   drive;
    real   follow;
    real   g_sig;
    real   g_rst;
    real   awake;
    real   level;

    // supply of this column and its two pixels, in A
    real   supply_current;

    initial begin
        if (!$value$plusargs("model_params=%s", params_path))
            $fatal(1, "column_model: no +model_params=FILE given");
        load(params_path);

        dt       = STEP_NS * 1.0e-9;
        pd0      = pd_reset_v;
        pd1      = pd_reset_v;
        follow   = 1.0 - $exp(-dt / buf_lag);
        column   = 0.0;
        buffer   = buf_offset;
        miller   = rest_drive(buf_offset);
        rate     = 0.0;
        hold_sig = 0.0;
        hold_rst = 0.0;
        cds      = 0.0;
        awake    = wake_time;

        forever begin
            #(STEP_NS);

            // photodiodes
            if (reset0)
                pd0 = pd_reset_v;
            else
                pd0 = pd0 - (light0 + dark(pd0)) * dt / pd_capacitance(pd0);
            if (reset1)
                pd1 = pd_reset_v;
            else
                pd1 = pd1 - (light1 + dark(pd1)) * dt / pd_capacitance(pd1);

            // column line, pulled down by the column source when no pixel drives it
            if (stby === 1'b1)
                target = 0.0;
            else if (read0)
                target = follower(pd0);
            else if (read1)
                target = follower(pd1);
            else
                target = 0.0;
            column = column_step(column, target, dt);

            // Miller node, integrating the first stage's current, which lags
            // its input by buf_lag. The compensation zero puts the drive
            // buf_zero times the rate ahead of the node.
            input_level = buf_offset + buf_gain * column;
            rate   = rate + (first_stage(input_level - buffer, (input_level > buffer) ? input_level : buffer)
                             - rate) * follow;
            miller = miller + rate * dt;
            drive  = miller + buf_zero * rate;

            // Output node and tracking samples. Each closed branch takes its
            // switch in series with the step's own charging of the hold, so
            // the update stays stable and charge-true at any step.
            g_sig = (shs === 1'b1) ? 1.0 / (1.0 / switch_conductance(hold_sig) + dt / HOLD_CAPACITANCE) : 0.0;
            g_rst = (shr === 1'b1) ? 1.0 / (1.0 / switch_conductance(hold_rst) + dt / HOLD_CAPACITANCE) : 0.0;

            // In standby the buffer is off with its output pulled to ground.
            // After stby falls the output stays at ground while the biases
            // charge, until wake_start, then ramps straight to the level it
            // would follow and reaches it at wake_time. Only then do the
            // Miller node and the output stage take over, from rest at that
            // level. The ramp stands in for the block run's slew and tail.
            if (stby === 1'b1) begin
                rate   = 0.0;
                miller = 0.0;
                buffer = 0.0;
                awake  = 0.0;
            end else if (awake < wake_time) begin
                awake  = awake + dt;
                level  = buf_offset + buf_gain * column;
                if (awake <= wake_start)
                    buffer = 0.0;
                else if (awake < wake_time)
                    buffer = level * (awake - wake_start) / (wake_time - wake_start);
                else
                    buffer = level;
                rate   = 0.0;
                miller = rest_drive(buffer);
            end else if (g_sig + g_rst > 0)
                buffer = output_node(drive, rate, g_sig + g_rst,
                                     (g_sig * hold_sig + g_rst * hold_rst) / (g_sig + g_rst));
            else
                buffer = output_node(drive, rate, 0.0, drive);
            hold_sig = hold_sig + (buffer - hold_sig) * g_sig * dt / HOLD_CAPACITANCE;
            hold_rst = hold_rst + (buffer - hold_rst) * g_rst * dt / HOLD_CAPACITANCE;
            cds = hold_rst - hold_sig;

            if (stby === 1'b1)
                supply_current = standby_current + PIXELS * pixel_standby;
            else
                supply_current = active_current + pixel_current;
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
