`timescale 1ns / 1ps

module tb_decode;

    logic [6:0]  code;
    logic [16:0] sb;
    logic [8:0]  fb;
    logic [16:0] sb_on;
    logic [8:0]  fb_on;
    logic [3:0]  pa, pab, pb, pbb;
    logic [15:0] w, wb;
    logic [1:0]  band;
    logic [3:1]  bt;
    int          failures = 0;
    int          checked = 0;

    dac_decode dac_selects (.code(code), .sb(sb), .fb(fb));
    pi_decode pi_selects (.code(code), .pa(pa), .pab(pab), .pb(pb), .pbb(pbb), .w(w), .wb(wb));
    band_decode band_selects (.band(band), .bt(bt));

    assign sb_on = ~sb;
    assign fb_on = ~fb;

    function automatic int lowest_one(input logic [16:0] value);
        for (int k = 0; k < 17; k++) if (value[k]) return k;
        return -1;
    endfunction

    // position in sixteenths of a tap step, read back from the selects alone
    function automatic int dac_position(input logic [16:0] closed_taps, input logic [8:0] closed_nodes);
        int low_tap;
        int node;
        low_tap = lowest_one(closed_taps);
        node = lowest_one({8'd0, closed_nodes});
        if (low_tap[0]) return 8 * (low_tap + 1) - node;
        return 8 * low_tap + node;
    endfunction

    function automatic int pi_position(input logic [3:0] pa_value, input logic [3:0] pb_value,
                                       input logic [15:0] w_value);
        int a_tap;
        int b_tap;
        int on_b;
        a_tap = 2 * lowest_one({13'd0, pa_value});
        b_tap = 2 * lowest_one({13'd0, pb_value}) + 1;
        on_b = $countones(w_value);
        if (b_tap == a_tap + 1) return 16 * a_tap + on_b;
        if (b_tap == a_tap - 1 || (a_tap == 0 && b_tap == 7)) return 16 * b_tap + (16 - on_b);
        return -1000;
    endfunction

    task automatic fail(input string label);
        failures++;
        $display("FAIL code %0d: %s (sb %b fb %b pa %b pb %b w %b)", code, label, sb, fb, pa, pb, w);
    endtask

    initial begin
        for (int value = 0; value < 128; value++) begin
            code = value[6:0];
            #1;
            checked++;

            // reference DAC selects
            if ($countones(sb_on) != 2) fail("not exactly two coarse switches");
            if ($countones(fb_on) != 1) fail("not exactly one fine switch");
            if (lowest_one(sb_on) != value / 8) fail("coarse segment");
            if (sb[lowest_one(sb_on) + 1] !== 1'b0) fail("coarse switches not adjacent");
            if (dac_position(sb_on, fb_on) != value) fail("reference position");

            // interpolator selects
            if ($countones(pa) != 1 || $countones(pb) != 1) fail("phase select not one-hot");
            if (pab !== ~pa || pbb !== ~pb || wb !== ~w) fail("complement");
            if (w !== (16'hffff >> (16 - $countones(w))) && w !== 16'h0000) fail("slices not a thermometer");
            if (pi_position(pa, pb, w) != value) fail("interpolated phase");
        end

        // band thermometer
        for (int value = 0; value < 4; value++) begin
            band = value[1:0];
            #1;
            if (bt !== 3'((1 << value) - 1)) begin
                failures++;
                $display("FAIL band %0d: bt %b", value, bt);
            end
        end

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
