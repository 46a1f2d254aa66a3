`timescale 1ns / 1ps

module habqdll_logic #(
    parameter logic [6:0] PRESET_CODE = 7'd121,
    parameter logic [1:0] PRESET_BAND = 2'd0,
    parameter logic       PRESET_REGULATOR = 1'b0,
    parameter logic [6:0] PRESET_TRIM = 7'd64,
    parameter logic [4:0] PRESET_HTRIM = 5'd16,
    parameter logic [4:0] PRESET_DTRIM = 5'd16,
    parameter logic [7:0] PRESET_WINDOW = 8'd64,
    parameter logic [3:0] PRESET_STATE = 4'd0,
    parameter logic [4:0] PRESET_SKIP = 5'd0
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

    logic [1:0]  bypass_band;
    logic [3:0]  step_count;
    logic [7:0]  slew_count;
    logic [7:0]  lock_window;
    logic        hold;
    logic [2:0]  register_mode;
    logic [2:0]  sequencer_mode;
    logic [2:0]  mode;
    logic        calibrating;
    logic        bypass;
    logic [6:0]  bypass_code;
    logic [7:0]  start_wait;
    logic [4:0]  skip;
    logic [6:0]  trim_register;
    logic [6:0]  offset_register;
    logic [4:0]  htrim_register;
    logic [4:0]  dtrim_register;
    logic [6:0]  code;
    logic        tracking;
    logic        integrator_lock;
    logic [1:0]  band;
    logic [1:0]  sequencer_band;
    logic [3:0]  state;
    logic        restarted;
    logic        run;
    logic        freeze;
    logic        sequencer_load;
    logic [6:0]  sequencer_load_code;
    logic        in_track;
    logic        trim_write;
    logic        offset_write;
    logic        htrim_write;
    logic        dtrim_write;
    logic [7:0]  status;
    logic [7:0]  state_word;

    regs #(
        .PRESET_CODE(PRESET_CODE),
        .PRESET_WINDOW(PRESET_WINDOW),
        .PRESET_SKIP(PRESET_SKIP)
    ) registers (
        .clk              (CKDIV),
        .rst_n            (RST_N),
        .addr             (REG_ADDR),
        .wdata            (REG_WDATA),
        .we               (REG_WE),
        .status           (status),
        .state            (state_word),
        .code             (DAC),
        .trim             (trim_register),
        .offset           (offset_register),
        .htrim            (htrim_register),
        .dtrim            (dtrim_register),
        .rdata            (REG_RDATA),
        .trim_write       (trim_write),
        .offset_write     (offset_write),
        .htrim_write      (htrim_write),
        .dtrim_write      (dtrim_write),
        .pi_code          (PI),
        .band             (bypass_band),
        .mode             (register_mode),
        .step_count       (step_count),
        .slew_count       (slew_count),
        .lock_window      (lock_window),
        .hold             (hold),
        .bypass           (bypass),
        .skip             (skip),
        .bypass_code      (bypass_code),
        .start_wait       (start_wait)
    );

    sequencer #(
        .PRESET_STATE(PRESET_STATE),
        .PRESET_CODE(PRESET_CODE),
        .PRESET_BAND(PRESET_BAND),
        .PRESET_REGULATOR(PRESET_REGULATOR),
        .PRESET_TRIM(PRESET_TRIM),
        .PRESET_HTRIM(PRESET_HTRIM),
        .PRESET_DTRIM(PRESET_DTRIM)
    ) control (
        .clk              (CKDIV),
        .rst_n            (RST_N),
        .cmp              (CMP),
        .s45              (S45),
        .s135             (S135),
        .hold             (hold),
        .test_mode        (register_mode != 3'd0),
        .bypass           (bypass),
        .bypass_code      (bypass_code),
        .bypass_band      (bypass_band),
        .start_wait       (start_wait),
        .skip             (skip),
        .code             (code),
        .tracking         (tracking),
        .wdata            (REG_WDATA[6:0]),
        .trim_write       (trim_write),
        .offset_write     (offset_write),
        .htrim_write      (htrim_write),
        .dtrim_write      (dtrim_write),
        .state            (state),
        .band             (sequencer_band),
        .ldo_en           (LDO_EN),
        .error            (ERROR),
        .restarted        (restarted),
        .calibrating      (calibrating),
        .mode             (sequencer_mode),
        .run              (run),
        .freeze           (freeze),
        .load             (sequencer_load),
        .load_code        (sequencer_load_code),
        .trim             (trim_register),
        .offset           (offset_register),
        .htrim            (htrim_register),
        .dtrim            (dtrim_register),
        .trim_out         (TRIM),
        .htrim_out        (HTRIM),
        .dtrim_out        (DTRIM),
        .in_track         (in_track)
    );

    // bypass keeps the integrator loaded, so leaving it starts acquire from the bypass code
    integrator #(
        .PRESET_CODE(PRESET_CODE),
        .FIRST_STEP(2'd2)
    ) loop_integrator (
        .clk         (CKDIV),
        .rst_n       (RST_N),
        .enable      (run),
        .hold        (freeze),
        .load        (bypass || sequencer_load),
        .load_code   (bypass ? bypass_code : sequencer_load_code),
        .cmp         (CMP),
        .step_count  (step_count),
        .slew_count  (slew_count),
        .lock_window (lock_window),
        .code        (code),
        .tracking    (tracking),
        .lock        (integrator_lock)
    );

    // a code loaded by the sequencer shows on the same edge as its band
    assign DAC   = bypass ? bypass_code : (sequencer_load ? sequencer_load_code : code);
    assign band  = bypass ? bypass_band : sequencer_band;
    assign LOCK  = integrator_lock && in_track;
    assign mode  = calibrating ? sequencer_mode : register_mode;

    assign status     = {1'b0, S135, S45, CMP, LDO_EN, tracking, ERROR, LOCK};
    assign state_word = {restarted, 1'b0, sequencer_band, state};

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
