`timescale 1ns / 1ps

module integrator #(
    parameter logic [6:0] PRESET_CODE = 7'd121,
    parameter logic [1:0] FIRST_STEP = 2'd1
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

    localparam logic [7:0] LOCK_DISTANCE = 8'd2;
    localparam logic [7:0] LOSS_DISTANCE = 8'd4;

    logic       last;
    logic [2:0] reversals;
    logic [7:0] streak;
    logic [3:0] tally;
    logic [6:0] anchor;
    logic [7:0] window;

    logic       coarse;
    logic [1:0] decisions;

    logic       reversal;
    logic       counted;
    logic [6:0] size;
    logic [7:0] streak_next;
    logic [3:0] tally_next;
    logic       step;
    logic [6:0] code_next;
    logic [7:0] distance;

    // run lengths of equal decisions
    assign reversal    = (cmp != last);
    assign counted     = reversal && streak != 8'd0;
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

    // larger steps until the first reversal of an acquire; the first two decisions after a load still
    // read the filter from before it, so a reversal among them does not end the large steps
    assign size = (!tracking && coarse && !(counted && decisions[1])) ? {5'd0, FIRST_STEP} : 7'd1;

    // cmp high means the tap is early, so the code goes down for more delay
    always_comb begin
        code_next = code;
        if (step) begin
            if (cmp) begin
                code_next = (code > size) ? code - size : 7'd0;
            end else begin
                code_next = (code < 7'd127 - size) ? code + size : 7'd127;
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
            coarse    <= 1'b1;
            decisions <= 2'd0;
            streak    <= 8'd0;
            tally     <= 4'd0;
            anchor    <= PRESET_CODE;
            window    <= 8'd0;
        end else if (load) begin
            code      <= load_code;
            tracking  <= 1'b0;
            lock      <= 1'b0;
            reversals <= 3'd0;
            coarse    <= 1'b1;
            decisions <= 2'd0;
            streak    <= 8'd0;
            tally     <= 4'd0;
            anchor    <= load_code;
            window    <= 8'd0;
        end else if (enable && !hold) begin
            code   <= code_next;
            last   <= cmp;
            streak <= streak_next;

            if (decisions != 2'd3) begin
                decisions <= decisions + 2'd1;
            end
            if (counted && decisions[1]) begin
                coarse <= 1'b0;
            end
            tally  <= step ? 4'd0 : tally_next;

            // the first decision after load or reset is no reversal
            if (!tracking && counted) begin
                reversals <= reversals + 3'd1;
                if (reversals == 3'd3) begin
                    tracking <= 1'b1;
                end
            end

            // lock window, with hysteresis: a held LOCK falls only beyond 4 LSB, so that a supply step
            // that moves the reference by a few codes is tracked without a relock
            if (!tracking || distance > (lock ? LOSS_DISTANCE : LOCK_DISTANCE)) begin
                lock   <= 1'b0;
                anchor <= code_next;
                window <= 8'd0;
            end else if (window + 8'd1 >= lock_window) begin
                // a held lock lets its anchor follow the code by one step a window, which tracks a
                // drifting reference but not the walk after a frequency change
                lock   <= 1'b1;
                window <= 8'd0;
                if (!lock) begin
                    anchor <= code_next;
                end else if (code_next > anchor) begin
                    anchor <= anchor + 7'd1;
                end else if (code_next < anchor) begin
                    anchor <= anchor - 7'd1;
                end
            end else begin
                window <= window + 8'd1;
            end
        end
    end

endmodule
