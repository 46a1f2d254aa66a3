`timescale 1ns / 1ps

module tb_controls;
    logic [6:0]  code;
    logic [16:0] sb;
    logic [8:0]  fb;
    logic [3:0]  pa, pab, pb, pbb;
    logic [15:0] w, wb;

    dac_decode dac (.code(code), .sb(sb), .fb(fb));
    pi_decode pi (.code(code), .pa(pa), .pab(pab), .pb(pb), .pbb(pbb), .w(w), .wb(wb));

    initial begin
        for (int k = 0; k < 128; k++) begin
            code = k[6:0];
            #1;
            $display("%0d %b %b %b %b %b %b %b %b", k, sb, fb, pa, pab, pb, pbb, w, wb);
        end
        $finish;
    end
endmodule
