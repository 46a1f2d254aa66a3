`timescale 1ns / 1ps

module habqdll_logic #(
    parameter logic [6:0] PRESET_CODE = 7'd121,
    parameter logic [1:0] PRESET_BAND = 2'd0,
    parameter logic       PRESET_REGULATOR = 1'b0,
    parameter logic [6:0] PRESET_TRIM = 7'd64,
    parameter logic [4:0] PRESET_HTRIM = 5'd16,
    parameter logic [4:0] PRESET_DTRIM = 5'd16,
    parameter logic [7:0] PRESET_WINDOW = 8'd64
) (
    input  logic        CKDIV,
    input  logic        RST_N,
    input  logic        CMP,
    input  logic        S45,
    input  logic        S135,
    input  logic [3:0]  REG_ADDR,
    input  logic [7:0]  REG_WDATA,
    input  logic        REG_WE,
    output logic [6:0]  DAC,
    output logic [16:0] SB,
    output logic [8:0]  FB,
    output logic [3:1]  BT,
    output logic [6:0]  TRIM,
    output logic        TMODE,
    output logic [2:0]  LS,
    output logic [2:0]  RS,
    output logic        DM,
    output logic [4:0]  HTRIM,
    output logic [4:0]  DTRIM,
    output logic        LDO_EN,
    output logic [6:0]  PI,
    output logic [3:0]  PA,
    output logic [3:0]  PAB,
    output logic [3:0]  PB,
    output logic [3:0]  PBB,
    output logic [15:0] W,
    output logic [15:0] WB,
    output logic        LOCK,
    output logic        ERROR,
    output logic [7:0]  REG_RDATA
);

    logic [1:0]  band_reg;
    logic [3:0]  step_count;
    logic [7:0]  slew_count;
    logic [7:0]  lock_window;
    logic        hold;
    logic        hold_loop;
    logic [2:0]  mode;
    logic        bypass;
    logic [6:0]  bypass_code;
    logic [11:0] start_wait;
    logic [11:0] start_count;
    logic [6:0]  code;
    logic        tracking;
    logic        integrator_lock;
    logic [1:0]  band;
    logic [7:0]  status;

    regs #(
        .PRESET_CODE(PRESET_CODE),
        .PRESET_TRIM(PRESET_TRIM),
        .PRESET_HTRIM(PRESET_HTRIM),
        .PRESET_DTRIM(PRESET_DTRIM),
        .PRESET_WINDOW(PRESET_WINDOW)
    ) registers (
        .clk         (CKDIV),
        .rst_n       (RST_N),
        .addr        (REG_ADDR),
        .wdata       (REG_WDATA),
        .we          (REG_WE),
        .status      (status),
        .code        (DAC),
        .rdata       (REG_RDATA),
        .pi_code     (PI),
        .band        (band_reg),
        .trim        (TRIM),
        .htrim       (HTRIM),
        .dtrim       (DTRIM),
        .mode        (mode),
        .step_count  (step_count),
        .slew_count  (slew_count),
        .lock_window (lock_window),
        .hold        (hold),
        .bypass      (bypass),
        .bypass_code (bypass_code),
        .start_wait  (start_wait)
    );

    // regulator start
    // a closed-loop run that starts from a preset VREG sets PRESET_REGULATOR, so reset keeps the regulator on
    always_ff @(posedge CKDIV or negedge RST_N) begin
        if (!RST_N) begin
            start_count <= 12'd0;
            LDO_EN      <= PRESET_REGULATOR;
        end else if (!LDO_EN) begin
            if (start_count + 12'd1 >= start_wait) begin
                LDO_EN <= 1'b1;
            end else begin
                start_count <= start_count + 12'd1;
            end
        end
    end

    // every detector mode but normal (the unused code 7 included) holds the code
    assign hold_loop = hold || (mode != 3'd0);

    // bypass keeps the integrator loaded, so leaving it starts acquire from the bypass code
    integrator #(
        .PRESET_CODE(PRESET_CODE)
    ) loop_integrator (
        .clk         (CKDIV),
        .rst_n       (RST_N),
        .enable      (LDO_EN),
        .hold        (hold_loop),
        .load        (bypass),
        .load_code   (bypass_code),
        .cmp         (CMP),
        .step_count  (step_count),
        .slew_count  (slew_count),
        .lock_window (lock_window),
        .code        (code),
        .tracking    (tracking),
        .lock        (integrator_lock)
    );

    assign DAC   = bypass ? bypass_code : code;
    assign band  = bypass ? band_reg : PRESET_BAND;
    assign LOCK  = integrator_lock;
    assign ERROR = 1'b0;

    assign status = {1'b0, S135, S45, CMP, LDO_EN, tracking, ERROR, LOCK};

    // decoders
    dac_decode dac_selects (
        .code (DAC),
        .sb   (SB),
        .fb   (FB)
    );

    detect_decode detector_selects (
        .mode  (mode),
        .ls    (LS),
        .rs    (RS),
        .dm    (DM),
        .tmode (TMODE)
    );

    band_decode band_selects (
        .band (band),
        .bt   (BT)
    );

    pi_decode pi_selects (
        .code (PI),
        .pa   (PA),
        .pab  (PAB),
        .pb   (PB),
        .pbb  (PBB),
        .w    (W),
        .wb   (WB)
    );

endmodule
