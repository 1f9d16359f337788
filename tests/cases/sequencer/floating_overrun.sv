module tile_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        frame,
    input  logic        read,
    input  logic        range,
    output logic [7:0]  gray,
    output logic        blank,
    output logic        st_int,
    output logic        pixel_range,
    output logic        pre_b,
    output logic [15:0] rs,
    output logic        sense,
    output logic [15:0] col_sel,
    output logic        valid,
    output logic [3:0]  row,
    output logic [3:0]  col,
    output logic        busy,
    output wire         overrun
);

  // Idle values, with overrun left floating
  assign gray        = 8'b1000_0000;
  assign blank       = 1'b1;
  assign st_int      = 1'b0;
  assign pixel_range = 1'b0;
  assign pre_b       = 1'b1;
  assign rs          = '0;
  assign sense       = 1'b0;
  assign col_sel     = '0;
  assign valid       = 1'b0;
  assign row         = '0;
  assign col         = '0;
  assign busy        = 1'b0;

endmodule
