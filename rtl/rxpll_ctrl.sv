`timescale 1ns / 1ps

module rxpll_ctrl #(
    // 200 ns at 250 MHz, the duty detector's settling at rscale = cscale = 1.2
    parameter int DETECTOR_SETTLE_CYCLES = 50
) (
    // the loop model co-simulates this module through d_cosim, so these ports stay as they are
    input  logic        ref_clk,    // ref of the top level, a keyword in SystemVerilog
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
    output logic        rst,        // divider reset, high while the divider must hold
    output logic        osc_en,
    output logic        cp_en,
    output logic        preset,
    output logic [39:0] dcc,        // dcc[5*k+4:5*k] drives dcck_4 to dcck_0 of phase k
    output logic [ 2:0] sel,
    output logic        chop,
    output logic        locked,
    output logic [ 2:0] state
);

  localparam logic [2:0] S_RESET = 3'd0;
  localparam logic [2:0] S_BIAS = 3'd1;
  localparam logic [2:0] S_SEARCH = 3'd2;
  localparam logic [2:0] S_ACQUIRE = 3'd3;
  localparam logic [2:0] S_TRIM = 3'd4;
  localparam logic [2:0] S_LOCKED = 3'd5;
  localparam logic [2:0] S_HOLD = 3'd6;
  localparam logic [2:0] S_FAIL = 3'd7;

  localparam logic [3:0] A_CTRL = 4'd0;
  localparam logic [3:0] A_DIV = 4'd1;
  localparam logic [3:0] A_BAND = 4'd2;
  localparam logic [3:0] A_DCC0 = 4'd3;
  localparam logic [3:0] A_STATUS = 4'd11;

  localparam int BIAS_CYCLES = 64;
  localparam int PRESET_CYCLES = 64;
  localparam int BAND_SETTLE_CYCLES = 8;
  // a 256-cycle window counts in steps of 0.39%, so a trial band that gives as many fb edges as the
  // window has cycles is taken as too fast. No band above the target is then kept and the lock point
  // never falls below the preset, but a band up to 0.39% below the target can be passed over.
  localparam int SEARCH_WINDOW = 256;
  localparam int LOCK_CYCLES = 256;
  localparam int COUNT_WIDTH = 12;

  // the output register and the duty_hi synchroniser take two of the waited cycles, so the
  // decision sees duty_hi exactly DETECTOR_SETTLE_CYCLES after the code, sel or chop changed
  localparam int TRIM_WAIT = DETECTOR_SETTLE_CYCLES + 2;

  // reset synchroniser
  logic rst_meta_n, rst_sync_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // fb count and its change each cycle
  logic [COUNT_WIDTH-1:0] fb_count, fb_count_last, fb_delta;
  logic [1:0] delta;

  rxpll_fb_counter #(
      .WIDTH(COUNT_WIDTH)
  ) counter (
      .fb(fb),
      .ref_clk(ref_clk),
      .rst_n(rst_n),
      .count(fb_count)
  );

  assign fb_delta = fb_count - fb_count_last;
  assign delta = (fb_delta > 3) ? 2'd3 : fb_delta[1:0];

  // duty_hi synchroniser
  logic duty_meta, duty_sync;

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      duty_meta <= 1'b0;
      duty_sync <= 1'b0;
    end else begin
      duty_meta <= duty_hi;
      duty_sync <= duty_meta;
    end
  end

  // registers
  logic enable, auto_recal, band_manual, dcc_manual;
  logic [4:0] div_n;
  logic [6:0] band_manual_value;
  logic [4:0] dcc_manual_value[8];
  logic err, lol, cal_fail;
  logic [2:0] fsm_state;
  logic [6:0] band_found, band_trial;
  logic [4:0] dcc_trimmed[8];
  logic [4:0] trim_code;
  logic [2:0] trim_phase;
  logic trim_chop;

  logic div_write, div_valid, status_read, restart;

  assign div_write = reg_we && reg_addr == A_DIV;
  assign div_valid = reg_wdata >= 8'd14 && reg_wdata <= 8'd18;
  assign status_read = reg_re && reg_addr == A_STATUS;
  assign restart = div_write && div_valid && fsm_state != S_RESET && fsm_state != S_BIAS;

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      enable            <= 1'b1;
      auto_recal        <= 1'b1;
      band_manual       <= 1'b0;
      dcc_manual        <= 1'b0;
      div_n             <= 5'd18;
      band_manual_value <= 7'd127;
      for (int k = 0; k < 8; k++) dcc_manual_value[k] <= 5'd16;
      err <= 1'b0;
    end else begin
      if (status_read) err <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          A_CTRL: {dcc_manual, band_manual, auto_recal, enable} <= reg_wdata[3:0];
          A_DIV:
          if (div_valid) div_n <= reg_wdata[4:0];
          else err <= 1'b1;
          A_BAND: band_manual_value <= reg_wdata[6:0];
          default:
          if (reg_addr >= A_DCC0 && reg_addr < A_DCC0 + 4'd8)
            dcc_manual_value[3'(reg_addr-A_DCC0)] <= reg_wdata[4:0];
        endcase
      end
    end
  end

  // read port
  logic [6:0] band_now;
  logic [4:0] dcc_now[8];
  logic locked_now;

  assign band_now = band_manual ? band_manual_value : (fsm_state == S_SEARCH ? band_trial : band_found);
  assign locked_now = fsm_state == S_TRIM || fsm_state == S_LOCKED;

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      if (dcc_manual) dcc_now[k] = dcc_manual_value[k];
      else if (fsm_state == S_TRIM && trim_phase == 3'(k)) dcc_now[k] = trim_code;
      else dcc_now[k] = dcc_trimmed[k];
    end
  end

  always_comb begin
    case (reg_addr)
      A_CTRL: reg_rdata = {4'b0, dcc_manual, band_manual, auto_recal, enable};
      A_DIV: reg_rdata = {3'b0, div_n};
      A_BAND: reg_rdata = {1'b0, band_now};
      A_STATUS: reg_rdata = {1'b0, err, cal_fail, lol, locked_now, fsm_state};
      default:
      if (reg_addr >= A_DCC0 && reg_addr < A_DCC0 + 4'd8) reg_rdata = {3'b0, dcc_now[3'(reg_addr-A_DCC0)]};
      else reg_rdata = 8'b0;
    endcase
  end

  // sequencer
  logic [8:0] timer;
  logic counting, zero_check;
  logic [2:0] search_bit;
  logic [6:0] faster, faster_next;
  logic [COUNT_WIDTH-1:0] window_start, window_count;
  logic too_fast;
  logic signed [3:0] error_sum, error_next;
  logic [8:0] hold_count;
  logic [2:0] trim_bit;
  logic [4:0] trim_low;
  logic [5:0] trim_half;
  logic [4:0] trim_next, trim_mean;

  assign window_count = fb_count - window_start;
  assign too_fast = window_count >= COUNT_WIDTH'(SEARCH_WINDOW);
  assign faster_next = too_fast ? band_trial : faster;
  assign error_next = error_sum + $signed({2'b0, delta}) - 4'sd1;

  // duty_hi means duty above 50% in both chop states, so a high decision clears the trial bit
  assign trim_next = duty_sync ? (trim_code & ~(5'd1 << trim_bit)) : trim_code;
  // each search stops on the last code below its crossing, about half a code short, so the mean of the
  // two chop codes is raised by half a code before it is rounded to nearest (halves up) and held at 31
  assign trim_half = 6'((7'(trim_low) + 7'(trim_next) + 7'd2) >> 1);
  assign trim_mean = trim_half[5] ? 5'd31 : trim_half[4:0];

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      fsm_state     <= S_RESET;
      fb_count_last <= '0;
      timer         <= '0;
      counting      <= 1'b0;
      zero_check    <= 1'b0;
      search_bit    <= '0;
      faster        <= '0;
      band_trial    <= 7'd127;
      band_found    <= 7'd127;
      window_start  <= '0;
      error_sum     <= '0;
      hold_count    <= '0;
      trim_phase    <= '0;
      trim_chop     <= 1'b0;
      trim_bit      <= '0;
      trim_code     <= 5'd16;
      trim_low      <= 5'd16;
      for (int k = 0; k < 8; k++) dcc_trimmed[k] <= 5'd16;
      lol      <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      fb_count_last <= fb_count;
      if (status_read) lol <= 1'b0;

      if (!enable) begin
        fsm_state <= S_RESET;
      end else if (restart) begin
        fsm_state  <= S_SEARCH;
        timer      <= 9'(PRESET_CYCLES);
        counting   <= 1'b0;
        zero_check <= 1'b0;
        search_bit <= 3'd6;
        faster     <= '0;
        band_trial <= 7'd64;
        cal_fail   <= 1'b0;
      end else begin
        case (fsm_state)
          S_RESET: begin
            fsm_state <= S_BIAS;
            timer     <= 9'(BIAS_CYCLES - 1);
          end

          S_BIAS: begin
            if (timer != 0) timer <= timer - 1'b1;
            else begin
              fsm_state  <= S_SEARCH;
              timer      <= 9'(PRESET_CYCLES);
              counting   <= 1'b0;
              zero_check <= 1'b0;
              search_bit <= 3'd6;
              faster     <= '0;
              band_trial <= 7'd64;
              cal_fail   <= 1'b0;
            end
          end

          // one-sided search, faster holds the slowest band found too fast so far
          S_SEARCH: begin
            if (timer != 0) begin
              timer <= timer - 1'b1;
            end else if (band_manual) begin
              fsm_state  <= S_ACQUIRE;
              error_sum  <= '0;
              hold_count <= '0;
            end else if (!counting) begin
              counting     <= 1'b1;
              window_start <= fb_count;
              timer        <= 9'(SEARCH_WINDOW - 1);
            end else begin
              counting <= 1'b0;
              timer    <= 9'(BAND_SETTLE_CYCLES);
              if (zero_check) begin
                if (too_fast) begin
                  band_found <= 7'd1;
                  fsm_state  <= S_ACQUIRE;
                  error_sum  <= '0;
                  hold_count <= '0;
                end else begin
                  band_found <= 7'd0;
                  cal_fail   <= 1'b1;
                  fsm_state  <= S_FAIL;
                end
              end else begin
                faster <= faster_next;
                if (search_bit != 0) begin
                  search_bit <= search_bit - 1'b1;
                  band_trial <= faster_next | (7'd1 << (search_bit - 1'b1));
                end else if (faster_next == 7'd127) begin
                  band_found <= 7'd127;
                  cal_fail   <= 1'b1;
                  fsm_state  <= S_FAIL;
                end else if (faster_next == 7'd0) begin
                  // no trial was too fast, so band 0 itself decides
                  zero_check <= 1'b1;
                  band_trial <= 7'd0;
                end else begin
                  band_found <= faster_next + 1'b1;
                  fsm_state  <= S_ACQUIRE;
                  error_sum  <= '0;
                  hold_count <= '0;
                end
              end
            end
          end

          // lock when the count error stays within +-1 for LOCK_CYCLES cycles in a row. An error
          // that leaves +-1 restarts the count clamped to +-1, not zeroed, because a restart always
          // falls just after a count step and a zeroed error would let 0.78% through.
          S_ACQUIRE: begin
            if (error_next > 1 || error_next < -1) begin
              error_sum  <= error_next > 1 ? 4'sd1 : -4'sd1;
              hold_count <= '0;
            end else if (hold_count == 9'(LOCK_CYCLES - 1)) begin
              error_sum <= '0;
              if (dcc_manual) fsm_state <= S_LOCKED;
              else begin
                fsm_state  <= S_TRIM;
                trim_phase <= '0;
                trim_chop  <= 1'b0;
                trim_bit   <= 3'd4;
                trim_code  <= 5'd16;
                timer      <= 9'(TRIM_WAIT);
              end
            end else begin
              error_sum  <= error_next;
              hold_count <= hold_count + 1'b1;
            end
          end

          S_TRIM, S_LOCKED: begin
            if (error_next > 1 || error_next < -1) begin
              lol <= 1'b1;
              if (auto_recal) begin
                fsm_state  <= S_SEARCH;
                timer      <= 9'(PRESET_CYCLES);
                counting   <= 1'b0;
                zero_check <= 1'b0;
                search_bit <= 3'd6;
                faster     <= '0;
                band_trial <= 7'd64;
              end else fsm_state <= S_HOLD;
            end else begin
              error_sum <= error_next;
              if (fsm_state == S_TRIM) begin
                if (dcc_manual) fsm_state <= S_LOCKED;
                else if (timer != 0) timer <= timer - 1'b1;
                else if (trim_bit != 0) begin
                  trim_bit  <= trim_bit - 1'b1;
                  trim_code <= trim_next | (5'd1 << (trim_bit - 1'b1));
                  timer     <= 9'(TRIM_WAIT);
                end else if (!trim_chop) begin
                  trim_low  <= trim_next;
                  trim_chop <= 1'b1;
                  trim_bit  <= 3'd4;
                  trim_code <= 5'd16;
                  timer     <= 9'(TRIM_WAIT);
                end else begin
                  dcc_trimmed[trim_phase] <= trim_mean;
                  if (trim_phase == 3'd7) fsm_state <= S_LOCKED;
                  else begin
                    trim_phase <= trim_phase + 1'b1;
                    trim_chop  <= 1'b0;
                    trim_bit   <= 3'd4;
                    trim_code  <= 5'd16;
                    timer      <= 9'(TRIM_WAIT);
                  end
                end
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // registered outputs, so no state decode glitch reaches the analog switches
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      band    <= 7'd127;
      prog    <= 3'd4;
      swallow <= 2'd2;
      rst     <= 1'b1;
      osc_en  <= 1'b0;
      cp_en   <= 1'b0;
      preset  <= 1'b1;
      dcc     <= {8{5'd16}};
      sel     <= '0;
      chop    <= 1'b0;
      locked  <= 1'b0;
      state   <= S_RESET;
    end else begin
      band    <= band_now;
      prog    <= 3'(div_n >> 2);
      swallow <= div_n[1:0];
      rst     <= fsm_state == S_RESET || fsm_state == S_BIAS;
      osc_en  <= fsm_state != S_RESET;
      cp_en   <= fsm_state == S_ACQUIRE || fsm_state == S_TRIM || fsm_state == S_LOCKED || fsm_state == S_HOLD;
      preset  <= fsm_state == S_RESET || fsm_state == S_BIAS || fsm_state == S_SEARCH || fsm_state == S_FAIL;
      for (int k = 0; k < 8; k++) dcc[5*k+:5] <= dcc_now[k];
      sel     <= fsm_state == S_TRIM ? trim_phase : 3'd0;
      chop    <= fsm_state == S_TRIM && trim_chop;
      locked  <= locked_now;
      state   <= fsm_state;
    end
  end

endmodule
