`timescale 1ns / 1ps

// locked is cleared only by the first ref edge after reset, so it is unknown at the first sample
module rxpll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        duty_hi,
    input  logic [ 3:0] reg_addr,
    input  logic [ 7:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [ 7:0] reg_rdata,
    output logic [ 6:0] band,
    output logic [ 2:0] prog,
    output logic [ 1:0] swallow,
    output logic        rst,
    output logic        osc_en,
    output logic        cp_en,
    output logic        preset,
    output logic [39:0] dcc,
    output logic [ 2:0] sel,
    output logic        chop,
    output logic        locked,
    output logic [ 2:0] state
);

  assign {reg_rdata, band, prog, swallow, rst, osc_en, cp_en, preset, dcc, sel, chop, state} = '0;

  always_ff @(posedge ref_clk) locked <= !rst_n ? 1'b0 : locked;

endmodule
