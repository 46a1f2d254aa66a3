`timescale 1ns / 1ps

module search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       enable,
    input  logic [2:0] width,
    input  logic       rising,
    input  logic [4:0] settle_first,
    input  logic [4:0] settle,
    input  logic [4:0] count,
    input  logic       cmp,
    output logic       busy,
    output logic [6:0] code,
    output logic [6:0] trial_code
);

    logic       running;
    logic       first;
    logic       next_vote;
    logic [2:0] position;
    logic       vote_ready;
    logic       vote_high;
    logic       keep;

    vote decisions (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (next_vote),
        .enable (enable),
        .settle (first ? settle_first : settle),
        .count  (count),
        .sample (cmp),
        .ready  (vote_ready),
        .high   (vote_high)
    );

    // the code is kept at the highest trial that still reads low when cmp rises with it
    assign keep = rising ? !vote_high : vote_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            first     <= 1'b0;
            next_vote <= 1'b0;
            position  <= 3'd0;
            code      <= 7'd0;
        end else if (start) begin
            running   <= 1'b1;
            first     <= 1'b1;
            next_vote <= 1'b1;
            position  <= width - 3'd1;
            code      <= 7'd1 << (width - 3'd1);
        end else begin
            next_vote <= 1'b0;
            if (running && enable && vote_ready) begin
                if (!keep) begin
                    code[position] <= 1'b0;
                end
                if (position == 3'd0) begin
                    running <= 1'b0;
                end else begin
                    code[position - 3'd1] <= 1'b1;
                    position  <= position - 3'd1;
                    first     <= 1'b0;
                    next_vote <= 1'b1;
                end
            end
        end
    end

    assign busy = running || start;

    // the first trial shows while the start is in flight
    assign trial_code = start ? 7'd1 << (width - 3'd1) : code;

endmodule
