// =============================================================================
// escram_logic.sv    controller, self-refresh sequencer and owner select
// =============================================================================
`timescale 1ns / 1ps

module escram_logic (
    // controller domain
    input  logic        clk,        // 20 MHz, both edges
    input  logic        rst_n,      // controller reset, asserted asynchronously
    input  logic        ctrl_on,    // controller domain powered
    input  logic        stop_req,
    output logic        stop_ack,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic        ready,
    output logic [15:0] rdata,

    // always-on domain
    input  logic        por_n,      // always-on power-on reset, asserted asynchronously
    input  logic        osc_clk,    // from escram_refresh_osc
    output logic        osc_en,
    output logic        arm,        // to escram_retention_monitor
    input  logic        mon_req,
    output logic        vref_en,

    // macro
    output logic [15:0] wwl_en,
    output logic [15:0] rwl_b,
    output logic [15:0] d_b,
    output logic        pre_b,
    output logic        sae,
    input  logic [15:0] q
);

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------
    wire        ctrl_give, ctrl_take, took, given;
    wire [15:0] ctrl_wwl_en, ctrl_rwl_b, ctrl_d_b;
    wire        ctrl_pre_b, ctrl_sae;

    escram_ctrl controller (
        .clk, .rst_n, .stop_req, .stop_ack, .req, .we, .addr, .wdata, .ready, .rdata,
        .wwl_en(ctrl_wwl_en), .rwl_b(ctrl_rwl_b), .d_b(ctrl_d_b), .pre_b(ctrl_pre_b), .sae(ctrl_sae), .q,
        .give(ctrl_give), .take(ctrl_take), .took, .given);

    // -------------------------------------------------------------------------
    // Isolation
    // -------------------------------------------------------------------------
    // Every controller output that enters the always-on side reads at its
    // standby level while the controller is off.
    wire        give_iso   = ctrl_give & ctrl_on;
    wire        take_iso   = ctrl_take & ctrl_on;
    wire [15:0] wwl_en_iso = ctrl_wwl_en & {16{ctrl_on}};
    wire [15:0] rwl_b_iso  = ctrl_rwl_b | {16{!ctrl_on}};
    wire [15:0] d_b_iso    = ctrl_d_b & {16{ctrl_on}};
    wire        pre_b_iso  = ctrl_pre_b & ctrl_on;
    wire        sae_iso    = ctrl_sae & ctrl_on;

    // -------------------------------------------------------------------------
    // Self-refresh sequencer
    // -------------------------------------------------------------------------
    wire        owner;
    wire [15:0] seq_wwl_en, seq_rwl_b, seq_d_b;
    wire        seq_pre_b, seq_sae;

    escram_selfrefresh sequencer (
        .osc_clk, .por_n, .give(give_iso), .take(take_iso), .took, .given, .owner,
        .mon_req, .arm, .osc_en, .vref_en,
        .wwl_en(seq_wwl_en), .rwl_b(seq_rwl_b), .d_b(seq_d_b), .pre_b(seq_pre_b), .sae(seq_sae), .q);

    // -------------------------------------------------------------------------
    // Owner select
    // -------------------------------------------------------------------------
    // owner changes only while both sides hold every control at standby, so
    // the select itself never makes an edge.
    assign wwl_en = owner ? seq_wwl_en : wwl_en_iso;
    assign rwl_b  = owner ? seq_rwl_b  : rwl_b_iso;
    assign d_b    = owner ? seq_d_b    : d_b_iso;
    assign pre_b  = owner ? seq_pre_b  : pre_b_iso;
    assign sae    = owner ? seq_sae    : sae_iso;

endmodule
