`timescale 1ps / 1ps

module tb_reset;

  localparam int RELEASED_CYCLES = 200;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic fb = 1'b0;
  logic duty_hi = 1'b0;
  logic [3:0] reg_addr = 4'd11;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_we = 1'b0;
  logic reg_re = 1'b0;
  logic [7:0] reg_rdata;
  logic [6:0] band;
  logic [2:0] prog;
  logic [1:0] swallow;
  logic rst, osc_en, cp_en, preset, chop, locked;
  logic [39:0] dcc;
  logic [2:0] sel, state;

  always #2000 ref_clk = !ref_clk;

  // fb from a divider held in reset until osc_en rises, then near the reference rate
  always #2010 fb = osc_en && !rst ? !fb : 1'b0;

  rxpll_ctrl dut (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .fb(fb),
      .duty_hi(duty_hi),
      .reg_addr(reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we(reg_we),
      .reg_re(reg_re),
      .reg_rdata(reg_rdata),
      .band(band),
      .prog(prog),
      .swallow(swallow),
      .rst(rst),
      .osc_en(osc_en),
      .cp_en(cp_en),
      .preset(preset),
      .dcc(dcc),
      .sel(sel),
      .chop(chop),
      .locked(locked),
      .state(state)
  );

  logic [71:0] outputs;
  logic [71:0] unknown = '0;

  assign outputs = {reg_rdata, band, prog, swallow, rst, osc_en, cp_en, preset, dcc, sel, chop, locked, state};

  task automatic sample();
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
  endtask

  // rst_n goes from unknown to low before any ref edge, so only the asynchronous reset can
  // clear the outputs by the first sample 1 ns later
  initial begin
    int count;
    #100 rst_n = 1'b0;
    #900;
    sample();
    repeat (8) begin
      @(negedge ref_clk);
      sample();
    end
    rst_n = 1'b1;
    repeat (RELEASED_CYCLES) begin
      @(negedge ref_clk);
      sample();
    end
    count = 0;
    for (int k = 0; k < $bits(outputs); k++) count += unknown[k];
    $display("state after release = %0d", state);
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
