`timescale 1ns / 1ps

// Real-number model of kosa_core, driven by kosa_cal's outputs. The rectifier gives
// r = sqrt((g x)^2 + r0^2) with its own gain g for each sign of the input x, after a
// first-order loss at the input node. The squarer gives Isq = K r^a / Iout^(a-1), and the
// log-domain filter integrates C xi UT d(ln Iout)/dt = Isq - Iout. The output mirror
// scales Iout by the copy ratio and the trim table, and the comparator trips at the
// reference plus its offset. Parameters come from the block runs of this corner.

module kosa_rms_model #(
    parameter int LEVELS = 6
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

    // start-up injector, and the squarer's largest branch current, which only bounds
    // the first steps out of Iout = 0
    real start_threshold = 5e-9;
    real start_current = 200e-9;
    real isq_limit = 3e-6;

    real step_ns = 50.0;

    real x_electrode = 0.0;
    real x;
    real r;
    real r_node = 1e-9;
    real isq;
    real iout = 1e-12;
    real delivered;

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


    // parameter file, one "name index value" a line
    task automatic load(input string path);
        int fd;
        int index;
        real value;
        string name;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "kosa_rms_model: can't open %s", path);
        while ($fscanf(fd, "%s %d %f", name, index, value) == 3) begin
            if (name == "level") level[index] = value;
            else if (name == "gain_pos") gain_pos[index] = value;
            else if (name == "gain_neg") gain_neg[index] = value;
            else if (name == "iout_level") iout_level[index] = value;
            else if (name == "k_square") k_square[index] = value;
            else if (name == "copy_ratio") copy_ratio[index] = value;
            else if (name == "trim_gain") trim_gain[index] = value;
            else if (name == "r_floor") r_floor = value;
            else if (name == "input_pole_hz") input_pole_hz = value;
            else if (name == "input_offset") input_offset = value;
            else if (name == "offset_step") offset_step = value;
            else if (name == "cal_pos") cal_pos = value;
            else if (name == "cal_neg") cal_neg = value;
            else if (name == "exponent") exponent = value;
            else if (name == "squarer_charge") squarer_charge = value;
            else if (name == "xi_ut") xi_ut = value;
            else if (name == "capacitance") capacitance = value;
            else if (name == "reference") reference = value;
            else if (name == "comp_offset") comp_offset = value;
            else if (name == "start_threshold") start_threshold = value;
            else if (name == "start_current") start_current = value;
            else if (name == "step_ns") step_ns = value;
            else $fatal(1, "kosa_rms_model: unknown parameter %s in %s", name, path);
        end
        if (!$feof(fd)) $fatal(1, "kosa_rms_model: unreadable line in %s", path);
        $fclose(fd);
    endtask

    // one explicit step of the input node, rectifier, squarer and filter
    always #(step_ns) begin
        if (input_pole_hz > 0.0)
            x_electrode = x_electrode + (iin - x_electrode) * (1.0 - $exp(-2.0 * 3.14159265358979 * input_pole_hz * step_ns * 1e-9));
        else
            x_electrode = iin;

        if (cal) x = chop ? -cal_neg : cal_pos;
        else     x = x_electrode;
        x = x + input_offset + offset_step * ($itor(offset) - 16.0);

        // the squarer's input node follows r with the weak-inversion time constant C n UT / r
        r = rectify(x);
        if (squarer_charge > 0.0)
            r_node = r_node + (r - r_node) * (1.0 - $exp(-step_ns * 1e-9 * r_node / squarer_charge));
        else
            r_node = r;
        isq = lookup(K_SQUARE, iout) * r_node ** exponent / iout ** (exponent - 1.0);
        if (isq > isq_limit) isq = isq_limit;
        if (iout * lookup(COPY_RATIO, iout) < start_threshold) isq = isq + start_current;
        iout = iout * $exp((isq - iout) * step_ns * 1e-9 / (capacitance * xi_ut));

        delivered = iout * lookup(COPY_RATIO, iout) * trim_gain[trim];
    end

    assign out  = delivered;
    assign comp = !equalise && delivered > reference * (1.0 + comp_offset);

endmodule
