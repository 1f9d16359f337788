// Co-simulation wrapper of the Gray counter with one input vector and one output vector.
`timescale 1ns/1ps
module gray_cosim (
    input  wire [2:0] control,  // clk, rst_n, st_int
    output wire [8:0] bus       // gray[7:0], blank
);

  gray_counter counter (
      .clk   (control[2]),
      .rst_n (control[1]),
      .st_int(control[0]),
      .gray  (bus[8:1]),
      .blank (bus[0])
  );

endmodule
