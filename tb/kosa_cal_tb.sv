`timescale 1ns / 1ps

// Self-checking bench of kosa_cal calibrating the real-number model over the untrimmed gain.

module kosa_cal_tb #(
    // The filter's time constant at 100 nA is about 17 us and every decision comes a period or
    // more after a change, so a 500 ns step gives the same decisions as 50 ns at a tenth of the
    // run time. The settled output does not depend on the step.
    parameter real CAL_STEP_NS = 500.0
);

    localparam real CLOCK_NS = 31250.0;
    localparam real QUIET_STEP_NS = 4000.0;
    localparam int  LEVELS = 6;

    // converter
    localparam real CAL_CURRENT = 100e-9;
    localparam real REFERENCE = 100e-9;
    localparam real HALF_STEP = 0.005;
    localparam real OFFSET_STEP = 1e-9;
    localparam real FLOOR = 2e-9;
    localparam real COPY = 0.96;
    localparam real SQUARE = 1.08;

    // CN's linear range for a fine decision, about 180 fF from 0.25 V under the trip point to
    // 0.35 V over it, read from the decide bench's window runs
    localparam real COMPARATOR_LOW = -45e-15;
    localparam real COMPARATOR_HIGH = 63e-15;

    // schedule in periods from the rise of CAL
    localparam int DONE_PERIOD = 84;
    localparam int FINE_START = 24;
    localparam int LATE_PERIODS = 40;
    localparam int QUIET_PERIODS = 100;

    // An output within GUARD of a threshold, in LSB, may be decided either way, so the halves'
    // spread at the loaded offset trim is allowed that much more than one LSB.
    localparam real GUARD = 0.02;

    // failure kinds
    localparam int CODE = 0, SCHEDULE = 1, LIMIT = 2, CHOP = 3, EQ = 4, QUIET = 5, OFFSET = 6, CASES = 7,
                   POLARITY = 8;
    localparam int KINDS = 9;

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
    real   worst[KINDS];
    string worst_case[KINDS];

    int    planned;
    int    cases_run;
    int    codes_checked;
    real   worst_code;
    string worst_code_case;
    real   widest_halves;
    string widest_halves_case;
    int    clock_limit;
    int    clocks;

    real   done_time;
    real   cal_fall_time;
    bit    quiet;
    int    toggles;
    string first_toggle;
    real   quiet_start;

    // bookkeeping
    task automatic fail(input int kind, input real size, input string text);
        if (failures[kind] == 0 || size > worst[kind]) begin
            worst[kind] = size;
            worst_case[kind] = text;
        end
        failures[kind]++;
    endtask

    always @(posedge clk) begin
        clocks++;
        if (clock_limit > 0 && clocks > clock_limit)
            $fatal(1, "kosa_cal_tb: no end after %0d clock periods", clock_limit);
    end

    always @(posedge done) done_time = $realtime;
    always @(negedge cal) cal_fall_time = $realtime;

    always @(trim, offset, cal, chop, equalise, done, limit)
        if (quiet) begin
            if (toggles == 0)
                first_toggle = $sformatf("%.1f periods after DONE, trim %0d offset %0d cal %b chop %b eq %b done %b limit %b",
                                         ($realtime - quiet_start) / CLOCK_NS, trim, offset, cal, chop, equalise, done, limit);
            toggles++;
        end

    // sweep
    function automatic real offset_of(input int combination);
        case (combination % 5)
            0: return 0.0;
            1: return 3e-9;
            2: return -3e-9;
            3: return 8e-9;
            default: return -8e-9;
        endcase
    endfunction

    function automatic real own_offset_of(input int combination);
        case ((combination / 5) % 3)
            0: return 0.0;
            1: return 0.002;
            default: return -0.002;
        endcase
    endfunction

    function automatic real split_of(input int combination);
        case (combination / 15)
            0: return 0.0;
            1: return 0.01;
            2: return -0.01;
            3: return 0.02;
            default: return -0.02;
        endcase
    endfunction

    // expected schedule
    function automatic logic chop_at(input int period);
        if (period < 1) return 1'b1;
        if (period < 12) return 1'b0;
        if (period < FINE_START) return 1'b1;
        if (period < DONE_PERIOD) return (period - FINE_START) % 2 == 1;
        return 1'b0;
    endfunction

    // CAL rises with period 0, and the equaliser's first pulse comes one period later. A fine
    // decision integrates over slot periods 9 and 10 of its bit, which have no pulse.
    function automatic logic equalise_at(input int period);
        if (period >= FINE_START && (period - FINE_START) % 12 >= 9 && (period - FINE_START) % 12 <= 10)
            return 1'b0;
        return period >= 1 && period < DONE_PERIOD;
    endfunction

    // One polarity's settled output at trim gain 1 and this offset trim, from the planted
    // parameters and the model's flat tables.
    function automatic real half_output(input bit negative, input real offset_code);
        real x;
        real gain;
        real r;
        x = (negative ? -converter.cal_neg : converter.cal_pos) + converter.input_offset
          + converter.offset_step * (offset_code - 16.0);
        gain = x >= 0.0 ? converter.gain_pos[0] : converter.gain_neg[0];
        r = $sqrt((gain * x) ** 2 + converter.r_floor ** 2);
        return converter.copy_ratio[0] * converter.k_square[0] ** (1.0 / converter.exponent) * r;
    endfunction

    // The code at which an output equals the reference plus the comparator's own offset.
    function automatic real code_for(input real output_at_unity);
        return 100.0 * REFERENCE * (1.0 + converter.comp_offset) / output_at_unity - 84.0;
    endfunction

    function automatic real half_code(input bit negative, input real offset_code);
        return code_for(half_output(negative, offset_code));
    endfunction

    // The code for the RMS of both halves, which a symmetric signal sees.
    function automatic real rms_code(input real offset_code);
        return code_for($sqrt((half_output(1'b0, offset_code) ** 2 + half_output(1'b1, offset_code) ** 2) / 2.0));
    endfunction

    // The offset trim, as a real code, at which both halves need the same code. The positive
    // half's code falls and the negative half's rises with the offset code.
    function automatic real balanced_offset();
        real low;
        real high;
        real middle;
        low = -40.0;
        high = 72.0;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (half_code(1'b0, middle) > half_code(1'b1, middle)) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // model parameters, set while reset is held
    task automatic set_up(input real gain, input real input_offset, input real own_offset, input real split);
        real x;
        for (int k = 0; k < LEVELS; k++) begin
            converter.level[k] = k == 0 ? 10e-9 : k == 1 ? 20e-9 : k == 2 ? 50e-9 : 100e-9 * (k - 2);
            converter.gain_pos[k] = gain * (1.0 + split / 2.0) / (COPY * $sqrt(SQUARE));
            converter.gain_neg[k] = gain * (1.0 - split / 2.0) / (COPY * $sqrt(SQUARE));
            converter.iout_level[k] = converter.level[k];
            converter.k_square[k] = SQUARE;
            converter.copy_ratio[k] = COPY;
        end
        for (int code = 0; code < 32; code++) converter.trim_gain[code] = (84.0 + code) / 100.0;
        converter.r_floor = FLOOR;
        converter.input_pole_hz = 0.0;
        converter.input_offset = input_offset;
        converter.offset_step = OFFSET_STEP;
        converter.cal_pos = CAL_CURRENT;
        converter.cal_neg = CAL_CURRENT;
        converter.exponent = 2.0;
        converter.xi_ut = 1.3 * 0.02585;
        converter.capacitance = 104e-12;
        converter.reference = REFERENCE * (1.0 + HALF_STEP);
        converter.comp_offset = own_offset;
        converter.comparator_low = COMPARATOR_LOW;
        converter.comparator_high = COMPARATOR_HIGH;
        converter.start_threshold = 5e-9;
        converter.start_current = 200e-9;
        converter.isq_limit = 3e-6;
        converter.step_ns = CAL_STEP_NS;

        // start from the positive half's settled state
        x = CAL_CURRENT + input_offset;
        converter.iout = $sqrt(SQUARE) * $sqrt((converter.gain_pos[0] * x) ** 2 + FLOOR ** 2);
    endtask

    task automatic calibrate(input real gain, input real input_offset, input real own_offset, input real split);
        string label;
        real   cal_time;
        int    period;
        int    chop_wrong;
        int    eq_wrong;
        int    schedule_wrong;
        string chop_first;
        string eq_first;
        string schedule_first;
        logic [4:0] fine_offset;
        logic [4:0] loaded;
        logic [4:0] loaded_offset;
        logic [14:0] settled;
        real   code_pos;
        real   code_neg;
        real   mean;
        real   error;
        real   allowed;
        real   spread;
        real   balance;
        real   balanced_code;
        bit    must_clear;
        bit    must_raise;

        label = $sformatf("gain %.3f, input offset %+.0f nA, comparator %+.1f %%, halves %+.0f %%",
                          gain, input_offset * 1e9, own_offset * 100.0, split * 100.0);
        chop_wrong = 0;
        eq_wrong = 0;
        schedule_wrong = 0;

        // reset, away from the clock edges
        #3000.0 rst_n = 1'b0;
        set_up(gain, input_offset, own_offset, split);
        done_time = -1.0;
        cal_fall_time = -1.0;
        #5000.0 rst_n = 1'b1;

        @(posedge clk);
        #1.0;
        cal_time = $realtime - 1.0;
        if (cal !== 1'b1) begin
            schedule_wrong++;
            schedule_first = "CAL did not rise at the first edge after reset";
        end

        // one period at a time, sampled in each half
        for (period = 0; period < DONE_PERIOD + LATE_PERIODS && done !== 1'b1; period++) begin
            #(CLOCK_NS / 4.0 - 1.0);
            if (chop !== chop_at(period)) begin
                if (chop_wrong == 0) chop_first = $sformatf("period %0d first half, CHOP %b", period, chop);
                chop_wrong++;
            end
            if (equalise !== equalise_at(period)) begin
                if (eq_wrong == 0) eq_first = $sformatf("period %0d first half, EQ %b", period, equalise);
                eq_wrong++;
            end
            if (period == FINE_START) fine_offset = offset;
            if (period > FINE_START && period < DONE_PERIOD && offset !== fine_offset && schedule_wrong == 0) begin
                schedule_wrong++;
                schedule_first = $sformatf("offset trim moved from %0d to %0d in period %0d", fine_offset, offset, period);
            end
            if ((cal !== 1'b1 || done !== 1'b0) && schedule_wrong == 0) begin
                schedule_wrong++;
                schedule_first = $sformatf("period %0d, CAL %b and DONE %b", period, cal, done);
            end

            #(CLOCK_NS / 2.0);
            if (chop !== chop_at(period)) begin
                if (chop_wrong == 0) chop_first = $sformatf("period %0d second half, CHOP %b", period, chop);
                chop_wrong++;
            end
            if (equalise !== 1'b0) begin
                if (eq_wrong == 0) eq_first = $sformatf("period %0d second half, EQ %b", period, equalise);
                eq_wrong++;
            end

            @(posedge clk);
            #1.0;
        end

        if (chop_wrong > 0) fail(CHOP, chop_wrong, $sformatf("%0d wrong samples, first %s, at %s", chop_wrong, chop_first, label));
        if (eq_wrong > 0) fail(EQ, eq_wrong, $sformatf("%0d wrong samples, first %s, at %s", eq_wrong, eq_first, label));

        if (done !== 1'b1) begin
            fail(SCHEDULE, LATE_PERIODS, $sformatf("no DONE by period %0d at %s", DONE_PERIOD + LATE_PERIODS, label));
            return;
        end
        if ($abs(done_time - cal_time - DONE_PERIOD * CLOCK_NS) > 1.0 && schedule_wrong == 0) begin
            schedule_wrong++;
            schedule_first = $sformatf("DONE at period %.2f", (done_time - cal_time) / CLOCK_NS);
        end
        if ((cal_fall_time < 0.0 || $abs(cal_fall_time - done_time) > 1.0) && schedule_wrong == 0) begin
            schedule_wrong++;
            schedule_first = $sformatf("CAL fell at period %.2f, DONE rose at %.2f",
                                       (cal_fall_time - cal_time) / CLOCK_NS, (done_time - cal_time) / CLOCK_NS);
        end
        if (schedule_wrong > 0) fail(SCHEDULE, schedule_wrong, $sformatf("%s, at %s", schedule_first, label));

        // after DONE, every output holds
        converter.step_ns = QUIET_STEP_NS;
        loaded = trim;
        loaded_offset = offset;
        settled = {trim, offset, cal, chop, equalise, done, limit};
        toggles = 0;
        quiet_start = done_time;
        quiet = 1'b1;
        repeat (QUIET_PERIODS) @(posedge clk);
        #(CLOCK_NS / 2.0);
        quiet = 1'b0;
        if ({trim, offset, cal, chop, equalise, done, limit} !== settled && toggles == 0) begin
            toggles = 1;
            first_toggle = "outputs differ at the end of the watch";
        end
        if (toggles > 0) fail(QUIET, toggles, $sformatf("%0d changes, first %s, at %s", toggles, first_toggle, label));

        // What the planted part needs: the offset code that balances the halves, and the code
        // of the RMS of both there. A part is out of reach when that offset lies beyond the trim's
        // +-15 codes or that code beyond 0 to 31. LIMIT is also raised, by design, when the fine
        // search ends at 0 or 31, so near the ends of either range LIMIT may go either way.
        balance = balanced_offset();
        balanced_code = rms_code(balance);
        must_clear = $abs(balance - 16.0) <= 14.5 && balanced_code >= 2.0 && balanced_code <= 29.0;
        must_raise = $abs(balance - 16.0) > 16.5 || balanced_code < -1.0 || balanced_code > 32.0;
        if (limit !== 1'b1 && limit !== 1'b0 || limit === 1'b1 && must_clear || limit === 1'b0 && must_raise)
            fail(LIMIT, 1.0, $sformatf("LIMIT %b where the part needs offset code %.2f and code %.2f, loaded %0d and %0d, at %s",
                                       limit, balance, balanced_code, loaded, loaded_offset, label));

        // Each polarity code, read inside kosa_cal, rounds its half at offset code 16 unless that
        // half lies beyond the output trim.
        for (int half = 0; half < 2; half++) begin
            real   ideal;
            int    found;
            ideal = half_code(half[0], 16.0);
            found = half == 0 ? logic_under_test.code_pos : logic_under_test.code_neg;
            allowed = 0.5 + $abs(HALF_STEP * (84.0 + ideal) - 0.5) + GUARD;
            if (ideal >= 0.0 && ideal <= 31.0 && $abs($itor(found) - ideal) > allowed)
                fail(POLARITY, $abs($itor(found) - ideal),
                     $sformatf("%s code %0d against %.3f, allowed %.3f, at %s",
                               half == 0 ? "positive" : "negative", found, ideal, allowed, label));
        end

        // how far apart the halves were while the fine pass decided, the swing CN must take
        if (limit === 1'b0) begin
            real high;
            real low;
            high = half_output(1'b0, $itor(fine_offset));
            low = half_output(1'b1, $itor(fine_offset));
            if ($abs(high - low) / (high + low) > widest_halves) begin
                widest_halves = $abs(high - low) / (high + low);
                widest_halves_case = label;
            end
        end

        // each half within one LSB of their mean at the loaded offset trim
        code_pos = half_code(1'b0, $itor(loaded_offset));
        code_neg = half_code(1'b1, $itor(loaded_offset));
        if (limit === 1'b0) begin
            spread = $abs(code_pos - code_neg) / 2.0;
            if (spread > 1.0 + GUARD)
                fail(OFFSET, spread, $sformatf("halves %.3f and %.3f at offset code %0d, balanced at %.2f, at %s",
                                               code_pos, code_neg, loaded_offset, balance, label));
        end

        // loaded code against the code of the RMS of both halves, within half an LSB and the
        // half step's departure from half an LSB (L6)
        if (limit === 1'b0) begin
            mean = rms_code($itor(loaded_offset));
            error = $itor(loaded) - mean;
            allowed = 0.5 + $abs(HALF_STEP * (84.0 + mean) - 0.5);
            codes_checked++;
            if (codes_checked == 1 || $abs(error) > worst_code) begin
                worst_code = $abs(error);
                worst_code_case = $sformatf("loaded %0d against %.3f (halves %.3f and %.3f), allowed %.3f, at %s",
                                            loaded, mean, code_pos, code_neg, allowed, label);
            end
            if ($abs(error) > allowed)
                fail(CODE, $abs(error), $sformatf("loaded %0d against %.3f (halves %.3f and %.3f), allowed %.3f, at %s",
                                                  loaded, mean, code_pos, code_neg, allowed, label));
        end

        cases_run++;
    endtask

    initial begin
        int    combination;
        int    failed;
        real   gains[80];
        int    count;

        kind_name[CODE] = "loaded code (L6)";
        kind_name[SCHEDULE] = "DONE and CAL";
        kind_name[LIMIT] = "LIMIT";
        kind_name[CHOP] = "CHOP";
        kind_name[EQ] = "EQ";
        kind_name[QUIET] = "after DONE";
        kind_name[OFFSET] = "halves apart at the loaded offset trim";
        kind_name[CASES] = "calibrations";
        kind_name[POLARITY] = "polarity codes";

        // 0.80 to 1.25 in 0.01 steps, and 0.002 steps about each end of the trim range
        count = 0;
        for (int k = 0; k <= 45; k++) gains[count++] = 0.80 + 0.01 * k;
        for (int k = -10; k <= 10; k += 2)
            if (k % 10 != 0) gains[count++] = 0.870 + 0.001 * k;
        for (int k = -14; k <= 10; k += 2)
            if (k % 10 != 0) gains[count++] = 1.190 + 0.001 * k;

        // Every gain gets the plain case and three more from a walk over the 74 others
        // (offsets, comparator offsets and half gains), so that neighbouring gains differ.
        planned = 4 * count + 18;
        clock_limit = planned * (DONE_PERIOD + LATE_PERIODS + QUIET_PERIODS + 4);
        for (int index = 0; index < count; index++)
            for (int m = 0; m < 4; m++) begin
                combination = m == 0 ? 0 : 1 + ((3 * index + m - 1) * 29) % 74;
                calibrate(gains[index], offset_of(combination), own_offset_of(combination), split_of(combination));
            end

        // input offsets about the end of the offset trim's range
        for (int index = 0; index < 3; index++)
            for (int m = 0; m < 6; m++)
                calibrate(0.97 + 0.04 * index, (m % 2 ? -1e-9 : 1e-9) * (m < 2 ? 14.0 : m < 4 ? 17.0 : 20.0),
                          0.0, m < 3 ? 0.0 : 0.01);

        if (cases_run != planned) fail(CASES, planned - cases_run, $sformatf("%0d of %0d ran", cases_run, planned));
        if (codes_checked == 0) fail(CASES, 1.0, "no loaded code was checked");

        $display("# %0d calibrations of %0d planned, loaded code checked in %0d", cases_run, planned, codes_checked);
        $display("# worst |loaded - ideal| %.3f LSB: %s", worst_code, worst_code_case);
        $display("# halves up to %.2f %% either side of their mean in a fine pass without LIMIT: %s",
                 100.0 * widest_halves, widest_halves_case);
        failed = 0;
        for (int kind = 0; kind < KINDS; kind++)
            if (failures[kind] > 0) begin
                $display("# %s: %0d failed, worst %s", kind_name[kind], failures[kind], worst_case[kind]);
                failed += failures[kind];
            end
        $display("bench_failures = %0d", failed);
        $display("offset_failures = %0d", failures[OFFSET]);
        $finish;
    end

endmodule
