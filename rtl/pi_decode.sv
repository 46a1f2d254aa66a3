`timescale 1ns / 1ps

module pi_decode (
    input  logic [6:0]  code,
    output logic [3:0]  pa,
    output logic [3:0]  pab,
    output logic [3:0]  pb,
    output logic [3:0]  pbb,
    output logic [15:0] w,
    output logic [15:0] wb
);

    logic [2:0] octant;
    logic [3:0] fine;
    logic [1:0] a_select;
    logic [1:0] b_select;
    logic [4:0] on_b;

    assign octant = code[6:4];
    assign fine   = code[3:0];

    // bus A carries P(o) for even o and P(o+1) for odd o, bus B the odd tap beside it
    assign a_select = octant[2:1] + {1'b0, octant[0]};
    assign b_select = octant[2:1];

    // slices on bus B
    assign on_b = octant[0] ? (5'd16 - {1'b0, fine}) : {1'b0, fine};

    assign pa = 4'b1 << a_select;
    assign pb = 4'b1 << b_select;

    always_comb begin
        for (int k = 0; k < 16; k++) begin
            w[k] = (k < 32'(on_b));
        end
    end

    assign pab = ~pa;
    assign pbb = ~pb;
    assign wb  = ~w;

endmodule
