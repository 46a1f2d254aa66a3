`timescale 1ns / 1ps

module tb_integrator;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       hold = 1'b0;
    logic       load = 1'b0;
    logic [6:0] load_code = 7'd0;
    logic       cmp = 1'b0;
    logic [3:0] step_count = 4'd4;
    logic [7:0] slew_count = 8'd16;
    logic [7:0] lock_window = 8'd64;
    logic [6:0] code;
    logic       tracking;
    logic       lock;
    int         failures = 0;
    int         updates = 0;

    integrator #(.PRESET_CODE(7'd121)) dut (.*);

    always #2.5 clk = ~clk;

    task automatic update(input logic decision);
        @(negedge clk);
        cmp = decision;
        @(posedge clk);
        #1;
        updates++;
    endtask

    task automatic expect_state(input logic [6:0] expected_code, input logic expected_tracking,
                                input string label);
        if (code !== expected_code || tracking !== expected_tracking) begin
            failures++;
            $display("FAIL %s: code %0d tracking %b, expected %0d %b", label, code, tracking,
                     expected_code, expected_tracking);
        end
    endtask

    task automatic run(input logic decision, input int count, input logic [6:0] expected_code,
                       input string label);
        for (int k = 0; k < count; k++) update(decision);
        expect_state(expected_code, 1'b1, label);
    endtask

    task automatic reload(input logic [6:0] value);
        @(negedge clk);
        load = 1'b1;
        load_code = value;
        @(posedge clk);
        #1 load = 1'b0;
    endtask

    initial begin
        // reset and idle
        #0.5 rst_n = 1'b0;
        #1 expect_state(7'd121, 1'b0, "preset");
        #10 rst_n = 1'b1;
        update(1'b1);
        expect_state(7'd121, 1'b0, "disabled");
        enable = 1'b1;

        // acquire steps every update
        for (int k = 0; k < 5; k++) update(1'b1);
        expect_state(7'd116, 1'b0, "acquire down");
        update(1'b0);
        expect_state(7'd117, 1'b0, "first reversal");
        update(1'b1);
        update(1'b0);
        expect_state(7'd117, 1'b0, "third reversal");
        update(1'b1);
        expect_state(7'd116, 1'b1, "fourth reversal enters track");

        // track steps on every fourth equal decision, then every update after sixteen
        run(1'b0, 3, 7'd116, "three equal decisions");
        run(1'b0, 1, 7'd117, "fourth equal decision");
        run(1'b0, 3, 7'd117, "seven equal decisions");
        run(1'b0, 1, 7'd118, "eighth equal decision");
        run(1'b0, 7, 7'd119, "fifteen equal decisions");
        run(1'b0, 1, 7'd120, "sixteenth equal decision");
        run(1'b0, 1, 7'd121, "seventeenth equal decision");
        run(1'b0, 1, 7'd122, "eighteenth equal decision");

        // top clamp
        run(1'b0, 10, 7'd127, "top clamp");

        // a reversal restarts the count
        run(1'b1, 3, 7'd127, "three down after reversal");
        run(1'b0, 3, 7'd127, "three up after reversal");
        run(1'b1, 4, 7'd126, "four down after reversal");

        // lock window
        lock_window = 8'd8;
        reload(7'd64);
        for (int k = 0; k < 5; k++) update(k[0]);
        expect_state(7'd65, 1'b1, "dither into track");
        for (int k = 1; k < 8; k++) update(k[0]);
        if (lock !== 1'b0) begin
            failures++;
            $display("FAIL lock before the window closes");
        end
        update(1'b1);
        if (lock !== 1'b1) begin
            failures++;
            $display("FAIL lock after eight updates within two codes");
        end

        // hold freezes the code and keeps lock
        hold = 1'b1;
        for (int k = 0; k < 40; k++) update(1'b1);
        if (code !== 7'd65 || lock !== 1'b1) begin
            failures++;
            $display("FAIL hold: code %0d lock %b", code, lock);
        end
        hold = 1'b0;

        // a held lock follows its anchor one code a window and falls once the walk outruns it
        begin
            int fell;
            fell = -1;
            for (int k = 0; k < 20; k++) begin
                update(1'b1);
                if (lock === 1'b1 && ((code > dut.anchor) ? code - dut.anchor : dut.anchor - code) > 4) begin
                    failures++;
                    $display("FAIL lock held at code %0d, anchor %0d", code, dut.anchor);
                end
                if (lock !== 1'b1 && fell < 0) fell = k;
            end
            if (fell < 0 || code !== 7'd55) begin
                failures++;
                $display("FAIL lock loss: code %0d lock %b", code, lock);
            end else if (fell < 12) begin
                failures++;
                $display("FAIL lock fell on update %0d, before the walk left 4 codes of a following anchor", fell);
            end
        end

        // bottom clamp in acquire
        reload(7'd1);
        expect_state(7'd1, 1'b0, "load enters acquire");
        update(1'b1);
        update(1'b1);
        expect_state(7'd0, 1'b0, "bottom clamp");

        // a step count of one moves on every decision
        step_count = 4'd1;
        reload(7'd10);
        for (int k = 0; k < 5; k++) update(k[0]);
        run(1'b0, 3, 7'd14, "unit step count");

        $display("updates = %0d", updates);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
