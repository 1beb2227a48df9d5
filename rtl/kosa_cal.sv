`timescale 1ns / 1ps

// SAR calibration of the output trim. After reset, cal rises and the converter gets 24 clock
// periods to settle, then two successive-approximation searches run interleaved, one for each
// chopping polarity, each with its own 6-period half of every bit and its own comp sample.
// At period 84 cal falls, trim takes the rounded mean of the two codes and done rises (with
// limit if either search saturated), and the logic stays idle until the next reset.

module kosa_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [4:0] trim,
    output logic       cal,
    output logic       chop,
    output logic       done,
    output logic       limit
);

    logic [2:0] count;
    logic [6:0] slot;
    logic [1:0] sync;
    logic [4:0] other;
    logic [4:0] decided;
    logic [4:0] mean;
    logic       waiting;
    logic       last;

    // One-hot slot of 12 periods. Bits 6 and 5 are the settling wait, and bits 4 to 0 are also
    // the bit under test.
    assign waiting = slot[6] | slot[5];
    assign last    = count == 3'd5;

    // trim holds the code of the search on the analog side, other holds the idle one
    assign decided = trim & ~slot[4:0] | (sync[1] ? 5'd0 : slot[4:0]) | {1'b0, slot[4:1]};
    assign mean    = 5'((other + decided + 6'd1) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal   <= 1'b0;
            chop  <= 1'b0;
            done  <= 1'b0;
            limit <= 1'b0;
            count <= 3'd0;
            slot  <= 7'b1000000;
            sync  <= 2'b00;
            trim  <= 5'd16;
            other <= 5'd16;
        end else if (!done) begin
            sync <= {sync[0], comp};

            if (!cal) begin
                cal <= 1'b1;
            end else begin
                // chop toggles every 2 periods while waiting and every 6 while searching,
                // and in both cases it is high in the last period of a slot
                count <= last ? 3'd0 : count + 3'd1;
                chop  <= chop ^ (waiting ? count[0] : last);

                if (last && chop) slot <= slot >> 1;

                // decide the active search and swap the two codes
                if (last && !waiting) begin
                    trim  <= other;
                    other <= decided;
                end

                if (last && chop && slot[0]) begin
                    trim  <= mean;
                    limit <= other == 5'd0 || other == 5'd31 || decided == 5'd0 || decided == 5'd31;
                    cal   <= 1'b0;
                    chop  <= 1'b0;
                    done  <= 1'b1;
                end
            end
        end
    end

endmodule
