`timescale 1ps / 1fs

module tb_logic;

  localparam real REF_HZ = 250e6;
  localparam int MAX_CYCLES = 400000;

  localparam logic [3:0] A_CTRL = 4'd0;
  localparam logic [3:0] A_DIV = 4'd1;
  localparam logic [3:0] A_BAND = 4'd2;
  localparam logic [3:0] A_DCC0 = 4'd3;
  localparam logic [3:0] A_STATUS = 4'd11;

  localparam logic [2:0] S_RESET = 3'd0;
  localparam logic [2:0] S_SEARCH = 3'd2;
  localparam logic [2:0] S_ACQUIRE = 3'd3;
  localparam logic [2:0] S_TRIM = 3'd4;
  localparam logic [2:0] S_LOCKED = 3'd5;
  localparam logic [2:0] S_HOLD = 3'd6;
  localparam logic [2:0] S_FAIL = 3'd7;

  // start-up to lock takes about 2,200 cycles, and to LOCKED about 6,500 with the trim
  localparam int ACQUIRE_LIMIT = 6000;
  localparam int LOCK_LIMIT = 12000;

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
  logic rst_div, osc_en, cp_en, preset, chop, locked;
  logic [39:0] dcc;
  logic [2:0] sel, state;
  logic fb, duty_hi;

  always #2000 ref_clk = !ref_clk;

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
      .rst(rst_div),
      .osc_en(osc_en),
      .cp_en(cp_en),
      .preset(preset),
      .dcc(dcc),
      .sel(sel),
      .chop(chop),
      .locked(locked),
      .state(state)
  );

  pll_model model (
      .ref_clk(ref_clk),
      .band(band),
      .prog(prog),
      .swallow(swallow),
      .rst_div(rst_div),
      .osc_en(osc_en),
      .cp_en(cp_en),
      .preset(preset),
      .dcc(dcc),
      .sel(sel),
      .chop(chop),
      .fb(fb),
      .duty_hi(duty_hi)
  );

  int failures = 0;
  int checks = 0;
  int unsigned seed = 32'h2545f491;

  initial void'($value$plusargs("seed=%d", seed));

  // watchdog on the whole run
  initial begin
    repeat (MAX_CYCLES) @(posedge ref_clk);
    $display("watchdog: the bench ran past %0d reference cycles", MAX_CYCLES);
    $fatal(1, "bench did not finish");
  end

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic reg_write(logic [3:0] addr, logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(logic [3:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_re   = 1'b1;
    #1;
    data = reg_rdata;
    @(negedge ref_clk);
    reg_re = 1'b0;
  endtask

  // cycles until state, or -1 when it is not reached within limit
  task automatic wait_state(logic [2:0] target, int limit, output int taken);
    taken = -1;
    for (int k = 0; k < limit; k++) begin
      @(posedge ref_clk);
      if (state == target) begin
        taken = k;
        break;
      end
    end
  endtask

  function automatic real uniform();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return real'(seed) / 4294967296.0;
  endfunction

  function automatic int expected_band(int divide);
    real target;
    target = divide * REF_HZ;
    for (int code = 0; code < 128; code++)
      if (model.scale * model.band_frequency(code) <= target) return code;
    return 128;
  endfunction

  // a band less than one count (1/256) below the target can read as too fast, and the next slower band
  // is then kept
  function automatic bit band_by_rule(int found, int divide);
    int ideal;
    ideal = expected_band(divide);
    return found == ideal || found == ideal + 1 &&
        model.scale * model.band_frequency(ideal) > divide * REF_HZ * (1 - 1.0 / 256);
  endfunction

  // scale that puts the target halfway between band code - 1 and one count above band code, so that
  // the search ends on band code at any phase of its windows
  function automatic real scale_for_band(int code, int divide);
    return divide * REF_HZ /
        (0.5 * (model.band_frequency(code - 1) + (1 + 1.0 / 256) * model.band_frequency(code)));
  endfunction

  task automatic start(logic [7:0] ctrl);
    rst_n = 1'b0;
    model.clear();
    for (int k = 0; k < 8; k++) model.duty_error[k] = 0.08 * uniform() - 0.04;
    cycles(4);
    @(negedge ref_clk);
    rst_n = 1'b1;

    // registers leave reset two cycles after rst_n, through the reset synchroniser
    cycles(3);
    if (ctrl != 8'h03) reg_write(A_CTRL, ctrl);
  endtask

  // fb edges over a count of reference cycles, from the model's own edge count
  task automatic fb_ratio(int count, output longint edges);
    longint first;
    @(posedge ref_clk);
    first = model.fb_edges;
    cycles(count);
    edges = model.fb_edges - first;
  endtask

  task automatic check_locked(string name, int divide);
    logic [7:0] status, value;
    longint edges;
    int ideal;
    real ratio;
    check(locked === 1'b1 && state == S_LOCKED, {name, ": locked"});
    check(4 * int'(prog) + int'(swallow) == divide,
          $sformatf("%s: N = 4P + S gives %0d", name, 4 * int'(prog) + int'(swallow)));
    ideal = expected_band(divide);
    check(band_by_rule(int'(band), divide), $sformatf("%s: band %0d, the rule gives %0d", name, band, ideal));
    check(model.vctrl >= model.V_PRESET && model.vctrl < 0.37,
          $sformatf("%s: lock point %.4f V between the preset and 0.37 V", name, model.vctrl));
    fb_ratio(1000, edges);
    check(edges >= 999 && edges <= 1001, $sformatf("%s: %0d fb edges in 1000 cycles", name, edges));
    for (int k = 0; k < 8; k++) begin
      ratio = model.duty(k) - 0.5;
      check(ratio <= 0.004 + 1e-9 && ratio >= -0.004 - 1e-9,
            $sformatf("%s: phase %0d duty %.4f after trim", name, k, model.duty(k)));
    end
    reg_read(A_STATUS, status);
    check(status[3] && !status[4] && !status[5] && !status[6],
          $sformatf("%s: status 0x%02x", name, status));
    reg_read(A_DIV, value);
    check(value == 8'(divide), $sformatf("%s: DIV reads %0d", name, value));
  endtask

  task automatic lock_from_reset(string name, int divide, real scale = 1.0);
    int taken;
    start(8'h03);
    model.scale = scale;
    if (divide != 18) reg_write(A_DIV, 8'(divide));
    wait_state(S_LOCKED, LOCK_LIMIT, taken);
    $display("%s: LOCKED after %0d cycles, band %0d, vctrl %.4f V", name, taken, band, model.vctrl);
    check(taken >= 0, {name, ": reaches LOCKED"});
    if (taken >= 0) check_locked(name, divide);
  endtask

  task automatic no_lock_within(string name, int count);
    bit seen;
    seen = 0;
    for (int k = 0; k < count; k++) begin
      @(posedge ref_clk);
      if (locked || state == S_TRIM || state == S_LOCKED) seen = 1;
    end
    check(!seen, {name, ": never reads as locked"});
  endtask

  // lock at every N
  task automatic case_every_n();
    for (int divide = 14; divide <= 18; divide++) lock_from_reset($sformatf("lock N=%0d", divide), divide);
  endtask

  // rings scaled so that the search ends at band 1, which needs the band 0 window, and at band 127
  task automatic case_band_ends();
    lock_from_reset("lock at band 1", 18, scale_for_band(1, 18));
    lock_from_reset("lock at band 127", 14, scale_for_band(127, 14));
  endtask

  // targets just below bands 32, 64 and 96 at the preset, where one window decides the band
  task automatic case_near_band(int code, real below);
    string name;
    int taken;
    int ideal;
    name = $sformatf("%.1f%% below band %0d", 100 * below, code);
    start(8'h03);
    model.scale = 18 * REF_HZ / ((1.0 - below) * model.band_frequency(code));
    ideal = expected_band(18);
    wait_state(S_TRIM, ACQUIRE_LIMIT, taken);
    $display("%s: lock after %0d cycles, band %0d, vctrl %.4f V", name, taken, band, model.vctrl);
    check(taken >= 0, {name, ": locks"});
    check(band_by_rule(int'(band), 18), $sformatf("%s: band %0d, the rule gives %0d", name, band, ideal));
    check(model.vctrl >= model.V_PRESET,
          $sformatf("%s: lock point %.4f V at or above the preset", name, model.vctrl));
  endtask

  task automatic case_near_bands();
    int codes[3] = '{32, 64, 96};
    real belows[5] = '{0.002, 0.005, 0.008, 0.011, 0.014};
    foreach (codes[k]) foreach (belows[j]) case_near_band(codes[k], belows[j]);
  endtask

  // targets beyond either end of the bands
  task automatic case_cal_fail(string name, real scale, int end_band);
    logic [7:0] status, value;
    int taken;
    start(8'h03);
    model.scale = scale;
    wait_state(S_FAIL, LOCK_LIMIT, taken);
    check(taken >= 0, {name, ": ends in FAIL"});
    cycles(20);
    reg_read(A_STATUS, status);
    check(status == {1'b0, 1'b0, 1'b1, 1'b0, 1'b0, S_FAIL}, $sformatf("%s: status 0x%02x", name, status));
    reg_read(A_BAND, value);
    check(value == 8'(end_band), $sformatf("%s: BAND reads %0d", name, value));
    check(!cp_en && preset && !locked, {name, ": pump off and preset on"});

    // a DIV write starts a new search, which clears cal_fail
    model.scale = 1.0;
    reg_write(A_DIV, 8'd18);
    cycles(2);
    reg_read(A_STATUS, status);
    check(!status[5] && status[2:0] == S_SEARCH, $sformatf("%s: status 0x%02x after a new search", name, status));
    wait_state(S_LOCKED, LOCK_LIMIT, taken);
    check(taken >= 0, {name, ": locks after the target is in range"});
  endtask

  // a frequency step beyond the control range
  task automatic case_step(string name, bit auto_recal);
    logic [7:0] status;
    int taken;
    int band_before;
    start(auto_recal ? 8'h03 : 8'h01);
    wait_state(S_LOCKED, LOCK_LIMIT, taken);
    check(taken >= 0, {name, ": locks before the step"});
    band_before = int'(band);
    model.drift = 0.10;
    wait_state(auto_recal ? S_SEARCH : S_HOLD, 2000, taken);
    $display("%s: loss of lock %0d cycles after the step", name, taken);
    check(taken >= 0, {name, ": loss of lock detected"});
    reg_read(A_STATUS, status);
    check(status[4] && !status[3], $sformatf("%s: status 0x%02x shows lol", name, status));
    reg_read(A_STATUS, status);
    check(!status[4], $sformatf("%s: lol clears on read, status 0x%02x", name, status));
    if (auto_recal) begin
      wait_state(S_LOCKED, LOCK_LIMIT, taken);
      check(taken >= 0, {name, ": locks again after the search"});
      check(int'(band) > band_before, $sformatf("%s: slower band %0d after %0d", name, band, band_before));
    end else begin
      cycles(3000);
      check(state == S_HOLD && !locked && cp_en, {name, ": holds with the pump on"});
    end
  endtask

  // refused DIV writes change nothing
  task automatic case_refused();
    logic [7:0] status, value;
    logic [4:0] before_prog_swallow;
    int taken;
    int values[4] = '{13, 19, 0, 31};
    start(8'h03);
    wait_state(S_LOCKED, LOCK_LIMIT, taken);
    check(taken >= 0, "refused writes: locks first");
    foreach (values[k]) begin
      before_prog_swallow = {prog, swallow};
      reg_write(A_DIV, 8'(values[k]));
      cycles(300);
      reg_read(A_STATUS, status);
      check(status[6] && status[2:0] == S_LOCKED && status[3],
            $sformatf("refused N=%0d: status 0x%02x", values[k], status));
      reg_read(A_STATUS, status);
      check(!status[6], $sformatf("refused N=%0d: err clears on read", values[k]));
      reg_read(A_DIV, value);
      check(value == 8'd18 && {prog, swallow} == before_prog_swallow,
            $sformatf("refused N=%0d: DIV reads %0d", values[k], value));
    end
  endtask

  // a new N while locked
  task automatic case_new_n();
    int taken;
    start(8'h03);
    wait_state(S_LOCKED, LOCK_LIMIT, taken);
    check(taken >= 0, "new N: locks at 18");
    reg_write(A_DIV, 8'd15);
    wait_state(S_SEARCH, 4, taken);
    check(taken >= 0, "new N: write returns to SEARCH");
    wait_state(S_LOCKED, LOCK_LIMIT, taken);
    check(taken >= 0, "new N: locks at 15");
    if (taken >= 0) check_locked("new N", 15);
  endtask

  // detector offsets, cancelled by the chop mean
  task automatic case_offset(string name, real offset);
    int taken;
    start(8'h03);
    model.offset = offset;
    wait_state(S_LOCKED, LOCK_LIMIT, taken);
    check(taken >= 0, {name, ": reaches LOCKED"});
    if (taken >= 0) check_locked(name, 18);
  endtask

  // duty_hi as the transistor chop bench defines it
  task automatic case_chop_polarity();
    model.offset = 0.003;
    check(model.decision(0.53, 0) && model.decision(0.53, 1), "chop polarity: 53% reads high");
    check(!model.decision(0.47, 0) && !model.decision(0.47, 1), "chop polarity: 47% reads low");
    model.offset = 0.0;
  endtask

  // open loop off frequency must never read as locked
  task automatic case_open_loop(string name, real error, bit expect_lock);
    int taken;
    start(8'h07);
    model.open_loop = 1;
    reg_write(A_BAND, 8'd40);
    model.scale = (1.0 + error) * 18 * REF_HZ / model.band_frequency(40);
    wait_state(S_ACQUIRE, 200, taken);
    check(taken >= 0, {name, ": reaches ACQUIRE"});
    if (expect_lock) begin
      wait_state(S_TRIM, 600, taken);
      check(taken >= 0, {name, ": locks"});
    end else no_lock_within(name, 4000);
  endtask

  // slow drift within the control range keeps lock, beyond it gives lol
  task automatic drift_to(real target, int count);
    real start_drift;
    start_drift = model.drift;
    for (int k = 1; k <= count; k++) begin
      @(posedge ref_clk);
      model.drift = start_drift + (target - start_drift) * k / count;
    end
  endtask

  task automatic case_drift();
    logic [7:0] status;
    int taken;
    bit lost;
    start(8'h01);
    wait_state(S_LOCKED, LOCK_LIMIT, taken);
    check(taken >= 0, "drift: locks");
    drift_to(0.03, 4000);
    cycles(500);
    $display("drift +3%%: vctrl %.4f V", model.vctrl);
    check(state == S_LOCKED, "drift +3%: stays locked");
    drift_to(-0.03, 8000);
    cycles(500);
    $display("drift -3%%: vctrl %.4f V", model.vctrl);
    check(state == S_LOCKED, "drift -3%: stays locked");
    reg_read(A_STATUS, status);
    check(!status[4], $sformatf("drift 3%%: no lol, status 0x%02x", status));

    lost = 0;
    for (int k = 1; k <= 8000 && !lost; k++) begin
      @(posedge ref_clk);
      model.drift = -0.03 - 0.05 * k / 8000;
      lost = state == S_HOLD;
    end
    $display("drift -8%%: vctrl %.4f V, state %0d", model.vctrl, state);
    check(lost, "drift to -8%: vctrl on its rail gives lol");
  endtask

  // fb edges exactly on ref edges
  task automatic case_aligned();
    logic [7:0] status;
    int taken;
    start(8'h0d);
    model.align_fb = 1;
    wait_state(S_ACQUIRE, 200, taken);
    check(taken >= 0, "aligned fb: reaches ACQUIRE");
    wait_state(S_LOCKED, 260, taken);
    check(taken >= 0, $sformatf("aligned fb: LOCKED %0d cycles after ACQUIRE", taken));
    cycles(3000);
    reg_read(A_STATUS, status);
    check(status[2:0] == S_LOCKED && !status[4], $sformatf("aligned fb: holds, status 0x%02x", status));
  endtask

  // register values and manual codes
  task automatic case_registers();
    logic [7:0] value;
    start(8'h03);
    reg_read(A_CTRL, value);
    check(value == 8'h03, $sformatf("registers: CTRL resets to 0x%02x", value));
    reg_read(A_DIV, value);
    check(value == 8'd18, $sformatf("registers: DIV resets to %0d", value));
    for (int k = 0; k < 8; k++) begin
      reg_read(A_DCC0 + 4'(k), value);
      check(value == 8'd16, $sformatf("registers: DCC%0d resets to %0d", k, value));
    end
    check(osc_en && rst_div && preset && !cp_en, "registers: BIAS runs the ring with the divider held");
    reg_write(A_BAND, 8'd77);
    reg_write(A_DCC0 + 4'd5, 8'd9);
    reg_write(A_CTRL, 8'h0f);
    cycles(2);
    reg_read(A_BAND, value);
    check(value == 8'd77 && band == 7'd77, $sformatf("registers: manual band reads %0d", value));
    reg_read(A_DCC0 + 4'd5, value);
    check(value == 8'd9 && dcc[25+:5] == 5'd9, $sformatf("registers: manual DCC5 reads %0d", value));
    reg_write(A_CTRL, 8'h0e);
    cycles(3);
    check(state == S_RESET && !osc_en && preset && !cp_en && rst_div, "registers: enable low gives RESET");
  endtask

  // the routed netlist runs the start-up and lock case alone (make gate-level)
  initial begin
`ifdef GATE_LEVEL
    // four-state flops hold x until a real falling edge of rst_n
    rst_n = 1'bx;
    #100;
    lock_from_reset("gate level, lock N=18", 18);
`else
    case_registers();
    case_chop_polarity();
    case_every_n();
    case_band_ends();
    case_near_bands();
    case_cal_fail("beyond the slowest band", 2.0, 127);
    case_cal_fail("beyond the fastest band", 0.6, 0);
    case_step("step with auto_recal", 1);
    case_step("step without auto_recal", 0);
    case_refused();
    case_new_n();
    case_offset("offset +0.3%", 0.003);
    case_offset("offset -0.5%", -0.005);
    case_offset("offset +2%", 0.02);
    case_open_loop("open loop +0.75%", 0.0075, 0);
    case_open_loop("open loop -0.75%", -0.0075, 0);
    case_open_loop("open loop on frequency", 0.0, 1);
    case_drift();
    case_aligned();
`endif
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
