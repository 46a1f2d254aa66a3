`timescale 1ns / 1ps

module habqdll_logic #(
    parameter logic [6:0] PRESET_CODE = 7'd121,
    parameter logic [1:0] PRESET_BAND = 2'd0,
    parameter logic       PRESET_REGULATOR = 1'b0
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
    output logic [5:0]  TRIM,
    output logic        TMODE,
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
        .PRESET_CODE(PRESET_CODE)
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
        .step_count  (step_count),
        .slew_count  (slew_count),
        .lock_window (lock_window),
        .hold        (hold),
        .bypass      (bypass),
        .tmode       (TMODE),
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

    // bypass keeps the integrator loaded, so leaving it starts acquire from the bypass code
    integrator #(
        .PRESET_CODE(PRESET_CODE)
    ) loop_integrator (
        .clk         (CKDIV),
        .rst_n       (RST_N),
        .enable      (LDO_EN),
        .hold        (hold),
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
