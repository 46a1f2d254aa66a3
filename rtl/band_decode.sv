`timescale 1ns / 1ps

module band_decode (
    input  logic [1:0] band,
    output logic [3:1] bt
);

    assign bt[1] = (band >= 2'd1);
    assign bt[2] = (band >= 2'd2);
    assign bt[3] = (band == 2'd3);

endmodule
