`timescale 1ns / 1ps

module detect_decode (
    input  logic [2:0] mode,
    output logic [2:0] ls,
    output logic [2:0] rs,
    output logic       dm,
    output logic       tmode
);

    localparam logic [2:0] NORMAL      = 3'd0;
    localparam logic [2:0] SWAP        = 3'd1;
    localparam logic [2:0] HALF_LINE   = 3'd2;
    localparam logic [2:0] DUTY_L      = 3'd3;
    localparam logic [2:0] DUTY_P4     = 3'd4;
    localparam logic [2:0] OFFSET      = 3'd5;
    localparam logic [2:0] OFFSET_SWAP = 3'd6;

    // sources: bit 0 L/LB, bit 1 P2/P6, bit 2 P4/P0
    // duty modes keep RS at P2/P6 so that every tap sees its normal load while the rf rails are held
    always_comb begin
        ls    = 3'b001;
        rs    = 3'b010;
        dm    = 1'b0;
        tmode = 1'b0;
        case (mode)
            SWAP: begin
                ls = 3'b010;
                rs = 3'b001;
            end
            HALF_LINE: begin
                ls = 3'b010;
                rs = 3'b100;
            end
            DUTY_L: begin
                dm = 1'b1;
            end
            DUTY_P4: begin
                ls = 3'b100;
                dm = 1'b1;
            end
            OFFSET: begin
                tmode = 1'b1;
            end
            OFFSET_SWAP: begin
                ls    = 3'b010;
                rs    = 3'b001;
                tmode = 1'b1;
            end
            NORMAL: ;
            default: ;
        endcase
    end

endmodule
