`timescale 1ns/1ps

module sequencer_reset_tb;

  localparam real PERIOD = 100.0;  // ns, 10 MHz
  localparam int  COPIES = 4;
  localparam int  WIDTH  = 56;     // output bits of one copy

  logic              clk = 1'b0;
  logic              rst_n;
  logic [COPIES-1:0] frame;  // during reset: x, low, high, toggled
  logic [COPIES-1:0] read;
  logic [COPIES-1:0] range;

  logic [COPIES-1:0][7:0]  gray;
  logic [COPIES-1:0]       blank;
  logic [COPIES-1:0]       st_int;
  logic [COPIES-1:0]       pixel_range;
  logic [COPIES-1:0]       pre_b;
  logic [COPIES-1:0][15:0] rs;
  logic [COPIES-1:0]       sense;
  logic [COPIES-1:0][15:0] col_sel;
  logic [COPIES-1:0]       valid;
  logic [COPIES-1:0][3:0]  row;
  logic [COPIES-1:0][3:0]  col;
  logic [COPIES-1:0]       busy;
  logic [COPIES-1:0]       overrun;

  bit toggling        = 1'b1;
  int unknown_outputs = 0;

  // TILE CONTROLS
  // One for each way the inputs are driven while reset is low
  for (genvar copy = 0; copy < COPIES; copy++) begin : controls
    tile_control dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .frame      (frame[copy]),
        .read       (read[copy]),
        .range      (range[copy]),
        .gray       (gray[copy]),
        .blank      (blank[copy]),
        .st_int     (st_int[copy]),
        .pixel_range(pixel_range[copy]),
        .pre_b      (pre_b[copy]),
        .rs         (rs[copy]),
        .sense      (sense[copy]),
        .col_sel    (col_sel[copy]),
        .valid      (valid[copy]),
        .row        (row[copy]),
        .col        (col[copy]),
        .busy       (busy[copy]),
        .overrun    (overrun[copy])
    );
  end

  always #(PERIOD / 2) clk = ~clk;

  always @(negedge clk) begin
    if (toggling) begin
      frame[3] = ~frame[3];
      read[3]  = ~read[3];
      range[3] = ~range[3];
    end
  end

  // UNKNOWN COUNT
  task automatic count_unknowns(input string point);
    logic [WIDTH-1:0] outputs;
    int               unknown;

    for (int copy = 0; copy < COPIES; copy++) begin
      outputs = {gray[copy], blank[copy], st_int[copy], pixel_range[copy], pre_b[copy], rs[copy],
                 sense[copy], col_sel[copy], valid[copy], row[copy], col[copy], busy[copy],
                 overrun[copy]};
      unknown = 0;
      for (int index = 0; index < WIDTH; index++) begin
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
      end
      if (unknown != 0) begin
        $display("%t: %0d unknown of %b, control %0d, %s", $realtime, unknown, outputs, copy,
                 point);
      end
      unknown_outputs += unknown;
    end
  endtask

  task automatic wait_periods(input int periods);
    repeat (periods) @(negedge clk);
  endtask

  task automatic check_after(input int periods, input string point);
    wait_periods(periods);
    #(PERIOD / 4);
    count_unknowns(point);
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 10);

    // Reset from time 0 is applied in the NBA region, so every control is already waiting on it.
    rst_n <= 1'b0;
    frame = 4'b0_1_0_x;
    read  = 4'b0_1_0_x;
    range = 4'b0_1_0_x;

    #10;
    count_unknowns("reset, before the first clock edge");
    check_after(4, "reset, clock running");

    // Control 2 keeps its requests high through the release and takes a frame at the first edge.
    wait_periods(1);
    toggling = 1'b0;
    frame    = 4'b0_1_0_0;
    read     = 4'b0_1_0_0;
    range    = 4'b0_1_0_0;
    wait_periods(1);
    rst_n = 1'b1;
    #(PERIOD / 4);
    count_unknowns("reset released");
    wait_periods(1);
    frame = 4'b0_0_0_0;
    read  = 4'b0_0_0_0;
    range = 4'b0_0_0_0;
    check_after(3, "after release");

    // FRAME ON EVERY CONTROL
    wait_periods(1);
    frame = 4'b1_1_1_1;
    range = 4'b1_0_1_0;
    check_after(1, "frame request");
    frame = 4'b0_0_0_0;
    check_after(4, "st_int");
    check_after(100, "counting");
    check_after(200, "readout of the frame");
    check_after(300, "after the frame");

    // READ ON EVERY CONTROL
    wait_periods(1);
    read = 4'b1_1_1_1;
    check_after(1, "read request");
    read = 4'b0_0_0_0;
    check_after(150, "readout of the read");
    check_after(200, "after the read");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
