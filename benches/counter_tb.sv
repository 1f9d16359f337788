`timescale 1ns/1ps

module counter_tb;

  localparam real PERIOD        = 100.0;  // ns, 10 MHz
  localparam int  LAST_CODE     = 255;
  localparam int  FRAME_PERIODS = 320;    // 256 counts and 64 of blanking
  localparam int  PARKED        = 1000;   // model state after reset, past the last code
  localparam int  SHOWN         = 20;     // mismatches printed in full

  logic       clk = 1'b0;
  logic       rst_n;
  logic       st_int = 1'b0;
  logic [7:0] gray;
  logic       blank;

  int          failures = 0;
  int unsigned seed     = 32'd1305;

  gray_counter dut (
      .clk   (clk),
      .rst_n (rst_n),
      .st_int(st_int),
      .gray  (gray),
      .blank (blank)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("%t: %s", $realtime, message);
  endtask

  // REFERENCE MODEL
  // The table is built by reflection, 0 1 | 11 10 | 110 111 101 100 and so on, rather than by the
  // shift and XOR of the RTL.
  logic [7:0] gray_table[256];
  int         edges_since_start = PARKED;

  initial begin
    gray_table[0] = 8'd0;
    for (int width = 0; width < 8; width++) begin
      for (int index = 0; index < (1 << width); index++) begin
        gray_table[(2 << width) - 1 - index] = gray_table[index] | (8'd1 << width);
      end
    end
  end

  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) edges_since_start <= PARKED;
    else if (st_int === 1'b1) edges_since_start <= 0;
    else if (edges_since_start < PARKED) edges_since_start <= edges_since_start + 1;
  end

  function automatic int expected_code();
    return (edges_since_start > LAST_CODE) ? LAST_CODE : edges_since_start;
  endfunction

  function automatic logic expected_blank();
    return edges_since_start > LAST_CODE;
  endfunction

  // BUS MONITOR
  // The bus may move only in the time step of a rising clock edge, or while reset is low.
  realtime    last_rise  = -1.0;
  int         bus_events = 0;
  logic       reset_seen = 1'b1;
  logic [7:0] gray_checked;  // bus at the previous check

  always @(posedge clk) last_rise = $realtime;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(gray) begin
    bus_events++;
    if (rst_n === 1'b1 && !(clk === 1'b1 && $realtime == last_rise)) begin
      fail($sformatf("gray moved to %b away from a rising clock edge", gray));
    end
  end

  always @(blank) begin
    if (rst_n === 1'b1 && !(clk === 1'b1 && $realtime == last_rise)) begin
      fail($sformatf("blank moved to %b away from a rising clock edge", blank));
    end
  end

  // CHECK OF EVERY PERIOD
  bit code_seen[256];
  int blank_periods = 0;

  always @(posedge clk) begin
    #(PERIOD / 4);
    check_period();
  end

  task automatic check_period();
    logic [7:0] expected_gray;
    logic [7:0] difference;
    int         changed;

    expected_gray = gray_table[expected_code()];
    if (gray !== expected_gray || blank !== expected_blank()) begin
      fail($sformatf("gray %b blank %b, expected %b blank %b (code %0d)", gray, blank,
                     expected_gray, expected_blank(), expected_code()));
    end

    // One bit per count and none in blanking. Starts and resets are skipped, because a start in
    // mid-frame and a reset may each change several bits. Icarus 13 miscounts $countones of an
    // expression, so the XOR goes through a variable.
    difference = gray ^ gray_checked;
    changed    = $countones(difference);
    if (!reset_seen && rst_n === 1'b1 && edges_since_start != 0) begin
      if (expected_blank() && (changed != 0 || bus_events != 0)) begin
        fail($sformatf("gray changed %0d bits in %0d events in blanking", changed, bus_events));
      end else if (!expected_blank() && (changed != 1 || bus_events != 1)) begin
        fail($sformatf("gray changed %0d bits in %0d events at count %0d", changed, bus_events,
                       expected_code()));
      end
    end

    if (rst_n === 1'b1 && !expected_blank()) code_seen[expected_code()] = 1'b1;
    if (rst_n === 1'b1 && expected_blank() && edges_since_start < PARKED) blank_periods++;
    gray_checked = gray;
    bus_events   = 0;
    reset_seen   = (rst_n !== 1'b1);
  endtask

  // STIMULUS
  // The architecture drives st_int high for two periods, from one falling edge to another, once
  // every 320 periods. The counter clears on any rising edge that samples st_int high, so starts
  // anywhere in the frame and pulses of one to twelve periods are driven as well.
  task automatic wait_periods(input int periods);
    repeat (periods) @(negedge clk);
  endtask

  task automatic frame(input int start_periods, input int periods);
    st_int = 1'b1;
    wait_periods(start_periods);
    st_int = 1'b0;
    wait_periods(periods - start_periods);
  endtask

  function automatic int pick(input int low, input int high);
    return low + int'($urandom(seed) % (high - low + 1));
  endfunction

  // Reset falls at a fraction of a nanosecond off the clock grid, so it never meets an edge, and
  // rises on a falling edge.
  task automatic reset_pulse(input int periods);
    #(0.3 + pick(0, 98));
    rst_n = 1'b0;
    #1;
    if (gray !== gray_table[LAST_CODE] || blank !== 1'b1) begin
      fail($sformatf("reset gave gray %b blank %b", gray, blank));
    end
    wait_periods(periods);
    rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // Reset from time 0 is applied in the NBA region, so the counter is already waiting on it.
    rst_n <= 1'b0;
    wait_periods(4);
    rst_n = 1'b1;
    wait_periods(10);

    // NOMINAL FRAMES
    repeat (3) frame(2, FRAME_PERIODS);

    // STARTS IN BLANKING
    frame(2, 257);  // start sampled where blank would rise
    frame(2, 258);
    repeat (4) frame(2, pick(259, FRAME_PERIODS - 1));
    frame(2, FRAME_PERIODS);

    // STARTS IN MID-FRAME
    frame(2, 130);  // across 127 to 128
    repeat (3) frame(2, pick(3, 256));
    frame(2, FRAME_PERIODS);

    // START PULSE LENGTHS
    frame(1, FRAME_PERIODS);
    frame(3, FRAME_PERIODS);
    frame(12, FRAME_PERIODS);
    frame(2, 3);  // next start one period after this one ends
    frame(2, FRAME_PERIODS);

    // RESET IN MID-FRAME
    frame(2, pick(20, 250));
    reset_pulse(3);
    wait_periods(pick(5, 40));
    frame(2, FRAME_PERIODS);

    // RESET IN BLANKING
    frame(2, pick(260, 310));
    reset_pulse(2);
    wait_periods(pick(5, 40));
    frame(2, FRAME_PERIODS);

    // RESET RELEASED DURING A START
    frame(2, 100);
    st_int = 1'b1;
    reset_pulse(2);
    wait_periods(1);
    st_int = 1'b0;
    wait_periods(FRAME_PERIODS - 3);
    frame(2, FRAME_PERIODS);

    // COVERAGE
    for (int code = 0; code <= LAST_CODE; code++) begin
      if (!code_seen[code]) fail($sformatf("code %0d was never checked", code));
    end
    if (blank_periods == 0) fail("blanking was never checked");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
