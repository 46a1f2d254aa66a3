`timescale 1ns / 1ps

module tb_logic #(
    parameter logic [6:0] PRESET_CODE = 7'd121,
    parameter logic [1:0] PRESET_BAND = 2'd0,
    parameter logic [6:0] PRESET_TRIM = 7'd64,
    parameter logic [4:0] PRESET_HTRIM = 5'd16,
    parameter logic [4:0] PRESET_DTRIM = 5'd16,
    parameter logic [7:0] PRESET_WINDOW = 8'd64
);

    logic        CKDIV = 1'b0;
    logic        RST_N = 1'b1;
    logic        CMP = 1'b1;
    logic        S45 = 1'b0;
    logic        S135 = 1'b1;
    logic [3:0]  REG_ADDR = 4'd0;
    logic [7:0]  REG_WDATA = 8'd0;
    logic        REG_WE = 1'b0;
    logic [6:0]  DAC;
    logic [16:0] SB;
    logic [8:0]  FB;
    logic [3:1]  BT;
    logic [6:0]  TRIM;
    logic        TMODE;
    logic [2:0]  LS, RS;
    logic        DM;
    logic [4:0]  HTRIM, DTRIM;
    logic        LDO_EN;
    logic [6:0]  PI;
    logic [3:0]  PA, PAB, PB, PBB;
    logic [15:0] W, WB;
    logic        LOCK;
    logic        ERROR;
    logic [7:0]  REG_RDATA;
    int          failures = 0;

    habqdll_logic #(.PRESET_CODE(PRESET_CODE), .PRESET_BAND(PRESET_BAND), .PRESET_TRIM(PRESET_TRIM),
                    .PRESET_HTRIM(PRESET_HTRIM), .PRESET_DTRIM(PRESET_DTRIM),
                    .PRESET_WINDOW(PRESET_WINDOW)) dut (.*);

    // LS, RS, DM, TMODE expected for each detector mode, and whether the loop runs
    logic [8:0] detector_table [8] = '{
        {3'b001, 3'b010, 1'b0, 1'b0, 1'b1},
        {3'b010, 3'b001, 1'b0, 1'b0, 1'b0},
        {3'b010, 3'b100, 1'b0, 1'b0, 1'b0},
        {3'b001, 3'b010, 1'b1, 1'b0, 1'b0},
        {3'b100, 3'b010, 1'b1, 1'b0, 1'b0},
        {3'b001, 3'b010, 1'b0, 1'b1, 1'b0},
        {3'b010, 3'b001, 1'b0, 1'b1, 1'b0},
        {3'b001, 3'b010, 1'b0, 1'b0, 1'b0}
    };

    always #2.5 CKDIV = ~CKDIV;

    task automatic check(input logic condition, input string label);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s (DAC %0d BT %b LDO_EN %b LOCK %b)", label, DAC, BT, LDO_EN, LOCK);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge CKDIV);
        REG_ADDR = address;
        REG_WDATA = data;
        REG_WE = 1'b1;
        @(posedge CKDIV);
        #1 REG_WE = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        REG_ADDR = address;
        #0.1 data = REG_RDATA;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge CKDIV);
        #1;
    endtask

    logic [7:0] value;

    initial begin
        // reset state
        #0.5 RST_N = 1'b0;
        #1;
        check(^{DAC, SB, FB, BT, TRIM, TMODE, LS, RS, DM, HTRIM, DTRIM, LDO_EN, PI, PA, PAB, PB, PBB, W, WB, LOCK, ERROR,
                REG_RDATA} !== 1'bx, "unknown output in reset");
        check(DAC == PRESET_CODE, "preset code");
        check(BT == 3'((1 << PRESET_BAND) - 1), "preset band");
        check(!LDO_EN && !LOCK && !ERROR && !TMODE, "controls in reset");
        check(TRIM == PRESET_TRIM && HTRIM == PRESET_HTRIM && DTRIM == PRESET_DTRIM && PI == 7'd0,
              "trim and interpolator reset values");
        check(LS == 3'b001 && RS == 3'b010 && !DM, "normal detector mode in reset");
        read(4'h5, value);
        check(value == PRESET_WINDOW, "lock window reset value");
        cycles(3);
        check(DAC == PRESET_CODE && !LDO_EN, "held in reset");

        // regulator start after four cycles, then acquire
        @(negedge CKDIV) RST_N = 1'b1;
        cycles(3);
        check(!LDO_EN && DAC == PRESET_CODE, "still waiting");
        cycles(1);
        check(LDO_EN && DAC == PRESET_CODE, "regulator enabled");
        cycles(2);
        check(DAC == PRESET_CODE - 7'd2, "acquire steps down on CMP high");

        // registers read back
        write(4'h0, 8'h35);
        write(4'h2, 8'h65);
        write(4'hD, 8'hf3);
        write(4'hE, 8'h05);
        write(4'h5, 8'h20);
        write(4'h9, 8'hf3);
        read(4'h0, value);
        check(value == 8'h35 && PI == 7'h35, "interpolator code");
        read(4'h2, value);
        check(value == 8'h65 && TRIM == 7'h65, "trim code");
        read(4'hD, value);
        check(value == 8'h13 && HTRIM == 5'h13, "half-line trim");
        read(4'hE, value);
        check(value == 8'h05 && DTRIM == 5'h05, "duty trim");
        read(4'h5, value);
        check(value == 8'h20, "lock window");
        read(4'h9, value);
        check(value == 8'h03, "start wait high bits");
        read(4'hA, value);
        check(value == {1'b0, DAC}, "code readback");
        read(4'hB, value);
        check(value[3] && value[4] && !value[5] && value[6], "status bits");
        read(4'hF, value);
        check(value == 8'h00, "unused address");

        // bypass takes code and band from registers
        write(4'h7, 8'd40);
        write(4'h1, 8'd2);
        write(4'h6, 8'h02);
        cycles(1);
        check(DAC == 7'd40 && BT == 3'b011, "bypass code and band");
        cycles(5);
        check(DAC == 7'd40, "bypass holds the code");

        // leaving bypass acquires from the bypass code
        CMP = 1'b0;
        write(4'h6, 8'h00);
        check(BT == 3'((1 << PRESET_BAND) - 1), "band back to the preset");
        cycles(3);
        check(DAC == 7'd43, "acquire from the bypass code");

        // hold
        write(4'h6, 8'h01);
        value = {1'b0, DAC};
        cycles(5);
        check(DAC == value[6:0], "hold freezes the code");
        write(4'h6, 8'h00);

        // detector modes, each holding the code except normal
        for (int mode = 7; mode >= 0; mode--) begin
            write(4'hC, 8'(mode));
            value = {1'b0, DAC};
            cycles(3);
            check({LS, RS, DM, TMODE} == detector_table[mode][8:1], $sformatf("detector mode %0d selects", mode));
            check((DAC != value[6:0]) == detector_table[mode][0], $sformatf("detector mode %0d loop", mode));
            read(4'hC, value);
            check(value == 8'(mode), $sformatf("detector mode %0d readback", mode));
        end

        // asynchronous reset returns the preset
        #1.2 RST_N = 1'b0;
        #0.1;
        check(DAC == PRESET_CODE && !LDO_EN && PI == 7'd0 && TRIM == PRESET_TRIM && HTRIM == PRESET_HTRIM,
              "asynchronous reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
