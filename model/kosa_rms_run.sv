`timescale 1ns / 1ps

// Calibration of the model by kosa_cal on the 32 kHz clock, then sines at the code it found.
// Each case starts from the sine's RMS operating point, settles, and prints the mean output
// over consecutive windows of whole periods, with the true RMS of the last one.

module kosa_rms_run;

    localparam real CLOCK_NS = 31250.0;
    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp;
    logic [4:0] trim;
    logic [4:0] offset;
    logic       cal;
    logic       chop;
    logic       equalise;
    logic       done;
    logic       limit;
    real        iin = 0.0;
    real        out;

    string      params;
    string      cases;
    string      results;
    int         case_file;
    int         result_file;
    real        amplitude;
    real        frequency;
    real        step_ns;
    real        settle_ns;
    real        window_ns;
    int         windows;
    real        start_ns;
    real        sum_out;
    real        sum_square;
    int         count;

    kosa_cal logic_under_test (
        .clk(clk), .rst_n(rst_n), .comp(comp), .trim(trim), .offset(offset), .cal(cal),
        .chop(chop), .equalise(equalise), .done(done), .limit(limit)
    );

    kosa_rms_model converter (
        .trim(trim), .offset(offset), .cal(cal), .chop(chop), .equalise(equalise),
        .iin(iin), .comp(comp), .out(out)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=");
        if (!$value$plusargs("cases=%s", cases)) $fatal(1, "no +cases=");
        if (!$value$plusargs("results=%s", results)) $fatal(1, "no +results=");
        converter.load(params);

        // calibration, from reset, which Icarus only sees as an edge after time zero
        #1000.0 rst_n = 1'b0;
        #4000.0 rst_n = 1'b1;
        wait (done);
        #(2.0 * CLOCK_NS);
        $display("code = %0d", trim);
        $display("offset = %0d", $signed({1'b0, offset}) - 16);
        $display("limit = %0d", limit);

        // sines, one case a line: amplitude, frequency, step, settling time, window, number of windows
        case_file = $fopen(cases, "r");
        if (case_file == 0) $fatal(1, "can't open %s", cases);
        result_file = $fopen(results, "w");
        while ($fscanf(case_file, "%f %f %f %f %f %d", amplitude, frequency, step_ns, settle_ns, window_ns,
                       windows) == 6) begin
            converter.step_ns = step_ns;
            converter.x_electrode = amplitude / $sqrt(2.0);
            converter.r_node = amplitude / $sqrt(2.0);
            converter.iout = amplitude / $sqrt(2.0);
            start_ns = $realtime;
            $fwrite(result_file, "%g %g %g", amplitude, frequency, step_ns);
            repeat ($rtoi(settle_ns / step_ns + 0.5)) begin
                #(step_ns);
                iin = amplitude * $sin(2.0 * PI * frequency * ($realtime - start_ns) * 1e-9);
            end
            repeat (windows) begin
                sum_out = 0.0;
                sum_square = 0.0;
                count = 0;
                repeat ($rtoi(window_ns / step_ns + 0.5)) begin
                    #(step_ns);
                    iin = amplitude * $sin(2.0 * PI * frequency * ($realtime - start_ns) * 1e-9);
                    sum_out = sum_out + out;
                    sum_square = sum_square + iin * iin;
                    count++;
                end
                // a NaN fails this test too
                if (!(sum_out / count > 0.0 && sum_out / count < 1e-3))
                    $fatal(1, "mean output %g at %g A, %g Hz", sum_out / count, amplitude, frequency);
                $fwrite(result_file, " %.9e", sum_out / count);
            end
            $fwrite(result_file, " %.9e\n", $sqrt(sum_square / count));
            iin = 0.0;
        end
        if (!$feof(case_file)) $fatal(1, "unreadable case in %s", cases);
        $fclose(case_file);
        $fclose(result_file);
        $display("simulated_us = %.3f", $realtime / 1000.0);
        $display("steps = %0d", converter.steps);
        $finish;
    end

endmodule
