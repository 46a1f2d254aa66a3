`timescale 1ns / 1ps

module sequencer #(
    parameter logic [3:0] PRESET_STATE = 4'd0,
    parameter logic [6:0] PRESET_CODE = 7'd121,
    parameter logic [1:0] PRESET_BAND = 2'd0,
    parameter logic       PRESET_REGULATOR = 1'b0,
    parameter logic [6:0] PRESET_TRIM = 7'd64,
    parameter logic [4:0] PRESET_HTRIM = 5'd16,
    parameter logic [4:0] PRESET_DTRIM = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       s45,
    input  logic       s135,
    input  logic       hold,
    input  logic       test_mode,
    input  logic       bypass,
    input  logic [6:0] bypass_code,
    input  logic [1:0] bypass_band,
    input  logic [7:0] start_wait,
    input  logic [4:0] skip,
    input  logic [6:0] code,
    input  logic       tracking,
    input  logic [6:0] wdata,
    input  logic       trim_write,
    input  logic       offset_write,
    input  logic       htrim_write,
    input  logic       dtrim_write,
    output logic [3:0] state,
    output logic [1:0] band,
    output logic       ldo_en,
    output logic       error,
    output logic       restarted,
    output logic       calibrating,
    output logic [2:0] mode,
    output logic       run,
    output logic       freeze,
    output logic       load,
    output logic [6:0] load_code,
    output logic [6:0] trim,
    output logic [6:0] offset,
    output logic [4:0] htrim,
    output logic [4:0] dtrim,
    output logic [6:0] trim_out,
    output logic [4:0] htrim_out,
    output logic [4:0] dtrim_out,
    output logic       in_track
);

    // states
    localparam logic [3:0] REGULATOR_UP   = 4'd0;
    localparam logic [3:0] OFFSET_TRIM    = 4'd1;
    localparam logic [3:0] BAND_SEARCH    = 4'd2;
    localparam logic [3:0] ACQUIRE        = 4'd3;
    localparam logic [3:0] SWAP_TRIM      = 4'd4;
    localparam logic [3:0] HALF_LINE_TRIM = 4'd5;
    localparam logic [3:0] DUTY_TRIM      = 4'd6;
    localparam logic [3:0] HARMONIC_CHECK = 4'd7;
    localparam logic [3:0] TRACK          = 4'd8;
    localparam logic [3:0] BYPASS         = 4'd9;

    // detector modes
    localparam logic [2:0] NORMAL      = 3'd0;
    localparam logic [2:0] SWAP        = 3'd1;
    localparam logic [2:0] HALF_LINE   = 3'd2;
    localparam logic [2:0] DUTY_L      = 3'd3;
    localparam logic [2:0] DUTY_P4     = 3'd4;
    localparam logic [2:0] OFFSET      = 3'd5;
    localparam logic [2:0] OFFSET_SWAP = 3'd6;

    // calibration still owed after the next acquire
    localparam logic [1:0] OWE_SWAP  = 2'd0;
    localparam logic [1:0] OWE_LINES = 2'd1;
    localparam logic [1:0] OWE_NONE  = 2'd2;

    // skip bits
    localparam int SKIP_OFFSET    = 0;
    localparam int SKIP_SWAP      = 1;
    localparam int SKIP_HALF_LINE = 2;
    localparam int SKIP_DUTY      = 3;
    localparam int SKIP_HARMONIC  = 4;

    // guard codes
    localparam logic [6:0] FAST_GUARD = 7'd121;
    localparam logic [6:0] SLOW_GUARD = 7'd6;

    // decisions ignored before a vote, on top of those taken while it starts (two for the first trial of
    // a search, else one); four in all after a code, band or mode change settle the largest band-search
    // swing to 0.014 of a trim step at 4 GHz through the filter's 0.7 and 1.9 ns of the tt fit
    localparam logic [4:0] SETTLE_TRIM = 5'd0;
    localparam logic [4:0] SETTLE_LINE = 5'd2;
    localparam logic [4:0] SETTLE_MODE = 5'd2;
    localparam logic [4:0] SETTLE_CODE = 5'd3;
    localparam logic [4:0] SETTLE_SAMPLER = 5'd0;

    // decisions a vote
    localparam logic [4:0] VOTES = 5'd8;

    localparam logic [9:0] ACQUIRE_LIMIT = 10'd511;
    localparam logic [5:0] HANDOVER_COUNT = 6'd16;
    localparam logic [5:0] PINNED_COUNT = 6'd32;

    logic [1:0]  s45_sync;
    logic [1:0]  s135_sync;
    logic [1:0]  phase;
    logic [1:0]  owed;
    logic [13:0] wait_count;
    logic [9:0]  acquire_count;
    logic [6:0]  acquire_code;
    logic [1:0]  acquire_band;
    logic [5:0]  edge_count;
    logic [6:0]  first_code;
    logic [6:0]  duty_reference;
    logic        escaping;

    logic        loop_state;
    logic        advance;
    logic        outward;
    logic        handover;
    logic        pinned;
    logic        clean;

    logic        search_start;
    logic        search_busy;
    logic [6:0]  search_code;
    logic [6:0]  trial_code;
    logic        trim_override;
    logic [6:0]  trim_value;
    logic        htrim_override;
    logic        dtrim_override;
    logic [2:0]  search_width;
    logic        search_rising;
    logic [4:0]  search_settle;

    logic        vote_start;
    logic        vote_ready;
    logic        vote_high;
    logic [4:0]  vote_settle;

    logic [6:0]  mean;
    logic signed [8:0] swap_move;
    logic signed [8:0] swap_half;
    logic signed [8:0] swap_trim;
    logic [6:0]  window_base;
    logic        search_at_end;
    logic        at_offset;

    // false-lock sampler inputs come from flops clocked by L
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s45_sync  <= 2'b00;
            s135_sync <= 2'b00;
        end else begin
            s45_sync  <= {s45_sync[0], s45};
            s135_sync <= {s135_sync[0], s135};
        end
    end

    assign clean = !s45_sync[1] && !s135_sync[1];

    // freeze
    assign loop_state = (state == ACQUIRE) || (state == HARMONIC_CHECK) || (state == TRACK);
    assign freeze     = hold || (test_mode && loop_state);
    assign advance    = !freeze && !error;
    assign run        = loop_state && !error;
    assign in_track   = (state == TRACK) && !error;

    // range ends
    assign outward  = (code == 7'd127 && !cmp) || (code == 7'd0 && cmp);
    assign handover = outward && edge_count == HANDOVER_COUNT - 6'd1
                      && ((code == 7'd127 && band != 2'd0) || (code == 7'd0 && band != 2'd3));
    assign pinned   = outward && edge_count == PINNED_COUNT - 6'd1;

    // search setup of each state and phase
    always_comb begin
        search_width  = 3'd7;
        search_rising = 1'b1;
        search_settle = SETTLE_TRIM;
        if (state == HALF_LINE_TRIM) begin
            search_width  = 3'd5;
            search_rising = 1'b0;
            search_settle = SETTLE_LINE;
        end else if (state == DUTY_TRIM && phase == 2'd2) begin
            search_width  = 3'd5;
            search_settle = SETTLE_LINE;
        end else if (state == SWAP_TRIM && phase == 2'd0) begin
            search_width  = 3'd2;
        end
    end

    search trim_search (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (search_start),
        .enable       (advance),
        .width        (search_width),
        .rising       (search_rising),
        .settle_first (SETTLE_MODE),
        .settle       (search_settle),
        .count        (VOTES),
        .cmp          (cmp),
        .busy         (search_busy),
        .code         (search_code),
        .trial_code   (trial_code)
    );

    assign vote_settle = (state == BAND_SEARCH) ? SETTLE_CODE : SETTLE_SAMPLER;

    vote check (
        .clk    (clk),
        .rst_n  (rst_n),
        .start  (vote_start),
        .enable (advance),
        .settle (vote_settle),
        .count  (VOTES),
        .sample ((state == BAND_SEARCH) ? cmp : clean),
        .ready  (vote_ready),
        .high   (vote_high)
    );

    assign search_at_end = (search_code == 7'd0) || (search_code == 7'd127);

    // mean of two codes, halves rounded up
    assign mean = (first_code >> 1) + (search_code >> 1) + {6'd0, first_code[0] | search_code[0]};

    // the normal-mode flip at the held code is searched from V0 - 2 to V0 + 1
    assign window_base = (offset < 7'd2) ? 7'd0 : (offset > 7'd125) ? 7'd124 : offset - 7'd2;

    // swap arithmetic: V0 - (Vs - Vn) / 2 with the half rounded toward zero
    assign swap_move = $signed({2'b00, search_code}) - $signed({2'b00, first_code});
    assign swap_half = (swap_move < 0) ? -((-swap_move) >>> 1) : (swap_move >>> 1);
    assign swap_trim = $signed({2'b00, offset}) - swap_half;

    // acquire for the swap trim runs at the offset trim
    assign at_offset = (owed == OWE_SWAP) && !skip[SKIP_SWAP];

    // detector mode and trims driven by the sequencer
    always_comb begin
        calibrating     = !error;
        mode            = NORMAL;
        trim_override   = 1'b0;
        trim_value      = trial_code;
        htrim_override  = 1'b0;
        dtrim_override  = 1'b0;
        case (state)
            OFFSET_TRIM: begin
                mode          = (phase == 2'd0) ? OFFSET : OFFSET_SWAP;
                trim_override = 1'b1;
            end
            BAND_SEARCH: begin
                trim_override = at_offset;
                trim_value    = offset;
            end
            SWAP_TRIM: begin
                mode          = (phase == 2'd0) ? NORMAL : SWAP;
                trim_override = 1'b1;
                if (phase == 2'd0) begin
                    trim_value = window_base + trial_code;
                end
            end
            HALF_LINE_TRIM: begin
                mode           = HALF_LINE;
                htrim_override = 1'b1;
            end
            DUTY_TRIM: begin
                mode          = (phase == 2'd1) ? DUTY_P4 : DUTY_L;
                trim_override = 1'b1;
                if (phase == 2'd2) begin
                    trim_value     = duty_reference;
                    dtrim_override = 1'b1;
                end
            end
            ACQUIRE: begin
                calibrating   = 1'b0;
                trim_override = at_offset;
                trim_value    = offset;
            end
            default: calibrating = 1'b0;
        endcase
        if (error) begin
            trim_override  = 1'b0;
            htrim_override = 1'b0;
            dtrim_override = 1'b0;
        end
    end

    assign trim_out  = trim_override ? trim_value : trim;
    assign htrim_out = htrim_override ? trial_code[4:0] : htrim;
    assign dtrim_out = dtrim_override ? trial_code[4:0] : dtrim;

    // state entries
    task automatic begin_acquire(input logic [6:0] start_code, input logic [1:0] start_band);
        state         <= ACQUIRE;
        band          <= start_band;
        load          <= 1'b1;
        load_code     <= start_code;
        acquire_code  <= start_code;
        acquire_band  <= start_band;
        acquire_count <= 10'd0;
        restarted     <= 1'b0;
        edge_count    <= 6'd0;
    endtask

    // reacquire at the held code after a trim has moved the null
    task automatic reacquire();
        begin_acquire(code, band);
    endtask

    // the shortest-delay preset: band 0 at the fast guard
    task automatic begin_band_search();
        state      <= BAND_SEARCH;
        phase      <= 2'd0;
        band       <= 2'd0;
        owed       <= OWE_SWAP;
        escaping   <= 1'b0;
        load       <= 1'b1;
        load_code  <= FAST_GUARD;
        vote_start <= 1'b1;
        edge_count <= 6'd0;
    endtask

    task automatic begin_search(input logic [3:0] next_state, input logic [1:0] next_phase);
        state        <= next_state;
        phase        <= next_phase;
        search_start <= 1'b1;
    endtask

    // a code at a range end: the neighbouring band from its far guard, or the preset
    task automatic leave_range_end();
        if (handover && code == 7'd0) begin
            band      <= band + 2'd1;
            load      <= 1'b1;
            load_code <= FAST_GUARD;
        end else if (handover) begin
            band      <= band - 2'd1;
            load      <= 1'b1;
            load_code <= SLOW_GUARD;
        end else begin
            begin_band_search();
        end
        edge_count <= 6'd0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= PRESET_STATE;
            band             <= PRESET_BAND;
            ldo_en           <= PRESET_REGULATOR;
            error            <= 1'b0;
            restarted        <= 1'b0;
            phase            <= 2'd0;
            owed             <= OWE_SWAP;
            wait_count       <= 14'd0;
            acquire_count    <= 10'd0;
            acquire_code     <= PRESET_CODE;
            acquire_band     <= PRESET_BAND;
            edge_count       <= 6'd0;
            first_code       <= 7'd0;
            duty_reference   <= 7'd0;
            escaping         <= 1'b0;
            search_start     <= 1'b0;
            vote_start       <= 1'b0;
            load             <= 1'b0;
            load_code        <= PRESET_CODE;
            trim             <= PRESET_TRIM;
            offset           <= PRESET_TRIM;
            htrim            <= PRESET_HTRIM;
            dtrim            <= PRESET_DTRIM;
        end else begin
            ldo_en       <= 1'b1;
            search_start <= 1'b0;
            vote_start   <= 1'b0;
            load         <= 1'b0;

            // port writes; a result of the sequencer in the same cycle comes later and wins
            if (trim_write) begin
                trim <= wdata[6:0];
            end
            if (offset_write) begin
                offset <= wdata[6:0];
            end
            if (htrim_write) begin
                htrim <= wdata[4:0];
            end
            if (dtrim_write) begin
                dtrim <= wdata[4:0];
            end

            // updates at a range end with every decision outward
            if (!run) begin
                edge_count <= 6'd0;
            end else if (advance) begin
                edge_count <= outward ? edge_count + 6'd1 : 6'd0;
            end

            if (error) begin
                // held until reset
            end else if (bypass) begin
                state <= BYPASS;
            end else if (state == BYPASS) begin
                // the integrator was loaded with the bypass code all along
                owed <= OWE_NONE;
                begin_acquire(bypass_code, bypass_band);
            end else if (advance) begin
                case (state)
                    REGULATOR_UP: begin
                        if (wait_count >= {start_wait, 6'd0}) begin
                            if (!skip[SKIP_OFFSET]) begin
                                begin_search(OFFSET_TRIM, 2'd0);
                            end else begin
                                begin_band_search();
                            end
                        end else begin
                            wait_count <= wait_count + 14'd1;
                        end
                    end

                    OFFSET_TRIM: begin
                        if (!search_busy) begin
                            if (search_at_end) begin
                                error <= 1'b1;
                            end else if (phase == 2'd0) begin
                                first_code <= search_code;
                                begin_search(OFFSET_TRIM, 2'd1);
                            end else begin
                                trim   <= mean;
                                offset <= mean;
                                begin_band_search();
                            end
                        end
                    end

                    // cmp high at a code means the tap is early there (more delay needed)
                    BAND_SEARCH: begin
                        if (vote_ready) begin
                            if (phase == 2'd0 && vote_high) begin
                                phase      <= 2'd1;
                                load       <= 1'b1;
                                load_code  <= SLOW_GUARD;
                                vote_start <= 1'b1;
                            end else if (phase == 2'd0 && band == 2'd0) begin
                                // late at the shortest delay: above range
                                error <= 1'b1;
                            end else if (phase == 2'd1 && !vote_high) begin
                                begin_acquire(SLOW_GUARD, band);
                            end else if (band == 2'd3) begin
                                // no band holds the lock point: below range
                                error <= 1'b1;
                            end else begin
                                band       <= band + 2'd1;
                                phase      <= 2'd0;
                                load       <= 1'b1;
                                load_code  <= FAST_GUARD;
                                vote_start <= 1'b1;
                            end
                        end
                    end

                    // a hand-over inside acquire keeps the update count, so that bands that pass the
                    // code back and forth across a gap end in the time-out
                    ACQUIRE: begin
                        acquire_count <= acquire_count + 10'd1;
                        if (handover && escaping && code == 7'd0) begin
                            // the faster band cannot reach the lock that the slower one held only as a harmonic
                            error <= 1'b1;
                        end else if (handover || pinned) begin
                            leave_range_end();
                        end else if (tracking && !load) begin
                            // a load in flight leaves the previous tracking flag up for one cycle
                            edge_count <= 6'd0;
                            if (owed == OWE_SWAP && !skip[SKIP_SWAP]) begin
                                begin_search(SWAP_TRIM, 2'd0);
                            end else if (owed != OWE_NONE && !skip[SKIP_HALF_LINE]) begin
                                begin_search(HALF_LINE_TRIM, 2'd0);
                            end else if (owed != OWE_NONE && !skip[SKIP_DUTY]) begin
                                begin_search(DUTY_TRIM, 2'd0);
                            end else begin
                                owed       <= OWE_NONE;
                                state      <= skip[SKIP_HARMONIC] ? TRACK : HARMONIC_CHECK;
                                vote_start <= 1'b1;
                            end
                        end else if (acquire_count >= ACQUIRE_LIMIT) begin
                            if (restarted) begin
                                error <= 1'b1;
                            end else begin
                                band          <= acquire_band;
                                load          <= 1'b1;
                                load_code     <= acquire_code;
                                acquire_count <= 10'd0;
                                restarted     <= 1'b1;
                                edge_count    <= 6'd0;
                            end
                        end
                    end

                    // a reference at a window end is used as it is, which leaves part of the held
                    // code's distance from the null in the result
                    SWAP_TRIM: begin
                        if (!search_busy) begin
                            if (phase == 2'd0) begin
                                first_code <= window_base + search_code;
                                begin_search(SWAP_TRIM, 2'd1);
                            end else if (search_at_end || swap_trim < 0 || swap_trim > 9'sd127) begin
                                error <= 1'b1;
                            end else begin
                                trim <= swap_trim[6:0];
                                owed        <= OWE_LINES;
                                reacquire();
                            end
                        end
                    end

                    HALF_LINE_TRIM: begin
                        if (!search_busy) begin
                            htrim <= search_code[4:0];
                            if (!skip[SKIP_DUTY]) begin
                                begin_search(DUTY_TRIM, 2'd0);
                            end else begin
                                owed <= OWE_NONE;
                                reacquire();
                            end
                        end
                    end

                    // the buffer term cancels only in the mean of both polarities, so the duty trim
                    // is searched with the comparator trim at that mean
                    DUTY_TRIM: begin
                        if (!search_busy) begin
                            if (phase == 2'd0) begin
                                first_code <= search_code;
                                begin_search(DUTY_TRIM, 2'd1);
                            end else if (phase == 2'd1) begin
                                duty_reference <= mean;
                                begin_search(DUTY_TRIM, 2'd2);
                            end else begin
                                dtrim <= search_code[4:0];
                                phase            <= 2'd0;
                                owed             <= OWE_NONE;
                                reacquire();
                            end
                        end
                    end

                    HARMONIC_CHECK: begin
                        if (handover && escaping && code == 7'd0) begin
                            error <= 1'b1;
                        end else if (handover) begin
                            begin_acquire(code == 7'd0 ? FAST_GUARD : SLOW_GUARD,
                                          code == 7'd0 ? band + 2'd1 : band - 2'd1);
                        end else if (pinned) begin
                            begin_band_search();
                        end else if (vote_ready) begin
                            if (vote_high) begin
                                state      <= TRACK;
                                escaping   <= 1'b0;
                                vote_start <= 1'b1;
                            end else if (band == 2'd0) begin
                                error <= 1'b1;
                            end else begin
                                owed     <= OWE_SWAP;
                                escaping <= 1'b1;
                                begin_acquire(FAST_GUARD, band - 2'd1);
                            end
                        end
                    end

                    TRACK: begin
                        if (handover) begin
                            begin_acquire(code == 7'd0 ? FAST_GUARD : SLOW_GUARD,
                                          code == 7'd0 ? band + 2'd1 : band - 2'd1);
                        end else if (pinned) begin
                            begin_band_search();
                        end else if (vote_ready) begin
                            // the sampler keeps being read in track, and harmonic lock relocks from the preset
                            if (vote_high || skip[SKIP_HARMONIC]) begin
                                vote_start <= 1'b1;
                            end else begin
                                begin_band_search();
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
