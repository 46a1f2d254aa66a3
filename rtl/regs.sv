`timescale 1ns / 1ps

module regs #(
    parameter logic [6:0] PRESET_CODE = 7'd121,
    parameter logic [7:0] PRESET_WINDOW = 8'd64,
    parameter logic [4:0] PRESET_SKIP = 5'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    input  logic [7:0]  status,
    input  logic [7:0]  state,
    input  logic [6:0]  code,
    input  logic [6:0]  trim,
    input  logic [6:0]  offset,
    input  logic [4:0]  htrim,
    input  logic [4:0]  dtrim,
    output logic [7:0]  rdata,
    output logic        trim_write,
    output logic        offset_write,
    output logic        htrim_write,
    output logic        dtrim_write,
    output logic [6:0]  pi_code,
    output logic [1:0]  band,
    output logic [2:0]  mode,
    output logic [3:0]  step_count,
    output logic [7:0]  slew_count,
    output logic [7:0]  lock_window,
    output logic        hold,
    output logic        bypass,
    output logic [4:0]  skip,
    output logic [6:0]  bypass_code,
    output logic [7:0]  start_wait
);

    localparam logic [3:0] PI_CODE     = 4'h0;
    localparam logic [3:0] BAND        = 4'h1;
    localparam logic [3:0] TRIM        = 4'h2;
    localparam logic [3:0] STEP        = 4'h3;
    localparam logic [3:0] SLEW        = 4'h4;
    localparam logic [3:0] WINDOW      = 4'h5;
    localparam logic [3:0] CONTROL     = 4'h6;
    localparam logic [3:0] BYPASS_CODE = 4'h7;
    localparam logic [3:0] WAIT        = 4'h8;
    localparam logic [3:0] STATE       = 4'h9;
    localparam logic [3:0] CODE        = 4'hA;
    localparam logic [3:0] STATUS      = 4'hB;
    localparam logic [3:0] DETECT      = 4'hC;
    localparam logic [3:0] HTRIM       = 4'hD;
    localparam logic [3:0] DTRIM       = 4'hE;
    localparam logic [3:0] OFFSET      = 4'hF;

    // port writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pi_code     <= 7'd0;
            band        <= 2'd0;
            mode        <= 3'd0;
            step_count  <= 4'd8;
            slew_count  <= 8'd32;
            lock_window <= PRESET_WINDOW;
            hold        <= 1'b0;
            bypass      <= 1'b0;
            skip        <= PRESET_SKIP;
            bypass_code <= PRESET_CODE;
            start_wait  <= 8'd128;
        end else if (we) begin
            case (addr)
                PI_CODE:     pi_code                <= wdata[6:0];
                BAND:        band                   <= wdata[1:0];
                STEP:        step_count             <= wdata[3:0];
                SLEW:        slew_count             <= wdata;
                WINDOW:      lock_window            <= wdata;
                CONTROL:     {skip, bypass, hold}   <= wdata[6:0];
                BYPASS_CODE: bypass_code            <= wdata[6:0];
                WAIT:        start_wait             <= wdata;
                DETECT:      mode                   <= wdata[2:0];
                default: ;
            endcase
        end
    end

    // the trims are held by the sequencer, which also writes its results into them
    assign trim_write   = we && addr == TRIM;
    assign offset_write = we && addr == OFFSET;
    assign htrim_write  = we && addr == HTRIM;
    assign dtrim_write  = we && addr == DTRIM;

    always_comb begin
        case (addr)
            PI_CODE:     rdata = {1'b0, pi_code};
            BAND:        rdata = {6'd0, band};
            TRIM:        rdata = {1'b0, trim};
            STEP:        rdata = {4'd0, step_count};
            SLEW:        rdata = slew_count;
            WINDOW:      rdata = lock_window;
            CONTROL:     rdata = {1'b0, skip, bypass, hold};
            BYPASS_CODE: rdata = {1'b0, bypass_code};
            WAIT:        rdata = start_wait;
            STATE:       rdata = state;
            CODE:        rdata = {1'b0, code};
            STATUS:      rdata = status;
            DETECT:      rdata = {5'd0, mode};
            HTRIM:       rdata = {3'd0, htrim};
            DTRIM:       rdata = {3'd0, dtrim};
            OFFSET:      rdata = {1'b0, offset};
            default:     rdata = 8'd0;
        endcase
    end

endmodule
