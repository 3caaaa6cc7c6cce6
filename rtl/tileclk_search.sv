module tileclk_search (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               start,
  input  logic [4:0]         first_n,
  input  logic [4:0]         last_n,

  input  logic [9:0]         phase,
  input  logic [9:0]         phase_previous,
  input  logic signed [10:0] error,
  input  logic [7:0]         fine,
  input  logic               lock,

  output logic               busy,
  output logic               done,
  output logic [4:0]         n,

  output logic               load,
  output logic [5:0]         load_coarse,
  output logic [7:0]         load_fine,
  output logic               filter_on,
  output logic               settling,
  output logic signed [11:0] offset,

  output logic               store,
  output logic               store_failed,
  output logic [5:0]         store_band,
  output logic [7:0]         store_fine,
  output logic [7:0]         store_spacing_up,
  output logic [7:0]         store_spacing_down,
  output logic               store_up_known,
  output logic               store_down_known
);

  localparam logic [7:0] FINE_MIDDLE   = 8'd128;
  localparam logic [7:0] FINE_TOP      = 8'd255;
  localparam logic [5:0] BAND_LAST     = 6'd63;
  localparam logic [7:0] GUARD_LOW     = 8'd25;
  localparam logic [7:0] GUARD_HIGH    = 8'd230;
  localparam logic [7:0] FIRST_VALID   = 8'd2;
  localparam logic [7:0] TRIAL_START   = 8'd3;
  localparam logic [7:0] TRIAL_END     = 8'd6;
  localparam logic [7:0] MEASURE_START = 8'd3;
  localparam logic [7:0] MEASURE_END   = 8'd18;
  localparam logic [7:0] SETTLE_END    = 8'd130;
  localparam logic [7:0] MATCH_END     = 8'd98;
  localparam int         MODULUS       = 768;

  typedef enum logic [3:0] {
    IDLE, TRIAL, SETTLE, GUARD, LOW, MATCH_UP, HIGH, MATCH_DOWN, STORE
  } state_t;

  state_t            state, state_next;
  logic [4:0]        n_next, last_n_q;
  logic [5:0]        band, band_next;
  logic [2:0]        bit_index, bit_index_next;
  logic [7:0]        step;
  logic [9:0]        start_phase;
  logic [7:0]        first_fine, chosen_fine, chosen_fine_next;
  logic [5:0]        first_band;
  logic              failed, failed_next;
  logic [7:0]        up_fine, up_fine_next, down_fine, down_fine_next;
  logic signed [11:0] measured, measured_next;

  logic [5:0]        trial;
  logic [10:0]       count_difference;
  logic [9:0]        count;
  logic              keep;
  logic [5:0]        kept;
  logic              settled, matched;
  logic [5:0]        neighbour;
  logic              neighbour_exists;
  logic [7:0]        first_margin, second_margin;

  function automatic logic [7:0] end_margin(input logic [7:0] code);
    return code[7] ? FINE_TOP - code : code;
  endfunction

  function automatic logic at_end(input logic [7:0] code);
    return code == 8'd0 || code == FINE_TOP;
  endfunction

  // four-cycle count of a coarse trial, compared unsigned
  assign trial = band | (6'd1 << bit_index);
  assign count_difference = {1'b0, phase} - {1'b0, start_phase};
  assign count = count_difference[10] ? 10'(count_difference + 11'(MODULUS)) : count_difference[9:0];
  assign keep = {2'd0, count} > 12'd24 * {7'd0, n};
  assign kept = keep ? trial : band;

  // settling and the guard band
  assign settled = lock || step == SETTLE_END;
  assign matched = step == MATCH_END;
  assign neighbour = (fine < FINE_MIDDLE) ? band + 6'd1 : band - 6'd1;
  assign neighbour_exists = (fine < FINE_MIDDLE) ? band != BAND_LAST : band != 6'd0;
  assign first_margin = end_margin(first_fine);
  assign second_margin = end_margin(fine);

  always_comb begin
    state_next       = state;
    n_next           = n;
    band_next        = band;
    bit_index_next   = bit_index;
    chosen_fine_next = chosen_fine;
    failed_next      = failed;
    up_fine_next     = up_fine;
    down_fine_next   = down_fine;
    measured_next    = measured;
    load             = 1'b0;
    load_coarse      = band;
    load_fine        = FINE_MIDDLE;

    case (state)
      IDLE:
        if (start) begin
          state_next     = TRIAL;
          n_next         = first_n;
          band_next      = '0;
          bit_index_next = 3'd5;
          load           = 1'b1;
          load_coarse    = 6'd32;
        end

      // coarse bits from the top at fine 128
      TRIAL:
        if (step == TRIAL_END) begin
          band_next = kept;
          load      = 1'b1;
          if (bit_index != 3'd0) begin
            bit_index_next = bit_index - 3'd1;
            load_coarse    = kept | (6'd1 << (bit_index - 3'd1));
          end else begin
            state_next  = SETTLE;
            load_coarse = kept;
          end
        end

      // a code near an end tries the band toward its centre once
      SETTLE:
        if (settled) begin
          chosen_fine_next = fine;
          failed_next      = at_end(fine);
          if ((fine <= GUARD_LOW || fine >= GUARD_HIGH) && neighbour_exists) begin
            state_next  = GUARD;
            band_next   = neighbour;
            load        = 1'b1;
            load_coarse = neighbour;
          end else if (at_end(fine)) begin
            state_next = STORE;
          end else if (band != BAND_LAST) begin
            state_next = LOW;
            load       = 1'b1;
            load_fine  = 8'd0;
          end else begin
            state_next = HIGH;
            load       = 1'b1;
            load_fine  = FINE_TOP;
          end
        end

      GUARD:
        if (settled) begin
          if (second_margin > first_margin) begin
            chosen_fine_next = fine;
          end else begin
            band_next        = first_band;
            chosen_fine_next = first_fine;
          end
          failed_next = at_end(fine) && at_end(first_fine);
          load_coarse = (second_margin > first_margin) ? band : first_band;
          if (at_end(fine) && at_end(first_fine)) begin
            state_next = STORE;
          end else if (load_coarse != BAND_LAST) begin
            state_next = LOW;
            load       = 1'b1;
            load_fine  = 8'd0;
          end else begin
            state_next = HIGH;
            load       = 1'b1;
            load_fine  = FINE_TOP;
          end
        end

      // Spacings are settled against the count of this band at each end of its
      // fine range, because at the target itself a neighbouring band often lies
      // out of its own fine range.
      LOW, HIGH:
        if (step >= MEASURE_START && step <= MEASURE_END) begin
          measured_next = measured + 12'(error);
          if (step == MEASURE_END) begin
            load = 1'b1;
            if (state == LOW) begin
              state_next  = MATCH_UP;
              load_coarse = band + 6'd1;
            end else begin
              state_next  = MATCH_DOWN;
              load_coarse = band - 6'd1;
            end
          end
        end

      MATCH_UP:
        if (matched) begin
          up_fine_next = fine;
          load_coarse  = band;
          if (band != 6'd0) begin
            state_next = HIGH;
            load       = 1'b1;
            load_fine  = FINE_TOP;
          end else begin
            state_next = STORE;
          end
        end

      MATCH_DOWN:
        if (matched) begin
          down_fine_next = fine;
          state_next     = STORE;
        end

      STORE:
        if (n == last_n_q) begin
          state_next = IDLE;
        end else begin
          state_next     = TRIAL;
          n_next         = n - 5'd1;
          band_next      = '0;
          bit_index_next = 3'd5;
          load           = 1'b1;
          load_coarse    = 6'd32;
        end

      default:
        state_next = IDLE;
    endcase

    if (load && (state_next == LOW || state_next == HIGH)) measured_next = '0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      n           <= 5'd16;
      last_n_q    <= 5'd8;
      band        <= '0;
      bit_index   <= '0;
      step        <= '0;
      start_phase <= '0;
      first_fine  <= '0;
      first_band  <= '0;
      chosen_fine <= '0;
      failed      <= 1'b0;
      up_fine     <= '0;
      down_fine   <= '0;
      measured    <= '0;
    end else begin
      state       <= state_next;
      n           <= n_next;
      band        <= band_next;
      bit_index   <= bit_index_next;
      chosen_fine <= chosen_fine_next;
      failed      <= failed_next;
      up_fine     <= up_fine_next;
      down_fine   <= down_fine_next;
      measured    <= measured_next;

      if (load) step <= '0;
      else if (step != 8'hff) step <= step + 8'd1;

      if (state == IDLE && start) begin
        last_n_q  <= last_n;
        up_fine   <= '0;
        down_fine <= '0;
      end

      if (state == TRIAL && step == TRIAL_START)
        start_phase <= phase_previous;

      if (state == SETTLE && settled) begin
        first_fine <= fine;
        first_band <= band;
      end

      if (state == STORE) begin
        up_fine   <= '0;
        down_fine <= '0;
      end
    end
  end

  assign busy      = state != IDLE;
  assign done      = state == STORE && n == last_n_q;
  assign filter_on = (state == SETTLE || state == GUARD || state == MATCH_UP || state == MATCH_DOWN)
                     && step >= FIRST_VALID;
  assign settling  = (state == SETTLE || state == GUARD) && step >= FIRST_VALID;
  assign offset    = (state == MATCH_UP || state == MATCH_DOWN) ? measured : '0;

  // entry of the point just searched
  assign store              = state == STORE;
  assign store_failed       = failed;
  assign store_band         = band;
  assign store_fine         = chosen_fine;
  assign store_spacing_up   = up_fine;
  assign store_spacing_down = FINE_TOP - down_fine;
  assign store_up_known     = band != BAND_LAST;
  assign store_down_known   = band != 6'd0;

endmodule
