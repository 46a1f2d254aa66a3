`timescale 1ns / 1ps

module tb_detect;
    logic [2:0] mode;
    logic [2:0] ls, rs;
    logic       dm, tmode;

    detect_decode decode (.mode(mode), .ls(ls), .rs(rs), .dm(dm), .tmode(tmode));

    initial begin
        for (int k = 0; k < 8; k++) begin
            mode = k[2:0];
            #1;
            $display("%0d %b %b %b %b", k, ls, rs, dm, tmode);
        end
        $finish;
    end
endmodule
