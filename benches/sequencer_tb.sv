`timescale 1ns/1ps

module sequencer_tb;

  localparam real PERIOD        = 100.0;  // ns, 10 MHz
  localparam int  START_PERIODS = 10;
  localparam int  LAST_CODE     = 255;
  localparam int  ROWS          = 16;
  localparam int  COLUMNS       = 16;
  localparam int  ROW_PERIODS   = 3 + COLUMNS;  // precharge, evaluate, sense, then each column
  localparam int  READ_PERIODS  = ROWS * ROW_PERIODS;
  localparam int  SHOWN         = 20;           // mismatches printed in full

  // Code k is on the bus START_PERIODS + k periods after the frame request is taken. Blank rises
  // one period after code 255, and the first precharge follows one period later.
  localparam int READ_START    = START_PERIODS + LAST_CODE + 2;
  localparam int FRAME_PERIODS = READ_START + READ_PERIODS;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        frame = 1'b0;
  logic        read = 1'b0;
  logic        range = 1'b0;
  logic [7:0]  gray;
  logic        blank;
  logic        st_int;
  logic        pixel_range;
  logic        pre_b;
  logic [15:0] rs;
  logic        sense;
  logic [15:0] col_sel;
  logic        valid;
  logic [3:0]  row;
  logic [3:0]  col;
  logic        busy;
  logic        overrun;

  int          failures = 0;
  int unsigned seed     = 32'd2417;

  tile_control dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .frame      (frame),
      .read       (read),
      .range      (range),
      .gray       (gray),
      .blank      (blank),
      .st_int     (st_int),
      .pixel_range(pixel_range),
      .pre_b      (pre_b),
      .rs         (rs),
      .sense      (sense),
      .col_sel    (col_sel),
      .valid      (valid),
      .row        (row),
      .col        (col),
      .busy       (busy),
      .overrun    (overrun)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("%t: %s", $realtime, message);
  endtask

  function automatic int pick(input int low, input int high);
    return low + int'($urandom(seed) % (high - low + 1));
  endfunction

  // REFERENCE MODEL
  // The model counts the rising edges since a request was taken and derives every output from
  // that count. Gray codes come from a table built by reflection.
  typedef enum int {IDLE, FRAMING, READING} mode_t;
  typedef enum int {IN_START, IN_COUNT, IN_FRAME_READOUT, IN_READ} phase_t;

  logic [7:0] gray_table[256];
  mode_t      mode             = IDLE;
  int         elapsed          = 0;
  logic       range_expected   = 1'b0;
  logic       overrun_expected = 1'b0;
  logic       just_ended       = 1'b0;  // the previous edge ended a readout

  initial begin
    gray_table[0] = 8'd0;
    for (int width = 0; width < 8; width++) begin
      for (int index = 0; index < (1 << width); index++) begin
        gray_table[(2 << width) - 1 - index] = gray_table[index] | (8'd1 << width);
      end
    end
  end

  // Stimulus coverage
  int ignored[2][4];        // frame or read, by phase_t
  int frames_taken[2];      // by range
  int reads_taken       = 0;
  int both_at_idle      = 0;
  int back_to_back      = 0;
  int range_changes     = 0;
  int resets_during[4];     // by phase_t
  int tiles_read        = 0;
  int st_int_pulses     = 0;
  logic last_frame_range = 1'bx;

  function automatic string phase_name(input int phase);
    case (phase)
      IN_START:         return "during st_int";
      IN_COUNT:         return "while counting";
      IN_FRAME_READOUT: return "in a frame's readout";
      default:          return "in a read";
    endcase
  endfunction

  function automatic phase_t phase_of();
    if (mode == READING) return IN_READ;
    if (elapsed < START_PERIODS) return IN_START;
    if (elapsed < READ_START) return IN_COUNT;
    return IN_FRAME_READOUT;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      if (mode != IDLE) resets_during[phase_of()]++;
      mode             = IDLE;
      elapsed          = 0;
      range_expected   = 1'b0;
      overrun_expected = 1'b0;
      just_ended       = 1'b0;
    end else if (mode != IDLE) begin
      if (frame === 1'b1) ignored[0][phase_of()]++;
      if (read === 1'b1) ignored[1][phase_of()]++;
      if (frame === 1'b1 || read === 1'b1) overrun_expected = 1'b1;
      elapsed++;
      just_ended = (elapsed == ((mode == FRAMING) ? FRAME_PERIODS : READ_PERIODS));
      if (just_ended) mode = IDLE;
    end else begin
      if (frame === 1'b1) begin
        mode           = FRAMING;
        range_expected = range;
        frames_taken[range]++;
        if (last_frame_range !== 1'bx && last_frame_range !== range) range_changes++;
        last_frame_range = range;
        if (read === 1'b1) begin
          overrun_expected = 1'b1;
          both_at_idle++;
        end
      end else if (read === 1'b1) begin
        mode = READING;
        reads_taken++;
      end
      if (mode != IDLE) begin
        elapsed = 0;
        if (just_ended) back_to_back++;
      end
      just_ended = 1'b0;
    end
  end

  // OUTPUT MONITOR
  // Every output leaves a register, so each moves at most once an edge, st_int only on falling
  // edges and the others only on rising ones. Reset may move any of them.
  localparam int OUTPUTS = 13;
  localparam int ST_INT  = 2;
  string names[OUTPUTS] = '{"gray", "blank", "st_int", "pixel_range", "pre_b", "rs", "sense",
                            "col_sel", "valid", "row", "col", "busy", "overrun"};

  realtime last_rise  = -1.0;
  realtime last_fall  = -1.0;
  int      events[OUTPUTS];
  logic    reset_seen = 1'b1;  // reset since the last check

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  task automatic moved(input int index);
    events[index]++;
    if (rst_n !== 1'b1) return;
    if (index == ST_INT) begin
      if (!(clk === 1'b0 && $realtime == last_fall)) fail("st_int moved away from a falling edge");
    end else if (!(clk === 1'b1 && $realtime == last_rise)) begin
      fail($sformatf("%s moved away from a rising edge", names[index]));
    end
  endtask

  always @(gray) moved(0);
  always @(blank) moved(1);
  always @(st_int) moved(2);
  always @(pixel_range) moved(3);
  always @(pre_b) moved(4);
  always @(rs) moved(5);
  always @(sense) moved(6);
  always @(col_sel) moved(7);
  always @(valid) moved(8);
  always @(row) moved(9);
  always @(col) moved(10);
  always @(busy) moved(11);
  always @(overrun) moved(12);

  // st_int must be high for exactly START_PERIODS periods, unless reset cuts it short.
  realtime st_int_rise = -1.0;

  always @(st_int) begin
    if (rst_n !== 1'b1) st_int_rise = -1.0;
    else if (st_int === 1'b1) st_int_rise = $realtime;
    else if (st_int === 1'b0 && st_int_rise >= 0.0) begin
      if ($realtime - st_int_rise != START_PERIODS * PERIOD) begin
        fail($sformatf("st_int was high for %0.1f ns", $realtime - st_int_rise));
      end
      st_int_pulses++;
      st_int_rise = -1.0;
    end
  end

  always @(negedge rst_n) st_int_rise = -1.0;

  // CHECK OF EVERY HALF PERIOD
  logic [7:0] gray_checked;  // bus at the previous check
  int         next_pixel = 0;

  always @(negedge rst_n) begin
    reset_seen = 1'b1;
    next_pixel = 0;
  end

  always @(posedge clk) begin
    #(PERIOD / 4);
    check_outputs(1'b0);
  end

  always @(negedge clk) begin
    #(PERIOD / 4);
    check_outputs(1'b1);
  end

  task automatic compare(input string name, input logic [15:0] found, input logic [15:0] expected);
    if (found !== expected) begin
      fail($sformatf("%s is %h, expected %h (%s, period %0d)", name, found, expected, mode.name(),
                     elapsed));
    end
  endtask

  task automatic check_outputs(input logic after_fall);
    int         code;
    logic       blank_expected;
    logic       st_int_expected;
    int         readout_period;
    int         row_expected;
    int         step;
    logic [7:0] pixel;
    logic [7:0] difference;
    int         changed;

    // Expected values
    code            = LAST_CODE;
    blank_expected  = 1'b1;
    st_int_expected = 1'b0;
    readout_period  = -1;
    if (mode == FRAMING) begin
      if (after_fall) st_int_expected = (elapsed < START_PERIODS);
      else st_int_expected = (elapsed >= 1 && elapsed <= START_PERIODS);
      if (elapsed >= 1) begin
        code           = (elapsed <= START_PERIODS) ? 0 : elapsed - START_PERIODS;
        code           = (code > LAST_CODE) ? LAST_CODE : code;
        blank_expected = (elapsed > START_PERIODS + LAST_CODE);
      end
      if (elapsed >= READ_START) readout_period = elapsed - READ_START;
    end else if (mode == READING) begin
      readout_period = elapsed;
    end
    row_expected = readout_period / ROW_PERIODS;
    step         = readout_period % ROW_PERIODS;

    compare("gray", gray, gray_table[code]);
    compare("blank", blank, blank_expected);
    compare("st_int", st_int, st_int_expected);
    compare("pixel_range", pixel_range, range_expected);
    compare("busy", busy, mode != IDLE);
    compare("overrun", overrun, overrun_expected);
    if (readout_period < 0) begin
      compare("pre_b", pre_b, 1'b1);
      compare("rs", rs, 16'd0);
      compare("sense", sense, 1'b0);
      compare("col_sel", col_sel, 16'd0);
      compare("valid", valid, 1'b0);
    end else begin
      compare("pre_b", pre_b, step != 0);
      compare("rs", rs, (step == 1 || step == 2) ? 16'd1 << row_expected : 16'd0);
      compare("sense", sense, step == 2);
      compare("col_sel", col_sel, (step >= 3) ? 16'd1 << (step - 3) : 16'd0);
      compare("valid", valid, step >= 3);
      if (step >= 3) begin
        compare("row", row, row_expected);
        compare("col", col, step - 3);
      end
    end
    pixel = {row, col};
    if ($isunknown(pixel)) fail($sformatf("row %b col %b", row, col));

    // Every pixel once and in order in each readout, whatever the model says
    if (!after_fall) begin
      if (readout_period == 0 && next_pixel != 0) begin
        fail($sformatf("readout cut at pixel %0d", next_pixel));
      end
      if (valid === 1'b1) begin
        if (pixel !== next_pixel[7:0]) begin
          fail($sformatf("row %0d col %0d read where pixel %0d was due", row, col, next_pixel));
        end
        next_pixel = (pixel + 1) % (ROWS * COLUMNS);
        if (next_pixel == 0) tiles_read++;
      end
    end

    // One bit per count on the bus, none while it holds. Icarus 13 miscounts $countones and
    // $isunknown of an expression, so both go through a variable.
    difference = gray ^ gray_checked;
    changed    = $countones(difference);
    if (!reset_seen && (changed > 1 || events[0] > 1)) begin
      fail($sformatf("gray changed %0d bits in %0d events", changed, events[0]));
    end
    gray_checked = gray;

    if (!reset_seen) begin
      for (int index = 0; index < OUTPUTS; index++) begin
        if (events[index] > 1) begin
          fail($sformatf("%s moved %0d times at one edge", names[index], events[index]));
        end
      end
    end
    for (int index = 0; index < OUTPUTS; index++) events[index] = 0;
    reset_seen = (rst_n !== 1'b1);
  endtask

  // STIMULUS
  // Inputs change on falling edges, and a request is high for one period unless said otherwise.
  logic stir_range = 1'b0;  // range moves every period between requests

  task automatic wait_periods(input int periods);
    repeat (periods) begin
      @(negedge clk);
      if (stir_range) range = pick(0, 1);
    end
  endtask

  task automatic request(input logic frame_value, input logic read_value, input logic range_value,
                         input int periods = 1);
    frame = frame_value;
    read  = read_value;
    range = range_value;
    wait_periods(periods);
    frame = 1'b0;
    read  = 1'b0;
  endtask

  task automatic wait_idle();
    int bound = FRAME_PERIODS + 2;
    while (mode != IDLE && bound > 0) begin
      wait_periods(1);
      bound--;
    end
    if (mode != IDLE) fail("the model never went idle");
  endtask

  // Returns in the period that follows the given edge count, so a request made now is sampled
  // with exactly that count behind it.
  task automatic wait_elapsed(input int count);
    int bound = FRAME_PERIODS + 2;
    while (mode != IDLE && elapsed < count && bound > 0) begin
      wait_periods(1);
      bound--;
    end
    if (mode == IDLE || elapsed != count) fail($sformatf("period %0d was never reached", count));
  endtask

  // Reset falls a fraction of a nanosecond off the clock grid, so it never meets an edge, and
  // rises on a falling edge.
  task automatic reset_pulse(input int periods);
    #(0.3 + pick(0, 98));
    rst_n = 1'b0;
    #1;
    if (gray !== gray_table[LAST_CODE] || blank !== 1'b1 || st_int !== 1'b0 || pre_b !== 1'b1 ||
        rs !== '0 || sense !== 1'b0 || col_sel !== '0 || valid !== 1'b0 || busy !== 1'b0 ||
        overrun !== 1'b0) begin
      fail($sformatf({"reset gave gray %b blank %b st_int %b pre_b %b rs %h sense %b col_sel %h ",
                      "valid %b busy %b overrun %b"}, gray, blank, st_int, pre_b, rs, sense, col_sel,
                     valid, busy, overrun));
    end
    wait_periods(periods);
    rst_n = 1'b1;
  endtask

  // A request made with a given count of the running frame or read behind it
  task automatic request_while_busy(input logic start_frame, input int count,
                                    input logic frame_value, input logic read_value);
    reset_pulse(2);  // clears overrun
    wait_periods(pick(1, 3));
    request(start_frame, !start_frame, pick(0, 1));
    wait_elapsed(count);
    request(frame_value, read_value, !range_expected);
    wait_idle();
  endtask

  task automatic reset_while_busy(input logic start_frame, input int count);
    request(start_frame, !start_frame, pick(0, 1));
    wait_elapsed(count);
    reset_pulse(pick(1, 4));
    wait_periods(pick(1, 5));
    request(1'b0, 1'b1, 1'b0);
    wait_idle();
    request(1'b1, 1'b0, pick(0, 1));
    wait_idle();
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // Reset from time 0 is applied in the NBA region, so the design is already waiting on it.
    rst_n <= 1'b0;
    wait_periods(4);
    rst_n = 1'b1;
    wait_periods(5);

    // FRAMES BACK TO BACK, RANGE CHANGED BETWEEN THEM
    request(1'b1, 1'b0, 1'b1);
    wait_idle();
    request(1'b1, 1'b0, 1'b0);
    wait_idle();
    stir_range = 1'b1;
    request(1'b1, 1'b0, 1'b1);
    wait_idle();
    stir_range = 1'b0;
    wait_periods(3);

    // READ REQUESTS
    // Each read comes with range against pixel_range, which must not follow it.
    request(1'b1, 1'b0, 1'b0);
    wait_idle();
    request(1'b0, 1'b1, 1'b1);
    wait_idle();
    request(1'b0, 1'b1, 1'b1);
    wait_idle();
    request(1'b1, 1'b0, 1'b1);
    wait_idle();
    request(1'b0, 1'b1, 1'b0);
    wait_idle();
    wait_periods(7);

    // FRAME AND READ AT ONE IDLE EDGE
    request(1'b1, 1'b1, 1'b1);
    wait_idle();

    // REQUESTS WHILE BUSY
    // Each case starts from reset, so overrun shows that one request alone.
    for (int kind = 0; kind < 2; kind++) begin
      request_while_busy(1'b1, 0, kind == 0, kind == 1);                   // first edge of st_int
      request_while_busy(1'b1, START_PERIODS - 1, kind == 0, kind == 1);   // last edge of st_int
      request_while_busy(1'b1, START_PERIODS, kind == 0, kind == 1);       // first count
      request_while_busy(1'b1, pick(11, 250), kind == 0, kind == 1);
      request_while_busy(1'b1, READ_START - 1, kind == 0, kind == 1);      // edge after blank rose
      request_while_busy(1'b1, READ_START, kind == 0, kind == 1);
      request_while_busy(1'b1, pick(READ_START + 1, FRAME_PERIODS - 2), kind == 0, kind == 1);
      request_while_busy(1'b1, FRAME_PERIODS - 1, kind == 0, kind == 1);   // edge where busy falls
      request_while_busy(1'b0, 0, kind == 0, kind == 1);
      request_while_busy(1'b0, pick(1, READ_PERIODS - 2), kind == 0, kind == 1);
      request_while_busy(1'b0, READ_PERIODS - 1, kind == 0, kind == 1);
    end
    request_while_busy(1'b1, pick(20, 200), 1'b1, 1'b1);
    request_while_busy(1'b0, pick(20, 200), 1'b1, 1'b1);

    // A request held for several periods is taken once.
    reset_pulse(2);
    wait_periods(2);
    request(1'b1, 1'b0, 1'b1, 3);
    wait_idle();
    request(1'b0, 1'b1, 1'b0, 2);
    wait_idle();

    // RESET IN MID-FRAME AND MID-READ
    // Reset falls within a period of the count given, so each range stops one short.
    reset_while_busy(1'b1, pick(0, START_PERIODS - 2));
    reset_while_busy(1'b1, pick(START_PERIODS, READ_START - 2));
    reset_while_busy(1'b1, pick(READ_START, FRAME_PERIODS - 2));
    reset_while_busy(1'b0, pick(0, READ_PERIODS - 2));
    reset_while_busy(1'b0, pick(0, READ_PERIODS - 2));

    // RANDOM REQUESTS
    stir_range = 1'b1;
    for (int period = 0; period < 20000; period++) begin
      case (pick(0, 399))
        0, 1:    request(1'b1, 1'b0, pick(0, 1), pick(1, 3));
        2, 3:    request(1'b0, 1'b1, pick(0, 1), pick(1, 3));
        4:       request(1'b1, 1'b1, pick(0, 1));
        5:       if (pick(0, 9) == 0) reset_pulse(pick(1, 3));
        default: wait_periods(1);
      endcase
    end
    stir_range = 1'b0;
    wait_idle();
    wait_periods(3);

    // COVERAGE
    for (int kind = 0; kind < 2; kind++) begin
      for (int phase = 0; phase < 4; phase++) begin
        if (ignored[kind][phase] == 0) begin
          fail($sformatf("no %s request came %s", kind ? "read" : "frame", phase_name(phase)));
        end
      end
    end
    for (int phase = 0; phase < 4; phase++) begin
      if (resets_during[phase] == 0) fail($sformatf("no reset came %s", phase_name(phase)));
    end
    if (frames_taken[0] == 0 || frames_taken[1] == 0) fail("frames were not taken in both ranges");
    if (range_changes == 0) fail("range never changed between frames");
    if (reads_taken == 0) fail("no read was taken");
    if (both_at_idle == 0) fail("frame and read never came at one idle edge");
    if (back_to_back == 0) fail("no request came at the first idle edge");
    if (st_int_pulses == 0) fail("no whole st_int pulse was measured");
    if (tiles_read == 0) fail("no whole tile was read");

    $display("frames %0d+%0d, reads %0d, tiles read %0d, st_int pulses %0d, back to back %0d",
             frames_taken[0], frames_taken[1], reads_taken, tiles_read, st_int_pulses, back_to_back);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
