`timescale 1ns / 1ps

// ngspice vlnggen reorders the ports of a module, so the controller is seen through one input
// vector and one output vector. The register port is tied off and duty_hi held low, which
// leaves the register defaults (N = 18, automatic band and trim) in force.
module ctrl_cosim (
    input  logic [ 2:0] in,
    output logic [18:0] out
);

  logic [6:0] band;
  logic [2:0] prog;
  logic [1:0] swallow;
  logic osc_en, cp_en, preset, locked;
  logic [2:0] state;

  rxpll_ctrl ctrl (
      .ref_clk(in[2]),
      .rst_n(in[1]),
      .fb(in[0]),
      .duty_hi(1'b0),
      .reg_addr(4'd0),
      .reg_wdata(8'd0),
      .reg_we(1'b0),
      .reg_re(1'b0),
      .reg_rdata(),
      .band(band),
      .prog(prog),
      .swallow(swallow),
      .rst(),
      .osc_en(osc_en),
      .cp_en(cp_en),
      .preset(preset),
      .dcc(),
      .sel(),
      .chop(),
      .locked(locked),
      .state(state)
  );

  assign out = {band, prog, swallow, osc_en, cp_en, preset, locked, state};

endmodule
