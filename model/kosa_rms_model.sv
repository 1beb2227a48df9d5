`timescale 1ns / 1ps

// Real-number model of kosa_core, driven by kosa_cal's outputs. The rectifier gives
// r = sqrt((g x)^2 + r0^2) with its own gain g for each sign of the input x, after a
// first-order loss at the input node. The squarer's input node follows r with the charge
// C n UT of GN, the squarer gives Isq = K r^a / Iout^(a-1), and the log-domain filter
// integrates C xi UT d(ln Iout)/dt = Isq - Iout, with the start-up injector below its
// threshold. The output mirror scales Iout by the copy ratio and the trim table. The
// comparator integrates the delivered output less the reference and its offset while EQ is
// low, as CN does, and reads high when that charge is positive. The charge stops at CN's
// rails where a testbench sets them. Parameters come from the block runs of this corner.

module kosa_rms_model #(
    parameter int LEVELS = 10
) (
    input  logic [4:0] trim,
    input  logic [4:0] offset,
    input  logic       cal,
    input  logic       chop,
    input  logic       equalise,
    input  real        iin,
    output logic       comp,
    output real        out
);

    // rectifier, tables against |x|
    real level[LEVELS];
    real gain_pos[LEVELS];
    real gain_neg[LEVELS];
    real r_floor;
    real input_pole_hz = 0.0;
    real input_offset = 0.0;
    real offset_step;
    real cal_pos;
    real cal_neg;

    // squarer and filter, K and the copy ratio against Iout
    real iout_level[LEVELS];
    real k_square[LEVELS];
    real copy_ratio[LEVELS];
    real exponent;
    real squarer_charge = 0.0;
    real xi_ut;
    real capacitance;

    // output trim and comparator
    real trim_gain[32];
    real reference;
    real comp_offset;

    // CN's linear range as charge from the trip point, none while both are zero
    real comparator_low = 0.0;
    real comparator_high = 0.0;

    // start-up injector, and the squarer's largest branch current, which only bounds
    // the first steps out of Iout = 0
    real start_threshold = 5e-9;
    real start_current = 200e-9;
    real isq_limit = 3e-6;

    real step_ns = 50.0;
    longint steps = 0;

    real x_electrode = 0.0;
    real x;
    real r;
    real r_node = 1e-9;
    real isq;
    real iout = 1e-12;
    real delivered;
    real comparator_charge = 0.0;

    // the tables, by column: gains against |x|, then K and the copy ratio against Iout
    localparam int GAIN_POS = 0, GAIN_NEG = 1, K_SQUARE = 2, COPY_RATIO = 3;

    function automatic real abscissa(input int column, input int k);
        return column < K_SQUARE ? level[k] : iout_level[k];
    endfunction

    function automatic real ordinate(input int column, input int k);
        case (column)
            GAIN_POS: return gain_pos[k];
            GAIN_NEG: return gain_neg[k];
            K_SQUARE: return k_square[k];
            default:  return copy_ratio[k];
        endcase
    endfunction

    // linear interpolation, held at the ends
    function automatic real lookup(input int column, input real at);
        int k;
        if (at <= abscissa(column, 0)) return ordinate(column, 0);
        for (k = 1; k < LEVELS; k++)
            if (at <= abscissa(column, k))
                return ordinate(column, k-1) + (ordinate(column, k) - ordinate(column, k-1))
                     * (at - abscissa(column, k-1)) / (abscissa(column, k) - abscissa(column, k-1));
        return ordinate(column, LEVELS-1);
    endfunction

    function automatic real rectify(input real current);
        real gain;
        gain = current >= 0.0 ? lookup(GAIN_POS, current) : lookup(GAIN_NEG, -current);
        return $sqrt((gain * current) ** 2 + r_floor ** 2);
    endfunction


    // parameter file
    localparam int PARAMETERS = 21;

    task automatic describe(input int id, output string name, output int count, output real low,
                            output real high);
        count = 1;
        case (id)
            0:  begin name = "level";           count = LEVELS; low = 1e-9;   high = 400e-9; end
            1:  begin name = "gain_pos";        count = LEVELS; low = 0.8;    high = 1.25;   end
            2:  begin name = "gain_neg";        count = LEVELS; low = 0.8;    high = 1.25;   end
            3:  begin name = "iout_level";      count = LEVELS; low = 1e-9;   high = 400e-9; end
            4:  begin name = "k_square";        count = LEVELS; low = 0.5;    high = 2.0;    end
            5:  begin name = "copy_ratio";      count = LEVELS; low = 0.8;    high = 1.25;   end
            6:  begin name = "trim_gain";       count = 32;     low = 0.7;    high = 1.3;    end
            7:  begin name = "r_floor";         low = 0.1e-9;   high = 10e-9;  end
            8:  begin name = "input_pole_hz";   low = 0.0;      high = 1e11;   end
            9:  begin name = "input_offset";    low = -20e-9;   high = 20e-9;  end
            10: begin name = "offset_step";     low = 0.5e-9;   high = 2e-9;   end
            11: begin name = "cal_pos";         low = 80e-9;    high = 120e-9; end
            12: begin name = "cal_neg";         low = 80e-9;    high = 120e-9; end
            13: begin name = "exponent";        low = 1.5;      high = 2.5;    end
            14: begin name = "squarer_charge";  low = 1e-16;    high = 1e-13;  end
            15: begin name = "xi_ut";           low = 0.02;     high = 0.06;   end
            16: begin name = "capacitance";     low = 50e-12;   high = 200e-12; end
            17: begin name = "reference";       low = 50e-9;    high = 200e-9; end
            18: begin name = "comp_offset";     low = -0.05;    high = 0.05;   end
            19: begin name = "start_threshold"; low = 0.5e-9;   high = 20e-9;  end
            20: begin name = "start_current";   low = 50e-9;    high = 2e-6;   end
            default: begin name = "";           count = 0;      low = 0.0;    high = 0.0;    end
        endcase
    endtask

    task automatic store(input int id, input int index, input real value);
        case (id)
            0:  level[index] = value;
            1:  gain_pos[index] = value;
            2:  gain_neg[index] = value;
            3:  iout_level[index] = value;
            4:  k_square[index] = value;
            5:  copy_ratio[index] = value;
            6:  trim_gain[index] = value;
            7:  r_floor = value;
            8:  input_pole_hz = value;
            9:  input_offset = value;
            10: offset_step = value;
            11: cal_pos = value;
            12: cal_neg = value;
            13: exponent = value;
            14: squarer_charge = value;
            15: xi_ut = value;
            16: capacitance = value;
            17: reference = value;
            18: comp_offset = value;
            19: start_threshold = value;
            default: start_current = value;
        endcase
    endtask

    // One "name index value" a line. Every entry must come exactly once and inside its
    // bounds; a NaN fails the bound test too.
    task automatic load(input string path);
        int fd;
        int index;
        int id;
        int count;
        int k;
        real value;
        real low;
        real high;
        string name;
        string known;
        bit seen[PARAMETERS][32];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "kosa_rms_model: can't open %s", path);
        while ($fscanf(fd, "%s %d %f", name, index, value) == 3) begin
            id = -1;
            for (k = 0; k < PARAMETERS; k++) begin
                describe(k, known, count, low, high);
                if (known == name) id = k;
            end
            if (id < 0) $fatal(1, "kosa_rms_model: unknown parameter %s in %s", name, path);
            describe(id, known, count, low, high);
            if (index < 0 || index >= count)
                $fatal(1, "kosa_rms_model: %s %0d is past the %0d entries of %s", name, index, count, path);
            if (seen[id][index]) $fatal(1, "kosa_rms_model: %s %0d comes twice in %s", name, index, path);
            if (!(value >= low && value <= high))
                $fatal(1, "kosa_rms_model: %s %0d = %g is outside %g to %g", name, index, value, low, high);
            seen[id][index] = 1'b1;
            store(id, index, value);
        end
        if (!$feof(fd)) $fatal(1, "kosa_rms_model: unreadable line in %s", path);
        $fclose(fd);

        for (id = 0; id < PARAMETERS; id++) begin
            describe(id, known, count, low, high);
            for (k = 0; k < count; k++)
                if (!seen[id][k]) $fatal(1, "kosa_rms_model: %s %0d is missing from %s", known, k, path);
        end
        // no input pole is written as 0
        if (input_pole_hz > 0.0 && input_pole_hz < 1e6)
            $fatal(1, "kosa_rms_model: input_pole_hz = %g in %s is under 1 MHz", input_pole_hz, path);
        for (k = 1; k < LEVELS; k++)
            if (level[k] <= level[k-1] || iout_level[k] <= iout_level[k-1])
                $fatal(1, "kosa_rms_model: the levels in %s do not rise at entry %0d", path, k);
    endtask

    // one step of the input node, rectifier, squarer and filter
    always #(step_ns) begin
        if (input_pole_hz > 0.0)
            x_electrode = x_electrode + (iin - x_electrode) * (1.0 - $exp(-2.0 * 3.14159265358979 * input_pole_hz * step_ns * 1e-9));
        else
            x_electrode = iin;

        if (cal) x = chop ? -cal_neg : cal_pos;
        else     x = x_electrode;
        x = x + input_offset + offset_step * ($itor(offset) - 16.0);

        // The squarer's input node charges as C n UT d(ln r_node)/dt = r - r_node, solved
        // exactly for r held over the step.
        r = rectify(x);
        if (squarer_charge > 0.0)
            r_node = r / (1.0 + (r / r_node - 1.0) * $exp(-r * step_ns * 1e-9 / squarer_charge));
        else
            r_node = r;
        isq = lookup(K_SQUARE, iout) * r_node ** exponent / iout ** (exponent - 1.0);
        if (isq > isq_limit) isq = isq_limit;
        if (iout < start_threshold) isq = isq + start_current;
        iout = iout * $exp((isq - iout) * step_ns * 1e-9 / (capacitance * xi_ut));

        delivered = iout * lookup(COPY_RATIO, iout) * trim_gain[trim];
        if (equalise) comparator_charge = 0.0;
        else          comparator_charge = comparator_charge + (delivered - reference * (1.0 + comp_offset)) * step_ns * 1e-9;
        if (comparator_low < 0.0 && comparator_charge < comparator_low) comparator_charge = comparator_low;
        if (comparator_high > 0.0 && comparator_charge > comparator_high) comparator_charge = comparator_high;
        steps++;
    end

    assign out  = delivered;
    assign comp = !equalise && comparator_charge > 0.0;

endmodule
