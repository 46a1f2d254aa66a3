`timescale 1ns / 1ps

module dac_decode (
    input  logic [6:0]  code,
    output logic [16:0] sb,
    output logic [8:0]  fb
);

    logic [3:0] segment;
    logic [2:0] fine;
    logic [3:0] tap;

    assign segment = code[6:3];
    assign fine    = code[2:0];

    // the fine string runs from bus E to bus O, so odd segments count from the top
    assign tap = segment[0] ? (4'd8 - {1'b0, fine}) : {1'b0, fine};

    assign sb = ~(17'b11 << segment);
    assign fb = ~(9'b1 << tap);

endmodule
