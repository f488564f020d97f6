// Start-up sequencer, reference domain

module isletclk_sequencer #(
  parameter logic       START_PRESET = 1'b0,
  parameter logic [2:0] BAND_RESET   = 3'd4,
  parameter int         COUNT_BITS   = 12
) (
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic                  enable,
  input  logic                  preset_start,
  input  logic                  search_start,
  input  logic                  lms_en,
  input  logic [3:0]            nint,
  input  logic [19:0]           frac,
  input  logic [2:0]            band_preset,
  input  logic [COUNT_BITS-1:0] fbd_count,
  input  logic                  settled,

  output logic [2:0]            state,
  output logic [2:0]            band,
  output logic                  hold_vctl,
  output logic                  cal_mode,
  output logic                  judge,
  output logic [1:0]            epoch,
  output logic                  lock,
  output logic                  lol,
  output logic                  cal_done,
  output logic                  cal_fail
);

  localparam logic [2:0] RESET       = 3'd0;
  localparam logic [2:0] BIAS_WAIT   = 3'd1;
  localparam logic [2:0] BAND_SEARCH = 3'd2;
  localparam logic [2:0] ACQUIRE     = 3'd3;
  localparam logic [2:0] LOCK_WAIT   = 3'd4;
  localparam logic [2:0] CAL         = 3'd5;
  localparam logic [2:0] LOCKED      = 3'd6;

  // Durations in reference cycles
  localparam int BIAS_CYCLES    = 256;
  localparam int VCTL_SETTLE    = 128;
  localparam int BAND_SETTLE    = 32;
  localparam int COUNT_CYCLES   = 128;
  localparam int ACQUIRE_CYCLES = 32;
  localparam int LOCK_TIMEOUT   = 64 * 256;
  localparam int CAL_BLOCK      = 1024;
  localparam int CAL_BLOCKS     = 32;

  logic [15:0]           timer;
  logic [1:0]            trial;
  logic [COUNT_BITS-1:0] count_start, count;
  logic [2:0]            below;
  logic                  below_valid;
  logic [29:0]           below_error, above_error;
  logic [5:0]            cal_blocks;

  logic [15:0]           settle_end, count_end;
  logic [2:0]            bit_under_test;
  logic [15:0]           vco_cycles;
  logic signed [30:0]    error;
  logic [29:0]           distance;
  logic                  fast;
  logic                  armed, locked, lost;

  // Compare the counted oscillator cycles, count x NINT, with (NINT + FRAC) x 128
  assign count      = fbd_count - count_start;
  assign vco_cycles = 16'(count) * 16'(nint);
  assign error      = $signed({2'b00, vco_cycles, 13'd0}) - $signed({7'd0, nint, frac});
  assign distance   = error[30] ? 30'(-error) : error[29:0];
  assign fast       = error > 0;

  assign settle_end     = (trial == 2'd0) ? 16'(VCTL_SETTLE - 1) : 16'(BAND_SETTLE - 1);
  assign count_end      = settle_end + 16'(COUNT_CYCLES);
  assign bit_under_test = 3'b100 >> trial;

  assign hold_vctl = !(state == ACQUIRE || state == LOCK_WAIT || state == CAL || state == LOCKED);
  assign cal_mode = (state != LOCKED);
  assign judge    = (state == CAL);
  assign armed    = (state == LOCK_WAIT || state == CAL || state == LOCKED);

  isletclk_lock_detector #(
    .COUNT_BITS (COUNT_BITS)
  ) u_lock_detector (
    .clk       (clk),
    .rst_n     (rst_n),
    .arm       (armed),
    .fbd_count (fbd_count),
    .locked    (locked),
    .lost      (lost)
  );

  assign lock = locked;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= START_PRESET ? ACQUIRE : RESET;
      band        <= BAND_RESET;
      epoch       <= '0;
      timer       <= '0;
      trial       <= '0;
      count_start <= '0;
      below       <= '0;
      below_valid <= 1'b0;
      below_error <= '0;
      above_error <= '0;
      cal_blocks  <= '0;
      lol         <= 1'b0;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
    end else begin
      timer <= timer + 1'b1;

      if (locked)
        lol <= 1'b0;

      if (!enable) begin
        state    <= RESET;
        timer    <= '0;
        lol      <= 1'b0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;

      // Restart from the preset band on a write of CTRL with preset
      end else if (preset_start) begin
        state    <= ACQUIRE;
        band     <= band_preset;
        epoch    <= epoch + 1'b1;
        timer    <= '0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;

      // Search the band again for a channel applied without preset
      end else if (search_start && state != RESET && state != BIAS_WAIT) begin
        state       <= BAND_SEARCH;
        timer       <= '0;
        trial       <= '0;
        band        <= 3'b100;
        below_valid <= 1'b0;
        cal_done    <= 1'b0;
        cal_fail    <= 1'b0;

      end else begin
        case (state)
          RESET: begin
            state <= BIAS_WAIT;
            timer <= '0;
          end

          BIAS_WAIT:
            if (timer == 16'(BIAS_CYCLES - 1)) begin
              state       <= BAND_SEARCH;
              timer       <= '0;
              trial       <= '0;
              band        <= 3'b100;
              below_valid <= 1'b0;
            end

          BAND_SEARCH: begin
            // Open the count window once vctl and the band have settled
            if (timer == settle_end)
              count_start <= fbd_count;

            if (timer == count_end) begin
              timer <= '0;
              if (trial != 2'd3) begin
                // Keep the trial bit when the band is at or below the target
                if (!fast) begin
                  below       <= band;
                  below_valid <= 1'b1;
                  below_error <= distance;
                end else begin
                  above_error <= distance;
                end

                if (trial != 2'd2) begin
                  band  <= (fast ? (band & ~bit_under_test) : band) | (bit_under_test >> 1);
                  trial <= trial + 1'b1;
                end else if (!fast && band == 3'd7) begin
                  state <= ACQUIRE;
                  epoch <= epoch + 1'b1;
                end else begin
                  // Count the neighbour: one above the result, or band 0 when none was below
                  band  <= !fast ? band + 1'b1 : below_valid ? below + 1'b1 : 3'd0;
                  trial <= 2'd3;
                end
              end else begin
                // Keep whichever of the pair is nearer the target
                if (below_valid)
                  band <= (distance < below_error) ? band : below;
                else
                  band <= (distance <= above_error) ? 3'd0 : 3'd1;
                state <= ACQUIRE;
                epoch <= epoch + 1'b1;
              end
            end
          end

          ACQUIRE:
            if (timer == 16'(ACQUIRE_CYCLES - 1)) begin
              state <= LOCK_WAIT;
              timer <= '0;
            end

          LOCK_WAIT:
            if (locked) begin
              state      <= lms_en ? CAL : LOCKED;
              timer      <= '0;
              cal_blocks <= '0;
              cal_fail   <= 1'b0;
            end else if (timer == 16'(LOCK_TIMEOUT - 1)) begin
              state       <= BAND_SEARCH;
              timer       <= '0;
              trial       <= '0;
              band        <= 3'b100;
              below_valid <= 1'b0;
            end

          CAL:
            if (lost) begin
              lol         <= 1'b1;
              state       <= BAND_SEARCH;
              timer       <= '0;
              trial       <= '0;
              band        <= 3'b100;
              below_valid <= 1'b0;
            end else if (settled) begin
              state    <= LOCKED;
              cal_done <= 1'b1;
              cal_fail <= 1'b0;
            end else if (timer == 16'(CAL_BLOCK - 1)) begin
              // Give up after CAL_BLOCKS blocks but keep calibrating
              timer <= '0;
              if (cal_blocks == 6'(CAL_BLOCKS - 1))
                cal_fail <= 1'b1;
              else
                cal_blocks <= cal_blocks + 1'b1;
            end

          LOCKED:
            if (lost) begin
              lol         <= 1'b1;
              state       <= BAND_SEARCH;
              timer       <= '0;
              trial       <= '0;
              band        <= 3'b100;
              below_valid <= 1'b0;
              cal_done    <= 1'b0;
            end

          default: begin
            state <= RESET;
            timer <= '0;
          end
        endcase
      end
    end
  end

endmodule
