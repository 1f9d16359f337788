// Global Gray counter that drives the pixel bus and blanks it after code 255.
`timescale 1ns/1ps

module gray_counter (
    input  logic       clk,
    input  logic       rst_n,  // asynchronous, active low
    input  logic       st_int,
    output logic [7:0] gray,
    output logic       blank
);

  localparam logic [7:0] GRAY_LAST = 8'b1000_0000;  // Gray(255)

  logic [7:0] binary;
  logic [7:0] binary_next;

  // GRAY TO BINARY AND INCREMENT
  always_comb begin
    for (int i = 0; i < 8; i++) begin
      binary[i] = ^(gray >> i);
    end
  end

  assign binary_next = binary + 8'd1;

  // STATE REGISTERS
  // Reset to Gray(255) with blank high, so the first start writes 255 into every memory.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray  <= GRAY_LAST;
      blank <= 1'b1;
    end else if (st_int) begin
      gray  <= '0;
      blank <= 1'b0;
    end else if (gray != GRAY_LAST) begin
      gray  <= binary_next ^ (binary_next >> 1);
    end else begin
      blank <= 1'b1;
    end
  end

endmodule
