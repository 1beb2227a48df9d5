`timescale 1ns / 1ps

// Reset test of kosa_cal, with COMP from the real-number model.

module kosa_cal_reset_tb;

    localparam real CLOCK_NS = 31250.0;
    localparam int  LEVELS = 6;
    localparam int  DONE_PERIOD = 84;
    localparam int  LATE_PERIODS = 40;
    localparam int  RESETS = 11;
    localparam int  FOLLOWED = 7;

    // trim, offset trim, CAL, CHOP, EQ, DONE, LIMIT
    localparam logic [14:0] RESET_VALUE = {5'd16, 5'd16, 5'b00000};

    // failure kinds
    localparam int UNKNOWN = 0, VALUE = 1, START = 2, FINISH = 3, REPEAT = 4;
    localparam int KINDS = 5;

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
    real        out;

    kosa_cal logic_under_test (
        .clk(clk), .rst_n(rst_n), .comp(comp), .trim(trim), .offset(offset), .cal(cal),
        .chop(chop), .equalise(equalise), .done(done), .limit(limit)
    );

    kosa_rms_model #(.LEVELS(LEVELS)) converter (
        .trim(trim), .offset(offset), .cal(cal), .chop(chop), .equalise(equalise),
        .iin(0.0), .comp(comp), .out(out)
    );

    always #(CLOCK_NS / 2.0) clk = !clk;

    string kind_name[KINDS];
    int    failures[KINDS];
    string first_case[KINDS];

    bit    watching;
    bit    held;
    string moment;
    int    samples;
    int    resets;
    real   cal_time;
    bit    first_done;
    logic [10:0] first_result;
    int    first_period;
    int    repeats;

    wire [14:0] outputs = {trim, offset, cal, chop, equalise, done, limit};

    task automatic fail(input int kind, input string text);
        if (failures[kind] == 0) first_case[kind] = $sformatf("%s at %.3f us", text, $realtime / 1000.0);
        failures[kind]++;
    endtask

    task automatic sample(input string when);
        samples++;
        if ($isunknown(outputs))
            fail(UNKNOWN, $sformatf("trim %b offset %b cal %b chop %b eq %b done %b limit %b %s, %s",
                                    trim, offset, cal, chop, equalise, done, limit, when, moment));
        else if (held && outputs !== RESET_VALUE)
            fail(VALUE, $sformatf("trim %0d offset %0d cal %b chop %b eq %b done %b limit %b %s, %s",
                                  trim, offset, cal, chop, equalise, done, limit, when, moment));
    endtask

    // every output just after each clock edge, from the first reset on
    always @(posedge clk) if (watching) #1.0 sample("after a rising edge");
    always @(negedge clk) if (watching) #1.0 sample("after a falling edge");

    always @(posedge cal) cal_time = $realtime;

    // Every calibration after a reset must load what the one from power-up loaded, at the same
    // period.
    task automatic check_repeat(input string name);
        int period;
        period = $rtoi(($realtime - cal_time) / CLOCK_NS);
        if (!first_done) begin
            first_done = 1'b1;
            first_result = {trim, offset, limit};
            first_period = period;
        end else begin
            repeats++;
            if ({trim, offset, limit} !== first_result || period != first_period)
                fail(REPEAT, $sformatf("trim %0d offset %0d limit %b at period %0d against %0d, %0d, %b at %0d, %s",
                                       trim, offset, limit, period, first_result[10:6], first_result[5:1],
                                       first_result[0], first_period, name));
        end
    endtask

    // reset, off the clock edges, then the calibration that follows it, to DONE when asked
    task automatic pulse(input string name, input real hold_ns, input bit follow);
        moment = name;
        rst_n = 1'b0;
        held = 1'b1;
        watching = 1'b1;
        #1.0 sample("just after reset");
        #(hold_ns - 2.0) sample("just before release");
        held = 1'b0;
        #1.0 rst_n = 1'b1;
        resets++;

        @(posedge clk);
        #1.0;
        if (cal !== 1'b1) fail(START, $sformatf("CAL %b at the first edge after release, %s", cal, name));
        if (follow) begin
            for (int period = 0; period < DONE_PERIOD + LATE_PERIODS && done !== 1'b1; period++) begin
                @(posedge clk);
                #1.0;
            end
            if (done !== 1'b1) fail(FINISH, $sformatf("no DONE by period %0d, %s", DONE_PERIOD + LATE_PERIODS, name));
            else begin
                sample("at DONE");
                check_repeat(name);
            end
        end
    endtask

    // wait until this many periods after the rise of CAL
    task automatic at_period(input real period);
        if (cal_time + period * CLOCK_NS < $realtime)
            $fatal(1, "kosa_cal_reset_tb: period %.2f of this calibration has passed", period);
        #(cal_time + period * CLOCK_NS - $realtime);
    endtask

    // a reset at this period of a calibration started by its own reset
    task automatic during(input string name, input real period, input real hold_ns);
        #(0.29 * CLOCK_NS);
        pulse({"restart before ", name}, 0.77 * CLOCK_NS, 1'b0);
        at_period(period);
        pulse(name, hold_ns, 1'b1);
    endtask

    initial begin
        int failed;

        kind_name[UNKNOWN] = "unknown output";
        kind_name[VALUE] = "output off its reset value while reset is held";
        kind_name[START] = "CAL late after reset";
        kind_name[FINISH] = "calibration after reset";
        kind_name[REPEAT] = "codes or DONE period unlike the power-up calibration's";

        // model at one gain with an input offset and unequal halves
        for (int k = 0; k < LEVELS; k++) begin
            converter.level[k] = k == 0 ? 10e-9 : k == 1 ? 20e-9 : k == 2 ? 50e-9 : 100e-9 * (k - 2);
            converter.gain_pos[k] = 1.035;
            converter.gain_neg[k] = 1.025;
            converter.iout_level[k] = converter.level[k];
            converter.k_square[k] = 1.0;
            converter.copy_ratio[k] = 1.0;
        end
        for (int code = 0; code < 32; code++) converter.trim_gain[code] = (84.0 + code) / 100.0;
        converter.r_floor = 2e-9;
        converter.input_pole_hz = 0.0;
        converter.input_offset = 2e-9;
        converter.offset_step = 1e-9;
        converter.cal_pos = 100e-9;
        converter.cal_neg = 100e-9;
        converter.exponent = 2.0;
        converter.xi_ut = 1.3 * 0.02585;
        converter.capacitance = 104e-12;
        converter.reference = 100.5e-9;
        converter.comp_offset = 0.0;
        converter.start_threshold = 5e-9;
        converter.start_current = 200e-9;
        converter.isq_limit = 3e-6;
        converter.step_ns = 500.0;
        converter.iout = 105e-9;

        // power-up, with every flop unknown until reset
        #7300.0 pulse("power-up", 2.37 * CLOCK_NS, 1'b1);

        during("settling wait", 2.37, 0.43 * CLOCK_NS);
        during("coarse trial", 9.61, 1.70 * CLOCK_NS);
        during("middle of fine bit 2", 53.43, 0.21 * CLOCK_NS);
        during("just before DONE", 83.9, 3.10 * CLOCK_NS);
        at_period(84.02);
        pulse("just after DONE", 0.05 * CLOCK_NS, 1'b1);
        at_period(96.3);
        pulse("after DONE", 1.13 * CLOCK_NS, 1'b1);
        repeat (10) @(posedge clk);
        #1.0;

        if (resets != RESETS || samples < FOLLOWED * 2 * DONE_PERIOD || repeats != FOLLOWED - 1)
            fail(FINISH, $sformatf("%0d resets of %0d, %0d samples and %0d repeated calibrations", resets, RESETS,
                                   samples, repeats));

        $display("# %0d resets, %0d output samples", resets, samples);
        $display("# %0d calibrations after a reset against the power-up one: trim %0d, offset %0d, limit %b, DONE at period %0d",
                 repeats, first_result[10:6], first_result[5:1], first_result[0], first_period);
        failed = 0;
        for (int kind = 0; kind < KINDS; kind++)
            if (failures[kind] > 0) begin
                $display("# %s: %0d, first %s", kind_name[kind], failures[kind], first_case[kind]);
                failed += failures[kind];
            end
        $display("reset_unknowns = %0d", failed);
        $finish;
    end

endmodule
