`timescale 1ns / 1ps

// Calibration of the output gain and of the rectifier's input offset against a chopped 100 nA
// current. Each chopping polarity has its own successive-approximation search on the output trim,
// and an input offset moves the two codes apart by about two codes a nA. A short coarse pass sets
// the offset trim from that difference so that the fine searches stay inside the trim range. At
// period 84 cal falls, trim takes the mean of the two fine codes, the offset trim takes the
// difference that is left, and done rises.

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
    localparam int WAIT   = 4;
    localparam int COARSE = 10;
    localparam int FINE   = WAIT + 2 * COARSE;
    localparam int SLOT   = 12;
    localparam int FINISH = FINE + 5 * SLOT;

    logic        [6:0] period;
    logic        [6:0] coarse_step;
    logic        [6:0] fine_step;
    logic        [3:0] coarse_half;
    logic        [2:0] bit_index;
    logic              sample;
    logic        [4:0] code_pos;
    logic        [4:0] code_neg;
    logic        [4:0] neg_next;
    logic signed [6:0] difference;
    logic signed [6:0] offset_next;
    logic signed [4:0] offset_value;
    logic        [5:0] code_sum;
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

    // COMP passes one flop here and the search registers after it, so every decision is
    // synchronised by two flops and the comparator has at least one period after a change.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     sample <= 1'b0;
        else if (!done) sample <= comp;

    // Equalise the comparator for the first half of periods 1 to 83, so that a trial never
    // starts from the rail that the previous one left. The pulse starts on the rising edge and
    // ends on the falling edge. Period 0 has none, because cal rises at its start.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) change_rise <= 1'b0;
        else        change_rise <= change_rise ^ (cal && !done && period != FINISH - 1);

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) change_fall <= 1'b0;
        else        change_fall <= change_rise;

    assign equalise = change_rise ^ change_fall;

    assign coarse_step = period - 7'(WAIT);
    assign fine_step   = period - 7'(FINE);
    assign coarse_half = 4'(coarse_step < COARSE ? coarse_step : coarse_step - 7'(COARSE));

    // offset-binary trim of minus the estimate, code 16 adds nothing at X
    assign offset = 5'(5'sd16 - offset_value);

    // The negative search's code after its decision at this edge. One code is about a nA at
    // 100 nA, so half the difference of the two codes is the offset.
    assign neg_next    = resolve(code_neg, bit_index, sample);
    assign difference  = 7'(signed'({2'b00, neg_next})) - 7'(signed'({2'b00, code_pos}));
    assign offset_next = 7'(offset_value) + ((difference + 7'sd1) >>> 1);
    assign code_sum    = {1'b0, code_pos} + {1'b0, neg_next} + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal          <= 1'b0;
            chop         <= 1'b0;
            done         <= 1'b0;
            limit        <= 1'b0;
            period       <= 7'd0;
            bit_index    <= 3'd4;
            trim         <= 5'd16;
            code_pos     <= 5'd16;
            code_neg     <= 5'd16;
            offset_value <= 5'sd0;
        end else if (!cal && !done) begin
            cal <= 1'b1;
        end else if (!done) begin
            period <= period + 7'd1;

            // settling wait, chopping every two periods
            if (period < WAIT) begin
                chop <= (period == WAIT - 1) ? 1'b0 : chop ^ period[0];

            // coarse pass, bits 4 to 1 of each polarity, the first trial three periods long
            end else if (period < FINE) begin
                if (coarse_half[0] && coarse_half >= 4'd3) begin
                    bit_index <= (bit_index == 3'd1) ? 3'd4 : bit_index - 3'd1;
                    if (coarse_step < COARSE) begin
                        code_pos <= resolve(code_pos, bit_index, sample);
                        trim     <= (bit_index == 3'd1) ? code_neg : resolve(code_pos, bit_index, sample);
                    end else begin
                        code_neg <= neg_next;
                        trim     <= neg_next;
                    end
                end
                if (coarse_step == COARSE - 1) chop <= 1'b1;

                // Both coarse codes carry the same trial bit 0, so it drops out of the difference.
                if (period == FINE - 1) begin
                    offset_value <= 5'(difference >>> 1);
                    code_pos     <= 5'd16;
                    code_neg     <= 5'd16;
                    trim         <= 5'd16;
                    chop         <= 1'b0;
                end

            // fine pass, bits 4 to 0, six periods of each polarity a bit
            end else begin
                if (fine_step % SLOT == SLOT / 2 - 1) begin
                    code_pos <= resolve(code_pos, bit_index, sample);
                    trim     <= code_neg;
                    chop     <= 1'b1;
                end
                if (fine_step % SLOT == SLOT - 1) begin
                    trim      <= code_pos;
                    chop      <= 1'b0;
                    bit_index <= bit_index - 3'd1;
                    code_neg  <= neg_next;
                end

                if (period == FINISH - 1) begin
                    trim         <= code_sum[5:1];
                    offset_value <= offset_next > 15 ? 5'sd15 : offset_next < -15 ? -5'sd15 : 5'(offset_next);
                    limit        <= code_pos == 5'd0 || code_pos == 5'd31 || neg_next == 5'd0
                                 || neg_next == 5'd31 || offset_next > 15 || offset_next < -15;
                    cal          <= 1'b0;
                    chop         <= 1'b0;
                    done         <= 1'b1;
                end
            end
        end
    end

endmodule
