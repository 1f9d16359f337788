`timescale 1ns/1ps

module counter_reset_tb;

  localparam real PERIOD = 100.0;  // ns, 10 MHz
  localparam int  COPIES = 4;

  logic                        clk = 1'b0;
  logic                        rst_n;
  logic [COPIES-1:0]           st_int;  // during reset: x, low, high, toggled
  logic [COPIES-1:0][7:0]      gray;
  logic [COPIES-1:0]           blank;

  bit toggling        = 1'b1;
  int unknown_outputs = 0;

  // COUNTERS
  // One counter for each way st_int is driven while reset is low
  for (genvar copy = 0; copy < COPIES; copy++) begin : counters
    gray_counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .st_int(st_int[copy]),
        .gray  (gray[copy]),
        .blank (blank[copy])
    );
  end

  always #(PERIOD / 2) clk = ~clk;

  always @(negedge clk) begin
    if (toggling) st_int[3] = ~st_int[3];
  end

  // UNKNOWN COUNT
  task automatic count_unknowns(input string point);
    logic [8:0] outputs;
    int         unknown;

    for (int copy = 0; copy < COPIES; copy++) begin
      outputs = {gray[copy], blank[copy]};
      unknown = 0;
      for (int index = 0; index < 9; index++) begin
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
      end
      if (unknown != 0) begin
        $display("%t: %0d unknown of gray %b blank %b, counter %0d, %s", $realtime, unknown,
                 gray[copy], blank[copy], copy, point);
      end
      unknown_outputs += unknown;
    end
  endtask

  task automatic wait_periods(input int periods);
    repeat (periods) @(negedge clk);
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 10);

    // Reset from time 0 is applied in the NBA region, so every counter is already waiting on it.
    rst_n <= 1'b0;
    st_int = 4'b0_1_0_x;

    #10;
    count_unknowns("reset, before the first clock edge");
    wait_periods(4);
    #(PERIOD / 4);
    count_unknowns("reset, clock running");

    // Counter 2 keeps st_int high through the release.
    wait_periods(1);
    toggling = 1'b0;
    st_int   = 4'b0_1_0_0;
    wait_periods(1);
    rst_n = 1'b1;
    #(PERIOD / 4);
    count_unknowns("reset released");
    wait_periods(1);
    st_int = 4'b0_0_0_0;
    wait_periods(3);
    #(PERIOD / 4);
    count_unknowns("after release");

    // FIRST START
    wait_periods(1);
    st_int = 4'b1_1_1_1;
    wait_periods(1);
    #(PERIOD / 4);
    count_unknowns("start");
    wait_periods(1);
    st_int = 4'b0_0_0_0;
    wait_periods(100);
    #(PERIOD / 4);
    count_unknowns("counting after the first start");
    wait_periods(200);
    #(PERIOD / 4);
    count_unknowns("blanking after the first start");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
