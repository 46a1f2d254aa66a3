`timescale 1ns / 1ps

module vote (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       enable,
    input  logic [4:0] settle,
    input  logic [4:0] count,
    input  logic       sample,
    output logic       ready,
    output logic       high
);

    logic       busy;
    logic       done;
    logic [4:0] settle_left;
    logic [4:0] left;
    logic [4:0] highs;
    logic [5:0] total;

    assign total = {1'b0, highs} + {5'd0, sample};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            done        <= 1'b0;
            high        <= 1'b0;
            settle_left <= 5'd0;
            left        <= 5'd0;
            highs       <= 5'd0;
        end else if (start) begin
            busy        <= 1'b1;
            done        <= 1'b0;
            settle_left <= settle;
            left        <= count;
            highs       <= 5'd0;
        end else if (busy && enable) begin
            if (settle_left != 5'd0) begin
                settle_left <= settle_left - 5'd1;
            end else begin
                highs <= total[4:0];
                left  <= left - 5'd1;
                if (left <= 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    // a tie reads low
                    high <= {total, 1'b0} > {2'd0, count};
                end
            end
        end
    end

    // a start in flight hides the previous result
    assign ready = done && !start;

endmodule
