`timescale 1ns / 1ps

module integrator #(
    parameter logic [6:0] PRESET_CODE = 7'd121
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       hold,
    input  logic       load,
    input  logic [6:0] load_code,
    input  logic       cmp,
    input  logic [3:0] step_count,
    input  logic [7:0] slew_count,
    input  logic [7:0] lock_window,
    output logic [6:0] code,
    output logic       tracking,
    output logic       lock
);

    logic       last;
    logic [2:0] reversals;
    logic [7:0] streak;
    logic [3:0] tally;
    logic [6:0] anchor;
    logic [7:0] window;

    logic       reversal;
    logic [7:0] streak_next;
    logic [3:0] tally_next;
    logic       step;
    logic [6:0] code_next;
    logic [7:0] distance;

    // run lengths of equal decisions
    assign reversal    = (cmp != last);
    assign streak_next = reversal ? 8'd1 : ((streak == 8'hff) ? streak : streak + 8'd1);
    assign tally_next  = reversal ? 4'd1 : ((tally == 4'hf) ? tally : tally + 4'd1);

    // a zero count register steps on every decision rather than never
    always_comb begin
        if (!tracking) begin
            step = 1'b1;
        end else begin
            step = (tally_next >= step_count) || (streak_next >= slew_count);
        end
    end

    // cmp high means the tap is early, so the code goes down for more delay
    always_comb begin
        code_next = code;
        if (step) begin
            if (cmp && code != 7'd0) begin
                code_next = code - 7'd1;
            end else if (!cmp && code != 7'd127) begin
                code_next = code + 7'd1;
            end
        end
    end

    assign distance = (code_next > anchor) ? {1'b0, code_next - anchor} : {1'b0, anchor - code_next};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code      <= PRESET_CODE;
            tracking  <= 1'b0;
            lock      <= 1'b0;
            last      <= 1'b0;
            reversals <= 3'd0;
            streak    <= 8'd0;
            tally     <= 4'd0;
            anchor    <= PRESET_CODE;
            window    <= 8'd0;
        end else if (load) begin
            code      <= load_code;
            tracking  <= 1'b0;
            lock      <= 1'b0;
            reversals <= 3'd0;
            streak    <= 8'd0;
            tally     <= 4'd0;
            anchor    <= load_code;
            window    <= 8'd0;
        end else if (enable && !hold) begin
            code   <= code_next;
            last   <= cmp;
            streak <= streak_next;
            tally  <= step ? 4'd0 : tally_next;

            // the first decision after load or reset is no reversal
            if (!tracking && reversal && streak != 8'd0) begin
                reversals <= reversals + 3'd1;
                if (reversals == 3'd3) begin
                    tracking <= 1'b1;
                end
            end

            // lock window
            if (!tracking || distance > 8'd2) begin
                lock   <= 1'b0;
                anchor <= code_next;
                window <= 8'd0;
            end else if (window + 8'd1 >= lock_window) begin
                lock   <= 1'b1;
                anchor <= code_next;
                window <= 8'd0;
            end else begin
                window <= window + 8'd1;
            end
        end
    end

endmodule
