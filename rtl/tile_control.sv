// Tile control that runs frames and readouts around the Gray counter and selects rows and columns.
`timescale 1ns/1ps

module tile_control (
    input  logic        clk,
    input  logic        rst_n,        // asynchronous, active low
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
    output logic        overrun
);

  localparam logic [3:0] START_LAST  = 4'd9;   // st_int lasts 10 periods
  localparam logic [3:0] ROW_LAST    = 4'd15;
  localparam logic [3:0] COLUMN_LAST = 4'd15;

  typedef enum logic [2:0] {
    IDLE,
    START,      // st_int high
    COUNT,      // counter running, waiting for blank
    PRECHARGE,
    EVALUATE,
    SENSE,
    SELECT
  } state_t;

  state_t     state;
  state_t     state_next;
  logic [3:0] start_count;
  logic [3:0] start_count_next;
  logic [3:0] row_next;
  logic [3:0] col_next;

  // GRAY COUNTER
  gray_counter counter (
      .clk   (clk),
      .rst_n (rst_n),
      .st_int(st_int),
      .gray  (gray),
      .blank (blank)
  );

  // SEQUENCE
  // The row and column registers are the readout's own counters. Both wrap to zero at the end of
  // a tile, so they are zero whenever the sequencer is idle.
  always_comb begin
    state_next       = state;
    start_count_next = start_count;
    row_next         = row;
    col_next         = col;

    case (state)
      IDLE: begin
        if (frame) begin
          state_next       = START;
          start_count_next = '0;
        end else if (read) begin
          state_next = PRECHARGE;
        end
      end

      START: begin
        if (start_count == START_LAST) state_next = COUNT;
        else start_count_next = start_count + 4'd1;
      end

      COUNT:     if (blank) state_next = PRECHARGE;
      PRECHARGE: state_next = EVALUATE;
      EVALUATE:  state_next = SENSE;

      SENSE: begin
        state_next = SELECT;
        col_next   = '0;
      end

      SELECT: begin
        col_next = col + 4'd1;
        if (col == COLUMN_LAST) begin
          row_next = row + 4'd1;
          if (row == ROW_LAST) state_next = IDLE;
          else state_next = PRECHARGE;
        end
      end

      default: state_next = IDLE;
    endcase
  end

  // REGISTERS ON RISING EDGES
  // Every output below leaves a register. The row only changes on the way into a precharge, so rs
  // decodes the present row, and col_sel is a one-hot shift started by the sense period.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      start_count <= '0;
      row         <= '0;
      col         <= '0;
      pre_b       <= 1'b1;
      rs          <= '0;
      sense       <= 1'b0;
      col_sel     <= '0;
      valid       <= 1'b0;
      busy        <= 1'b0;
      overrun     <= 1'b0;
      pixel_range <= 1'b0;
    end else begin
      state       <= state_next;
      start_count <= start_count_next;
      row         <= row_next;
      col         <= col_next;
      pre_b       <= (state_next != PRECHARGE);
      rs          <= (state_next == EVALUATE || state_next == SENSE) ? 16'd1 << row : '0;
      sense       <= (state_next == SENSE);
      col_sel     <= (state_next != SELECT) ? '0 : (state == SENSE) ? 16'd1 : col_sel << 1;
      valid       <= (state_next == SELECT);
      busy        <= (state_next != IDLE);

      // A frame and a read at the same idle edge take the frame and count the read as ignored.
      if (state == IDLE) begin
        if (frame) pixel_range <= range;
        if (frame && read) overrun <= 1'b1;
      end else if (frame || read) begin
        overrun <= 1'b1;
      end
    end
  end

  // START PULSE ON FALLING EDGES
  // st_int is launched on the falling edge, so the pixels write the idle bus, Gray(255), half a
  // period before the counter loads Gray(0). Its path to the counter is a half-period path.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) st_int <= 1'b0;
    else st_int <= (state == START);
  end

endmodule
