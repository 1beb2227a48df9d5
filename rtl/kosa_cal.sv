`timescale 1ns / 1ps

// Calibration of the output gain and of the rectifier's input offset against a chopped 100 nA
// current. A polarity pass searches a code for each half on its own, and the two codes give the
// input offset for the offset trim, because an input offset moves them apart by about two codes
// a nA. The fine pass then toggles CHOP every period, so that the filter carries both halves, and
// one search rounds their RMS with the comparator's half step. At period 84 cal falls, trim keeps
// the fine code, a polarity code that clipped is rebuilt from the fine code, and done rises.

module kosa_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [4:0] trim,
    output logic [4:0] offset,
    output logic       cal,
    output logic       chop,
    output logic       equalise,
    output logic       done,
    output logic       limit
);

    // schedule in clock periods from the rise of cal
    localparam int WAIT     = 3;
    localparam int HALF     = 10;
    localparam int NEGATIVE = WAIT + HALF + 1;
    localparam int FINE     = NEGATIVE + HALF;
    localparam int SLOT     = 12;
    localparam int FINISH   = FINE + 5 * SLOT;

    // A fine decision integrates from the fall of clk in slot period OPEN to the fall in CLOSE,
    // one whole chopping cycle.
    localparam int OPEN  = 8;
    localparam int CLOSE = 10;

    logic        [6:0] period;
    logic              positive_pass;
    logic              negative_pass;
    logic        [6:0] fine_step;
    logic        [3:0] polarity_step;
    logic        [3:0] slot_step;
    logic        [2:0] bit_index;
    logic              sample;
    logic              window_sample;
    logic        [4:0] code_pos;
    logic        [4:0] code_neg;
    logic        [4:0] code_fine;
    logic        [4:0] neg_next;
    logic        [4:0] fine_next;
    logic              pos_end;
    logic              neg_end;
    logic              finishing;
    logic signed [6:0] difference;
    logic       [12:0] scaled;
    logic        [7:0] span;
    logic        [5:0] magnitude;
    logic signed [6:0] estimate;
    logic signed [4:0] offset_value;
    logic              beyond;
    logic        [6:0] next_period;
    logic        [3:0] next_slot;
    logic              equalise_next;
    logic              change_rise;
    logic              change_fall;

    // Clear the bit under test if the output was above the reference, then try the next one.
    function automatic logic [4:0] resolve(input logic [4:0] code, input logic [2:0] index,
                                           input logic high);
        logic [4:0] result;
        result = high ? code & ~(5'd1 << index) : code;
        if (index != 3'd0) result = result | (5'd1 << (index - 3'd1));
        return result;
    endfunction

    assign positive_pass = period >= WAIT && period < WAIT + HALF;
    assign negative_pass = period >= NEGATIVE && period < FINE;
    assign fine_step     = period - 7'(FINE);
    assign polarity_step = 4'(positive_pass ? period - 7'(WAIT) : period - 7'(NEGATIVE));
    assign slot_step     = 4'(fine_step % SLOT);

    // COMP passes one flop here and the search registers after it, so a polarity decision is
    // synchronised by two flops and taken a period after the comparator's half period ended.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     sample <= 1'b0;
        else if (!done) sample <= comp;

    // The fine decision is taken on the falling edge that closes its window and used a period
    // later, so it is synchronised as well.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)                                                    window_sample <= 1'b0;
        else if (cal && !done && period >= FINE && slot_step == CLOSE) window_sample <= comp;

    // Equalise the comparator for the first half of periods 1 to 83, so that a trial never starts
    // from the rail that the previous one left, except in the two periods that a fine window
    // spans. The pulse starts on the rising edge and ends on the falling edge.
    assign next_period = period + 7'd1;
    assign next_slot   = 4'((next_period - 7'(FINE)) % SLOT);

    always_comb begin
        equalise_next = cal && !done && period != FINISH - 1;
        if (next_period >= FINE && next_slot > OPEN && next_slot <= CLOSE) equalise_next = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) change_rise <= 1'b0;
        else        change_rise <= change_rise ^ equalise_next;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) change_fall <= 1'b0;
        else        change_fall <= change_rise;

    assign equalise = change_rise ^ change_fall;

    // offset-binary trim of minus the estimate, code 16 adds nothing at X
    assign offset = 5'(5'sd16 - offset_value);

    // The codes after the decision at this edge. With 100 nA in, the halves' codes n and p give
    // the input offset as 100 (n - p) / (168 + n + p) nA, rounded here. Half the difference alone
    // reads up to 5 percent high at the top of the range. At the end a clipped code is replaced by
    // the fine code f, which lies where the two halves would meet: 100 (f - p) / (84 + p) nA from
    // the positive half, or 100 (n - f) / (84 + n) from the negative one.
    assign neg_next  = resolve(code_neg, bit_index, sample);
    assign fine_next = resolve(code_fine, bit_index, window_sample);
    assign pos_end   = code_pos == 5'd0 || code_pos == 5'd31;
    assign neg_end   = code_neg == 5'd0 || code_neg == 5'd31;
    assign finishing = period == FINISH - 1;

    always_comb begin
        if (finishing && neg_end) begin
            difference = 7'(signed'({2'b00, fine_next})) - 7'(signed'({2'b00, code_pos}));
            span       = 8'd84 + {3'b000, code_pos};
        end else if (finishing && pos_end) begin
            difference = 7'(signed'({2'b00, code_neg})) - 7'(signed'({2'b00, fine_next}));
            span       = 8'd84 + {3'b000, code_neg};
        end else begin
            difference = 7'(signed'({2'b00, neg_next})) - 7'(signed'({2'b00, code_pos}));
            span       = 8'd168 + {3'b000, neg_next} + {3'b000, code_pos};
        end
    end

    assign scaled    = 13'(7'd100 * 7'(difference < 0 ? -difference : difference));
    assign magnitude = 6'((scaled + 13'(span >> 1)) / 13'(span));
    assign estimate  = difference < 0 ? -7'(signed'({1'b0, magnitude})) : 7'(signed'({1'b0, magnitude}));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal          <= 1'b0;
            chop         <= 1'b0;
            done         <= 1'b0;
            limit        <= 1'b0;
            beyond       <= 1'b0;
            period       <= 7'd0;
            bit_index    <= 3'd4;
            trim         <= 5'd16;
            code_pos     <= 5'd16;
            code_neg     <= 5'd16;
            code_fine    <= 5'd16;
            offset_value <= 5'sd0;
        end else if (!cal && !done) begin
            cal  <= 1'b1;
            chop <= 1'b1;
        end else if (!done) begin
            period <= period + 7'd1;

            // settling wait, ending on the positive half
            if (period < WAIT) begin
                if (period == 0) chop <= 1'b0;

            // polarity pass, bits 4 to 0 of each half, two periods a trial
            end else if (period < FINE) begin
                if ((positive_pass || negative_pass) && polarity_step[0]) begin
                    bit_index <= (bit_index == 3'd0) ? 3'd4 : bit_index - 3'd1;
                    if (positive_pass) begin
                        code_pos <= resolve(code_pos, bit_index, sample);
                        trim     <= (bit_index == 3'd0) ? code_neg : resolve(code_pos, bit_index, sample);
                    end else begin
                        code_neg <= neg_next;
                        trim     <= neg_next;
                    end
                end

                // The last positive trial is decided from its first period, so CHOP rises after
                // it, and the negative half settles for two and a half periods before its first
                // decision.
                if (positive_pass && polarity_step == HALF - 2) chop <= 1'b1;

                if (period == FINE - 1) begin
                    offset_value <= estimate > 15 ? 5'sd15 : estimate < -15 ? -5'sd15 : 5'(estimate);
                    beyond       <= estimate > 15 || estimate < -15;
                    trim         <= 5'd16;
                    chop         <= 1'b0;
                end

            // fine pass, bits 4 to 0 of the RMS of both halves
            end else begin
                chop <= !chop;
                if (slot_step == SLOT - 1) begin
                    code_fine <= fine_next;
                    trim      <= fine_next;
                    bit_index <= bit_index - 3'd1;
                end

                // Both halves at an end leave nothing to rebuild from.
                if (finishing) begin
                    if (pos_end || neg_end) begin
                        offset_value <= estimate > 15 ? 5'sd15 : estimate < -15 ? -5'sd15 : 5'(estimate);
                        limit        <= pos_end && neg_end || estimate > 15 || estimate < -15
                                     || fine_next == 5'd0 || fine_next == 5'd31;
                    end else begin
                        limit <= beyond || fine_next == 5'd0 || fine_next == 5'd31;
                    end
                    cal   <= 1'b0;
                    chop  <= 1'b0;
                    done  <= 1'b1;
                end
            end
        end
    end

endmodule
