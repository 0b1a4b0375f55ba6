`timescale 1ns / 1ps

module rxpll_fb_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fb,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_stable;

  // counter in the fb domain
  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // two-flop synchroniser on the falling edge of ref, half a period from the aligned edges,
  // so a read in lock never races an fb edge
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta   <= '0;
      gray_stable <= '0;
    end else begin
      gray_meta   <= gray;
      gray_stable <= gray_meta;
    end
  end

  // gray to binary
  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    for (int i = 0; i < WIDTH; i++) to_binary[i] = ^(code >> i);
  endfunction

  assign count = to_binary(gray_stable);

endmodule
