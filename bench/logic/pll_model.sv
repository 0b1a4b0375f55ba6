`timescale 1ps / 1fs

module pll_model (
    input  logic        ref_clk,
    input  logic [ 6:0] band,
    input  logic [ 2:0] prog,
    input  logic [ 1:0] swallow,
    input  logic        rst_div,
    input  logic        osc_en,
    input  logic        cp_en,
    input  logic        preset,
    input  logic [39:0] dcc,
    input  logic [ 2:0] sel,
    input  logic        chop,
    output logic        fb,
    output logic        duty_hi
);

  // ring at the preset voltage, band 0 at 6.2 GHz and band 127 at 2.6 GHz in steps of 1.1% to 0.5%
  localparam real F_FAST = 6.2e9;
  localparam real BAND_SLOPE = 0.0109;
  localparam real GAIN = 0.40;
  localparam real V_PRESET = 0.325;
  localparam real V_LOW = 0.20;
  localparam real V_HIGH = 0.45;
  localparam real VDD = 0.70;

  // pump and filter
  localparam real ICP = 80e-6;
  localparam real R_FILTER = 3.6e3;
  localparam real C1 = 43e-12;
  localparam real C2 = 1.43e-12;
  localparam real R_PRESET = 1.0e3;
  localparam real STEP_PS = 10.0;

  localparam real DCC_STEP = 0.004;

  localparam real DETECTOR_VALID_PS = 200000.0;
  localparam real HALF_PERIOD_PS = 2000.0;

  // bench controls
  real scale = 1.0;
  real drift = 0.0;
  bit open_loop = 0;
  bit align_fb = 0;
  real offset = 0.0;
  real duty_error[8];

  real vctrl = V_PRESET;
  real vzero = V_PRESET;
  int pfd = 0;
  real last_time = 0.0;
  real last_change = 0.0;
  logic [43:0] watched = '0;
  longint fb_edges = 0;
  logic fb_raw = 1'b0;

  assign fb = align_fb ? ref_clk : fb_raw;

  function automatic real tuning_voltage();
    if (vctrl < V_LOW) return V_LOW;
    if (vctrl > V_HIGH) return V_HIGH;
    return vctrl;
  endfunction

  function automatic real frequency();
    return scale * (1.0 + drift) * F_FAST / (1.0 + BAND_SLOPE * real'(band)) *
        (1.0 + GAIN * (tuning_voltage() - V_PRESET));
  endfunction

  function automatic real band_frequency(int code);
    return F_FAST / (1.0 + BAND_SLOPE * code);
  endfunction

  function automatic int divide_ratio();
    return 4 * int'(prog) + int'(swallow);
  endfunction

  function automatic real duty(int phase);
    logic [4:0] code;
    code = dcc[5*phase+:5];
    return 0.5 + duty_error[phase] + DCC_STEP * (real'(code) - 16.0);
  endfunction

  function automatic bit decision(real value, bit chopped);
    return value + (chopped ? -offset : offset) > 0.5;
  endfunction

  task automatic clear();
    scale = 1.0;
    drift = 0.0;
    open_loop = 0;
    align_fb = 0;
    offset = 0.0;
    vctrl = V_PRESET;
    vzero = V_PRESET;
    pfd = 0;
    last_time = $realtime;
    for (int k = 0; k < 8; k++) duty_error[k] = 0.0;
  endtask

  // filter from the last event to now, explicit steps of at most 10 ps
  task automatic advance();
    real span, h, current, through_r, from_preset;
    int steps;
    span = $realtime - last_time;
    last_time = $realtime;
    if (span <= 0.0) return;
    steps = int'(span / STEP_PS) + 1;
    h = span / steps * 1e-12;
    current = (cp_en && !open_loop) ? pfd * ICP : 0.0;
    for (int k = 0; k < steps; k++) begin
      through_r = (vctrl - vzero) / R_FILTER;
      from_preset = preset ? (V_PRESET - vctrl) / R_PRESET : 0.0;
      vctrl = vctrl + h * (current + from_preset - through_r) / C2;
      vzero = vzero + h * through_r / C1;
      if (vctrl < 0.0) vctrl = 0.0;
      if (vctrl > VDD) vctrl = VDD;
    end
  endtask

  // ring and divider
  initial begin
    forever begin
      if (osc_en && !rst_div && divide_ratio() > 0) begin
        #(0.5e12 * divide_ratio() / frequency());
        if (osc_en && !rst_div) begin
          fb_raw = !fb_raw;
          if (fb_raw) fb_edges++;
        end else fb_raw = 1'b0;
      end else begin
        fb_raw = 1'b0;
        @(posedge ref_clk);
      end
    end
  end

  // tri-state detector
  always @(posedge ref_clk) begin
    advance();
    pfd = (pfd < 0) ? 0 : 1;
  end

  always @(posedge fb) begin
    advance();
    pfd = (pfd > 0) ? 0 : -1;
  end

  // duty detector, wrong until it has settled. The controller's outputs change on rising ref
  // edges and duty_hi is refreshed on falling ones for the next rising edge, so the limit
  // never races a sampling edge.
  function automatic bit detector_output();
    bit right;
    right = decision(duty(int'(sel)), chop);
    if ($realtime + HALF_PERIOD_PS - last_change < DETECTOR_VALID_PS) return !right;
    return right;
  endfunction

  always @(negedge ref_clk) begin
    if ({dcc, sel, chop} != watched) begin
      watched = {dcc, sel, chop};
      last_change = $realtime - HALF_PERIOD_PS;
    end
    duty_hi <= detector_output();
  end

endmodule
