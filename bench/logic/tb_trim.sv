`timescale 1ps / 1ps

module tb_trim;

  localparam int MAX_SETS = 64;
  localparam int TRIM_LIMIT = 20000;

  localparam logic [3:0] A_CTRL = 4'd0;
  localparam logic [3:0] A_DIV = 4'd1;
  localparam logic [2:0] S_LOCKED = 3'd5;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic reg_re = 1'b0;
  logic [7:0] reg_rdata;
  logic [6:0] band;
  logic [2:0] prog;
  logic [1:0] swallow;
  logic rst, osc_en, cp_en, preset, chop, locked;
  logic [39:0] dcc;
  logic [2:0] sel, state;
  logic duty_hi;

  // duty_hi at each code, one word for each set, phase and chop state
  logic [31:0] decisions[MAX_SETS * 16];
  int set_index = 0;
  int sets = 0;
  string path;

  always #2000 ref_clk = !ref_clk;

  assign duty_hi = decisions[16 * set_index + 2 * int'(sel) + int'(chop)][dcc[5*sel+:5]];

  // fb on the reference edges keeps the count error at zero, so the trim runs undisturbed
  rxpll_ctrl dut (
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .fb(ref_clk),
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

  task automatic reg_write(logic [3:0] addr, logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic wait_locked(output bit reached);
    reached = 0;
    for (int k = 0; k < TRIM_LIMIT && !reached; k++) begin
      @(posedge ref_clk);
      reached = state == S_LOCKED;
    end
  endtask

  initial begin
    bit reached;
    if (!$value$plusargs("decisions=%s", path) || !$value$plusargs("sets=%d", sets))
      $fatal(1, "usage: +decisions=FILE +sets=N");
    if (sets < 1 || sets > MAX_SETS) $fatal(1, "sets must be 1 to %0d", MAX_SETS);
    for (int k = 0; k < 16 * MAX_SETS; k++) decisions[k] = 'x;
    $readmemb(path, decisions, 0, 16 * sets - 1);

    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);

    // manual band, so SEARCH keeps only its preset wait
    reg_write(A_CTRL, 8'h07);
    for (set_index = 0; set_index < sets; set_index++) begin
      if (set_index > 0) reg_write(A_DIV, 8'd18);
      repeat (4) @(posedge ref_clk);
      wait_locked(reached);
      if (!reached) $fatal(1, "set %0d: not LOCKED within %0d cycles", set_index, TRIM_LIMIT);
      for (int k = 0; k < 8; k++) $display("trim %0d %0d %0d", set_index, k, dcc[5*k+:5]);
    end
    $display("trim_sets = %0d", sets);
    $finish;
  end

endmodule
