`timescale 1ns / 1ps

module regs #(
    parameter logic [6:0] PRESET_CODE = 7'd121,
    parameter logic [6:0] PRESET_TRIM = 7'd64,
    parameter logic [4:0] PRESET_HTRIM = 5'd16,
    parameter logic [4:0] PRESET_DTRIM = 5'd16,
    parameter logic [7:0] PRESET_WINDOW = 8'd64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        we,
    input  logic [7:0]  status,
    input  logic [6:0]  code,
    output logic [7:0]  rdata,
    output logic [6:0]  pi_code,
    output logic [1:0]  band,
    output logic [6:0]  trim,
    output logic [4:0]  htrim,
    output logic [4:0]  dtrim,
    output logic [2:0]  mode,
    output logic [3:0]  step_count,
    output logic [7:0]  slew_count,
    output logic [7:0]  lock_window,
    output logic        hold,
    output logic        bypass,
    output logic [6:0]  bypass_code,
    output logic [11:0] start_wait
);

    localparam logic [3:0] PI_CODE     = 4'h0;
    localparam logic [3:0] BAND        = 4'h1;
    localparam logic [3:0] TRIM        = 4'h2;
    localparam logic [3:0] STEP        = 4'h3;
    localparam logic [3:0] SLEW        = 4'h4;
    localparam logic [3:0] WINDOW      = 4'h5;
    localparam logic [3:0] CONTROL     = 4'h6;
    localparam logic [3:0] BYPASS_CODE = 4'h7;
    localparam logic [3:0] WAIT_LOW    = 4'h8;
    localparam logic [3:0] WAIT_HIGH   = 4'h9;
    localparam logic [3:0] CODE        = 4'hA;
    localparam logic [3:0] STATUS      = 4'hB;
    localparam logic [3:0] DETECT      = 4'hC;
    localparam logic [3:0] HTRIM       = 4'hD;
    localparam logic [3:0] DTRIM       = 4'hE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pi_code     <= 7'd0;
            band        <= 2'd0;
            trim        <= PRESET_TRIM;
            htrim       <= PRESET_HTRIM;
            dtrim       <= PRESET_DTRIM;
            mode        <= 3'd0;
            step_count  <= 4'd8;
            slew_count  <= 8'd32;
            lock_window <= PRESET_WINDOW;
            hold        <= 1'b0;
            bypass      <= 1'b0;
            bypass_code <= PRESET_CODE;
            start_wait  <= 12'd4;
        end else if (we) begin
            case (addr)
                PI_CODE:     pi_code               <= wdata[6:0];
                BAND:        band                  <= wdata[1:0];
                TRIM:        trim                  <= wdata[6:0];
                STEP:        step_count            <= wdata[3:0];
                SLEW:        slew_count            <= wdata;
                WINDOW:      lock_window           <= wdata;
                CONTROL:     {bypass, hold}        <= wdata[1:0];
                BYPASS_CODE: bypass_code           <= wdata[6:0];
                WAIT_LOW:    start_wait[7:0]       <= wdata;
                WAIT_HIGH:   start_wait[11:8]      <= wdata[3:0];
                DETECT:      mode                  <= wdata[2:0];
                HTRIM:       htrim                 <= wdata[4:0];
                DTRIM:       dtrim                 <= wdata[4:0];
                default: ;
            endcase
        end
    end

    logic [7:0] wait_low;
    logic [7:0] wait_high;

    assign wait_low  = start_wait[7:0];
    assign wait_high = {4'd0, start_wait[11:8]};

    always_comb begin
        case (addr)
            PI_CODE:     rdata = {1'b0, pi_code};
            BAND:        rdata = {6'd0, band};
            TRIM:        rdata = {1'b0, trim};
            STEP:        rdata = {4'd0, step_count};
            SLEW:        rdata = slew_count;
            WINDOW:      rdata = lock_window;
            CONTROL:     rdata = {6'd0, bypass, hold};
            BYPASS_CODE: rdata = {1'b0, bypass_code};
            WAIT_LOW:    rdata = wait_low;
            WAIT_HIGH:   rdata = wait_high;
            CODE:        rdata = {1'b0, code};
            STATUS:      rdata = status;
            DETECT:      rdata = {5'd0, mode};
            HTRIM:       rdata = {3'd0, htrim};
            DTRIM:       rdata = {3'd0, dtrim};
            default:     rdata = 8'd0;
        endcase
    end

endmodule
