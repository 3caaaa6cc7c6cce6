module tileclk_ctrl #(
  parameter logic [7:0] KI_DEFAULT = 8'h1D
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [2:0]  ring,
  input  logic [1:0]  pre_early,
  input  logic [1:0]  pre_late,
  input  logic [4:0]  cnt_early,
  input  logic [4:0]  cnt_late,

  input  logic        preset_en,
  input  logic [5:0]  preset_coarse,
  input  logic [7:0]  preset_fine,
  input  logic [4:0]  preset_n,

  output logic [5:0]  coarse,
  output logic [7:0]  fine,
  output logic        bias_en,
  output logic        clk_en,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  input  logic        dvfs_req,
  input  logic [4:0]  dvfs_n,
  output logic        dvfs_ack,
  output logic        dvfs_refused,

  output logic        lock,
  output logic        lol,
  output logic        fine_limit,
  output logic        cal_done,
  output logic        cal_fail
);

  // register map
  localparam logic [3:0] ADDR_KI          = 4'h0;
  localparam logic [3:0] ADDR_TARGET      = 4'h1;
  localparam logic [3:0] ADDR_STATUS      = 4'h2;
  localparam logic [3:0] ADDR_COARSE      = 4'h3;
  localparam logic [3:0] ADDR_FINE        = 4'h4;
  localparam logic [3:0] ADDR_ACCUMULATOR = 4'h5;
  localparam logic [3:0] ADDR_CALIBRATE   = 4'h6;
  localparam logic [3:0] ADDR_CAL_VALID   = 4'h7;
  localparam logic [3:0] ADDR_CAL_FAILED  = 4'h8;
  localparam logic [3:0] ADDR_DRIFT       = 4'h9;

  localparam logic [7:0]  FINE_RESET      = 8'd128;
  localparam logic [7:0]  FINE_TOP        = 8'd255;
  localparam logic [4:0]  N_RESET         = 5'd16;
  localparam logic [4:0]  N_LOW           = 5'd8;
  localparam logic [4:0]  N_HIGH          = 5'd16;
  localparam logic [13:0] ACCUMULATOR_MAX = 14'h3fff;
  localparam logic [4:0]  WAKE_CYCLES     = 5'd16;
  localparam logic [6:0]  RECOVERY_CYCLES = 7'd127;
  localparam logic signed [2:0] STEP_BANDS = 3'sd2;

  typedef enum logic [2:0] {START, WAKE, SEARCH, LAND, SERVICE, HALT} state_t;

  logic              rst_sync_n;
  state_t            state;
  logic [7:0]        ki;
  logic [4:0]        n_target, n_active;
  logic [13:0]       accumulator, accumulator_next;
  logic [1:0]        blank;
  logic [4:0]        wake_cycles;
  logic              moved;

  logic [2:0]        ring_q;
  logic [1:0]        pre_early_q, pre_late_q;
  logic [4:0]        cnt_early_q, cnt_late_q;

  logic [2:0]        rho, rho_previous;
  logic [1:0]        johnson;
  logic [4:0]        counter;
  logic [9:0]        phase, phase_previous;

  logic signed [10:0] error;
  logic signed [11:0] offset;
  logic signed [16:0] filter_error;
  logic signed [8:0]  factor;
  logic signed [16:0] operand;
  logic signed [25:0] product;
  logic signed [25:0] sum;
  logic [13:0]        saturated;

  logic              lock_raw, lol_raw, fine_limit_raw;
  logic              detector_clear, detector_forget, detector_valid;
  logic              freeze, hold;
  logic              filter_update;
  logic              geared;

  // search
  logic              search_start, search_busy, search_done, search_load;
  logic              search_filter_on, search_settling;
  logic [4:0]        search_first, search_last, search_n;
  logic [5:0]        search_coarse;
  logic [7:0]        search_fine;
  logic signed [11:0] search_offset;
  logic              search_store, search_store_failed, search_up_known, search_down_known;
  logic [5:0]        search_store_band;
  logic [7:0]        search_store_fine, search_spacing_up, search_spacing_down;

  // stored codes
  logic              table_forget_all, table_forget;
  logic              table_store, table_store_failed, table_up_known, table_down_known;
  logic [4:0]        table_store_n;
  logic [5:0]        table_store_band;
  logic [7:0]        table_store_fine, table_spacing_up, table_spacing_down;
  logic              write_back;
  logic [5:0]        stored_band, other_band;
  logic [7:0]        stored_fine, stored_spacing_up, stored_spacing_down, other_fine;
  logic [7:0]        other_spacing_up, other_spacing_down;
  logic              stored_up_known, stored_down_known, other_up_known, other_down_known;
  logic [8:0]        cal_valid, cal_failed;
  logic              target_valid;

  // service sequences
  logic              load;
  logic [5:0]        load_coarse;
  logic [7:0]        load_fine;
  logic              dvfs_load, recovery_due, recovery_load, step_load, recovery_search;
  logic              calibrate;
  logic              request_ok, request_pending;
  logic [4:0]        request_n;
  logic signed [10:0] drift, drift_codes, drift_source;
  logic [4:0]        drift_n;
  logic              drift_live;
  logic signed [15:0] request_drift;
  logic [4:0]        request_measured;
  logic signed [11:0] request_fine, landing_once, landing_twice, landing_down_once, landing_down_twice;
  logic [5:0]        landing_coarse;
  logic [7:0]        landing_fine;
  logic signed [2:0]  landing_offset;
  logic signed [9:0]  step_fine, landing_down;
  logic [4:0]         margin_n;
  logic [12:0]        margin_base;
  logic [16:0]        step_scaled;
  logic [14:0]        slow_scaled;
  logic [10:0]        step_margin;
  logic [7:0]         slow_margin;
  logic [5:0]        step_coarse;
  logic              step_up, step_down;
  logic signed [2:0]  band_offset;
  logic [1:0]        bands_away;
  logic [9:0]        spacing_moved;
  logic [7:0]        spacing_taken, spacing_up_used, spacing_down_used;
  logic              stepped_up, stepped_down;
  logic              gap_up, gap_down, slow_enough, fast_enough;
  logic signed [14:0] loss_sum, gate_sum;
  logic              waiting;
  logic [7:0]        locked_cycles;
  logic [6:0]        loss_cycles;
  logic              reloaded;

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{reg_wdata[15:8], johnson, counter, step_scaled[5:0], slow_scaled[6:0]};
  /* verilator lint_on UNUSEDSIGNAL */

  tileclk_reset_sync reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // The code moves just after reference edge n+2 for a sample taken at edge n:
  // the input registers take it at n+1 and the accumulator at n+2.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ring_q      <= '0;
      pre_early_q <= '0;
      pre_late_q  <= '0;
      cnt_early_q <= '0;
      cnt_late_q  <= '0;
    end else begin
      ring_q      <= ring;
      pre_early_q <= pre_early;
      pre_late_q  <= pre_late;
      cnt_early_q <= cnt_early;
      cnt_late_q  <= cnt_late;
    end
  end

  tileclk_decode decode (
    .ring         (ring_q),
    .pre_early    (pre_early_q),
    .pre_late     (pre_late_q),
    .cnt_early    (cnt_early_q),
    .cnt_late     (cnt_late_q),
    .rho_previous (rho_previous),
    .rho          (rho),
    .johnson      (johnson),
    .counter      (counter),
    .phase        (phase)
  );

  assign n_active = (state == SEARCH) ? search_n : n_target;

  tileclk_error frequency_error (
    .phase          (phase),
    .phase_previous (phase_previous),
    .n_target       (n_active),
    .error          (error)
  );

  // The filter's multiplier scales the drift in the cycle after a dvfs
  // request, in which the filter makes no update.
  assign factor  = request_pending ? $signed({1'b0, reciprocal(request_measured)}) : $signed({1'b0, ki});
  assign operand = request_pending ? 17'(request_drift)
                 : geared ? filter_error + (filter_error >>> 1) : filter_error;

  // integral filter, -ki * e in 4.4 times sixths onto 8.6 codes
  // The error is taken in sixteenths of a sixth, so that a spacing search can
  // settle against a measured 16-cycle sum of e.
  assign offset = (state == SEARCH) ? search_offset : '0;
  assign filter_error = (17'(error) <<< 4) - 17'(offset);
  assign product = factor * operand;
  assign sum = $signed({12'd0, accumulator}) - (product >>> 2);
  assign saturated = (sum < 0) ? '0
                   : (sum > $signed({12'd0, ACCUMULATOR_MAX})) ? ACCUMULATOR_MAX
                   : sum[13:0];

  assign filter_update = (state == SERVICE && blank == 2'd0 && !freeze && !request_pending)
                         || (state == SEARCH && search_filter_on);

  tileclk_search search (
    .clk                (clk),
    .rst_n              (rst_sync_n),
    .start              (search_start),
    .first_n            (search_first),
    .last_n             (search_last),
    .phase              (phase),
    .phase_previous     (phase_previous),
    .error              (error),
    .fine               (fine),
    .lock               (lock_raw),
    .busy               (search_busy),
    .done               (search_done),
    .n                  (search_n),
    .load               (search_load),
    .load_coarse        (search_coarse),
    .load_fine          (search_fine),
    .filter_on          (search_filter_on),
    .settling           (search_settling),
    .offset             (search_offset),
    .store              (search_store),
    .store_failed       (search_store_failed),
    .store_band         (search_store_band),
    .store_fine         (search_store_fine),
    .store_spacing_up   (search_spacing_up),
    .store_spacing_down (search_spacing_down),
    .store_up_known     (search_up_known),
    .store_down_known   (search_down_known)
  );

  // preset entry or searched entry
  assign table_store        = (state == START && preset_en) || (state == SEARCH && search_store);
  assign table_store_n      = (state == START) ? preset_n : search_n;
  assign table_store_failed = (state == START) ? 1'b0 : search_store_failed;
  assign table_store_band   = (state == START) ? preset_coarse : search_store_band;
  assign table_store_fine   = (state == START) ? preset_fine : search_store_fine;
  assign table_spacing_up   = (state == START) ? '0 : search_spacing_up;
  assign table_spacing_down = (state == START) ? '0 : search_spacing_down;
  assign table_up_known     = (state == START) ? 1'b0 : search_up_known;
  assign table_down_known   = (state == START) ? 1'b0 : search_down_known;
  assign table_forget_all   = state == WAKE && moved;
  assign table_forget       = recovery_search;

  tileclk_table stored (
    .clk                (clk),
    .rst_n              (rst_sync_n),
    .forget_all         (table_forget_all),
    .forget             (table_forget),
    .forget_n           (n_target),
    .store              (table_store),
    .store_n            (table_store_n),
    .store_failed       (table_store_failed),
    .store_band         (table_store_band),
    .store_fine         (table_store_fine),
    .store_spacing_up   (table_spacing_up),
    .store_spacing_down (table_spacing_down),
    .store_up_known     (table_up_known),
    .store_down_known   (table_down_known),
    .read_n             (n_target),
    .read_band          (stored_band),
    .read_fine          (stored_fine),
    .read_spacing_up    (stored_spacing_up),
    .read_spacing_down  (stored_spacing_down),
    .read_up_known      (stored_up_known),
    .read_down_known    (stored_down_known),
    .other_n            (request_n),
    .other_band         (other_band),
    .other_fine         (other_fine),
    .other_spacing_up   (other_spacing_up),
    .other_spacing_down (other_spacing_down),
    .other_up_known     (other_up_known),
    .other_down_known   (other_down_known),
    .valid              (cal_valid),
    .failed             (cal_failed)
  );

  assign target_valid = n_target >= N_LOW && n_target <= N_HIGH && cal_valid[4'(n_target - N_LOW)];

  // start-up wait
  assign moved = wake_cycles != 5'd0 && phase != phase_previous;
  assign search_start = (state == WAKE && moved) || recovery_search;
  assign search_first = (state == WAKE) ? N_HIGH : n_target;
  assign search_last  = (state == WAKE) ? N_LOW : n_target;

  // landing margins toward the slow side, as a share of N f_ref
  // Ki is set from the measured fine gain for a loop gain g = 6 Ki Kfine / f_ref,
  // so a margin of c N Ki codes is c g / 6 of N f_ref whatever the fine gain.
  // 9/4 N Ki codes is 3.45% at g = 0.092, so that stored codes 3% high still
  // land slow at tt, and 3/8 N Ki codes is 0.58%. Both are rounded down. At the
  // reset Ki of 1.8125 they are 4N codes, one more from N = 13, and 5N/8 codes at
  // N = 8 and 16, at most one more in between.
  // One product serves both, since the step margin is read only while a request
  // is pending, when no band step can load.
  assign margin_n    = request_pending ? request_n : n_target;
  assign margin_base = {8'd0, margin_n} * {5'd0, ki};
  assign step_scaled = {1'b0, margin_base, 3'd0} + {4'd0, margin_base};
  assign slow_scaled = {1'b0, margin_base, 1'b0} + {2'd0, margin_base};
  assign step_margin = step_scaled[16:6];
  assign slow_margin = slow_scaled[14:7];

  // reciprocal of N in 0.10, for the drift scaling
  function automatic logic [7:0] reciprocal(input logic [4:0] n);
    case (n)
      5'd8:    return 8'd128;
      5'd9:    return 8'd114;
      5'd10:   return 8'd102;
      5'd11:   return 8'd93;
      5'd12:   return 8'd85;
      5'd13:   return 8'd79;
      5'd14:   return 8'd73;
      5'd15:   return 8'd68;
      default: return 8'd64;
    endcase
  endfunction

  function automatic logic [7:0] clamp_code(input logic signed [11:0] code);
    logic [7:0] low;
    low = 8'(code);
    if (code < 0) return 8'd0;
    if (code > 12'sd255) return FINE_TOP;
    return low;
  endfunction

  // drift of the present point
  // The present code is first taken back to the stored band through the stored
  // spacing, so a point that has made a band step still gives its true drift.
  // The drift register keeps it in codes with the N it was taken at, which
  // together give its frequency ratio. A request made in lock takes the present
  // drift, and any other the register.
  assign request_ok = (state == SERVICE || state == HALT) && dvfs_n >= N_LOW && dvfs_n <= N_HIGH
                      && cal_valid[4'(dvfs_n - N_LOW)];
  // stored spacing times the bands away from the stored band, at most two
  assign bands_away = (band_offset < 0) ? 2'(-band_offset) : 2'(band_offset);
  assign spacing_moved = (bands_away == 2'd0) ? '0
                       : bands_away[1] ? {1'b0, spacing_taken, 1'b0} : {2'd0, spacing_taken};
  assign spacing_taken = (band_offset < 0) ? stored_spacing_down : stored_spacing_up;
  assign drift = (state != SERVICE) ? '0
               : (band_offset < 0) ? 11'({3'd0, fine}) + 11'({1'b0, spacing_moved}) - 11'({3'd0, stored_fine})
               : 11'({3'd0, fine}) - 11'({1'b0, spacing_moved}) - 11'({3'd0, stored_fine});
  assign drift_live   = state == SERVICE && lock_raw && !hold && !freeze;
  assign drift_source = drift_live ? drift : drift_codes;

  // dvfs landing
  // A moved code past an end lands in the neighbouring band through the spacing
  // stored for the new N, up to two bands away like a band step. A code above 255
  // whose faster neighbour starts above it stays at 255, on the slow side.
  assign request_fine = 12'({4'd0, other_fine}) - 12'({1'b0, step_margin}) + 12'(product >>> 10);
  assign landing_once       = request_fine + 12'({4'd0, other_spacing_up});
  assign landing_twice      = request_fine + 12'({3'd0, other_spacing_up, 1'b0});
  assign landing_down_once  = request_fine - 12'({4'd0, other_spacing_down});
  assign landing_down_twice = request_fine - 12'({3'd0, other_spacing_down, 1'b0});
  always_comb begin
    landing_coarse = other_band;
    landing_fine   = clamp_code(request_fine);
    landing_offset = '0;
    if (request_fine < 0 && other_up_known && other_band != 6'd63) begin
      if (landing_once >= 0 || other_band == 6'd62) begin
        landing_coarse = other_band + 6'd1;
        landing_fine   = clamp_code(landing_once);
        landing_offset = 3'sd1;
      end else begin
        landing_coarse = other_band + 6'd2;
        landing_fine   = clamp_code(landing_twice);
        landing_offset = 3'sd2;
      end
    end else if (request_fine > 12'sd255 && other_down_known && other_band != 6'd0
                 && landing_down_once >= 0) begin
      if (landing_down_once <= 12'sd255 || other_band == 6'd1 || landing_down_twice < 0) begin
        landing_coarse = other_band - 6'd1;
        landing_fine   = clamp_code(landing_down_once);
        landing_offset = -3'sd1;
      end else begin
        landing_coarse = other_band - 6'd2;
        landing_fine   = clamp_code(landing_down_twice);
        landing_offset = -3'sd2;
      end
    end
  end

  // band step at an end of the fine range
  // A step beyond the stored band's neighbours reuses the stored spacing of its
  // direction. Two bands each way cover a lasting 5% supply change at ss, and a
  // larger change is left to recovery, since the spacing is measured only next
  // to the stored band.
  // A step back before lock has returned, and a step into a band that does not
  // overlap (its spacing was matched at a fine end), wait until the 4-cycle sum
  // of e is beyond N/2, about 2%, the right way. A target that lies between two
  // bands then holds the code at one end instead of making it hop.
  assign spacing_up_used   = (band_offset >= 0) ? stored_spacing_up : stored_spacing_down;
  assign spacing_down_used = (band_offset > 0) ? stored_spacing_up : stored_spacing_down;
  assign landing_down = 10'({2'd0, FINE_TOP - spacing_down_used}) - 10'({2'd0, slow_margin});
  assign gap_down = landing_down < 0;
  assign gap_up = &spacing_up_used;
  assign gate_sum = $signed({11'd0, n_target[4:1]});
  assign slow_enough = loss_sum < -gate_sum;
  assign fast_enough = loss_sum > gate_sum;
  assign waiting = (fine == FINE_TOP && (stepped_up || gap_down) && !slow_enough && band_offset > -STEP_BANDS)
                   || (fine == 8'd0 && (stepped_down || gap_up) && !fast_enough && band_offset < STEP_BANDS);
  assign step_up = fine == 8'd0 && sum < 0 && coarse != 6'd63 && (!(stepped_down || gap_up) || fast_enough)
                   && band_offset < STEP_BANDS
                   && ((band_offset >= 0) ? stored_up_known : stored_down_known);
  assign step_down = fine == FINE_TOP && sum > $signed({12'd0, ACCUMULATOR_MAX}) && coarse != 6'd0
                     && (!(stepped_up || gap_down) || slow_enough)
                     && band_offset > -STEP_BANDS
                     && ((band_offset > 0) ? stored_up_known : stored_down_known);
  always_comb begin
    step_coarse = coarse;
    step_fine   = '0;
    if (step_up) begin
      step_coarse = coarse + 6'd1;
      step_fine   = 10'({2'd0, spacing_up_used}) - 10'({2'd0, slow_margin});
    end else if (step_down) begin
      step_coarse = coarse - 6'd1;
      step_fine   = landing_down;
    end
  end

  // service loads, in order of precedence
  assign calibrate = reg_we && reg_addr == ADDR_CALIBRATE && reg_wdata[0]
                     && (state == SERVICE || state == HALT);
  assign dvfs_load = request_pending && (state == SERVICE || state == HALT) && !calibrate;
  // a preset point has no spacing, and its code stays at its end until a calibration runs
  assign recovery_due = state == SERVICE && !calibrate && !dvfs_load && loss_cycles == RECOVERY_CYCLES
                        && n_target >= N_LOW && n_target <= N_HIGH
                        && (stored_up_known || stored_down_known);
  assign recovery_load = recovery_due && !reloaded && target_valid;
  assign recovery_search = recovery_due && !recovery_load;
  assign step_load = state == SERVICE && !calibrate && !dvfs_load && !recovery_search
                     && !recovery_load && blank == 2'd0 && !freeze && (step_up || step_down);

  // code loads
  always_comb begin
    load        = 1'b0;
    load_coarse = coarse;
    load_fine   = fine;
    if (search_load && (state == SEARCH || search_start)) begin
      load        = 1'b1;
      load_coarse = search_coarse;
      load_fine   = search_fine;
    end else if (state == START && preset_en) begin
      load        = 1'b1;
      load_coarse = preset_coarse;
      load_fine   = preset_fine;
    end else if (dvfs_load) begin
      load        = 1'b1;
      load_coarse = landing_coarse;
      load_fine   = landing_fine;
    end else if ((state == LAND && target_valid) || recovery_load) begin
      load        = 1'b1;
      load_coarse = stored_band;
      load_fine   = stored_fine;
    end else if (step_load) begin
      load        = 1'b1;
      load_coarse = step_coarse;
      load_fine   = clamp_code(12'(step_fine));
    end
  end

  always_comb begin
    accumulator_next = accumulator;
    if (load)
      accumulator_next = {load_fine, 6'd0};
    else if (filter_update)
      accumulator_next = saturated;
  end

  // sequencer
  // The preset loads at the third rising clk edge after rst_n rises. The sample
  // taken at that edge only sets the previous P, and the one before it is
  // dropped because it was taken with the bias off. Every later load blanks
  // the same two counts.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state          <= START;
      coarse         <= '0;
      n_target       <= N_RESET;
      bias_en        <= 1'b0;
      clk_en         <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      accumulator    <= {FINE_RESET, 6'd0};
      fine           <= FINE_RESET;
      fine_limit_raw <= 1'b0;
      rho_previous   <= '0;
      phase_previous <= '0;
      blank          <= '0;
      wake_cycles    <= '0;
    end else begin
      rho_previous   <= rho;
      phase_previous <= phase;
      accumulator    <= accumulator_next;
      fine           <= accumulator_next[13:6];
      fine_limit_raw <= accumulator_next[13:6] == 8'd0 || accumulator_next[13:6] == FINE_TOP;
      coarse         <= load_coarse;

      if (load && state != SEARCH)
        blank <= 2'd2;
      else if (blank != 2'd0)
        blank <= blank - 2'd1;

      case (state)
        START:
          if (preset_en) begin
            state    <= SERVICE;
            n_target <= preset_n;
            bias_en  <= 1'b1;
            clk_en   <= 1'b1;
            cal_done <= 1'b1;
          end else begin
            state       <= WAKE;
            bias_en     <= 1'b1;
            wake_cycles <= '0;
          end

        // the counter must move within 16 cycles of the bias
        WAKE:
          if (moved) begin
            state <= SEARCH;
          end else if (wake_cycles == WAKE_CYCLES) begin
            state    <= HALT;
            bias_en  <= 1'b0;
            cal_fail <= 1'b1;
          end else begin
            wake_cycles <= wake_cycles + 5'd1;
          end

        SEARCH:
          if (search_done) state <= LAND;

        LAND:
          if (target_valid) begin
            state    <= SERVICE;
            clk_en   <= 1'b1;
            cal_done <= 1'b1;
          end else begin
            state    <= HALT;
            cal_done <= 1'b1;
            cal_fail <= 1'b1;
          end

        SERVICE, HALT:
          if (calibrate) begin
            state       <= WAKE;
            bias_en     <= 1'b1;
            clk_en      <= 1'b0;
            cal_done    <= 1'b0;
            cal_fail    <= 1'b0;
            wake_cycles <= '0;
          end else if (dvfs_load) begin
            state    <= SERVICE;
            n_target <= request_n;
            clk_en   <= 1'b1;
            cal_fail <= 1'b0;
          end else if (recovery_search) begin
            state    <= SEARCH;
            clk_en   <= 1'b0;
            cal_done <= 1'b0;
          end

        default:
          state <= HALT;
      endcase
    end
  end

  // dvfs, write-back and recovery
  // A request is refused outside service and halt, so one made during start-up
  // or a search is dropped with dvfs_refused set and the search goes on.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      request_pending  <= 1'b0;
      request_n        <= N_RESET;
      request_drift    <= '0;
      request_measured <= N_RESET;
      drift_codes      <= '0;
      drift_n          <= N_RESET;
      dvfs_ack         <= 1'b0;
      dvfs_refused     <= 1'b0;
      locked_cycles    <= '0;
      loss_cycles      <= '0;
      reloaded         <= 1'b0;
      band_offset      <= '0;
      stepped_up       <= 1'b0;
      stepped_down     <= 1'b0;
    end else begin
      dvfs_ack <= dvfs_load;
      if (dvfs_req) begin
        request_pending <= request_ok;
        dvfs_refused    <= !request_ok;
        if (request_ok) begin
          request_n        <= dvfs_n;
          request_drift    <= drift_source * $signed({11'd0, dvfs_n});
          request_measured <= drift_live ? n_target : drift_n;
        end
      end else begin
        request_pending <= 1'b0;
        if (request_pending && !dvfs_load) dvfs_refused <= 1'b1;
      end

      if (state == SERVICE && lock_raw && !hold && !load)
        locked_cycles <= locked_cycles + 8'd1;
      else
        locked_cycles <= '0;

      // A code that waits at its end for a gated step, as between two bands that
      // do not overlap, is not counted, so it never reruns a search that would fail.
      if (state == SERVICE && lol_raw && !waiting && !hold && !load && blank == 2'd0 && !dvfs_load)
        loss_cycles <= (loss_cycles == RECOVERY_CYCLES) ? '0 : loss_cycles + 7'd1;
      else if (!lol_raw || waiting || load || state != SERVICE)
        loss_cycles <= '0;

      // the drift of the present point at write-back, and at a request made in lock
      // A search stores fresh codes, so the drift starts again from zero.
      if (search_start) begin
        drift_codes <= '0;
      end else if (write_back || (dvfs_req && request_ok && drift_live)) begin
        drift_codes <= drift;
        drift_n     <= n_target;
      end

      // bands away from the stored band, and the direction of the last step until lock returns
      // A dvfs load sets the band it landed in, and every other load the stored band of its N.
      if (dvfs_load) begin
        band_offset  <= landing_offset;
        stepped_up   <= 1'b0;
        stepped_down <= 1'b0;
      end else if (step_load) begin
        band_offset  <= step_up ? band_offset + 3'sd1 : band_offset - 3'sd1;
        stepped_up   <= step_up;
        stepped_down <= !step_up;
      end else begin
        if (load || state != SERVICE) band_offset <= '0;
        if (load || lock_raw || state != SERVICE) begin
          stepped_up   <= 1'b0;
          stepped_down <= 1'b0;
        end
      end

      if (recovery_load)
        reloaded <= 1'b1;
      else if (write_back || dvfs_load || state != SERVICE)
        reloaded <= 1'b0;
    end
  end

  // filter gear after a dvfs step
  // The filter runs at 1.5 Ki from a step until the first count that is not slow.
  // A higher gear makes the ff loop overshoot through the three-edge latency.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      geared <= 1'b0;
    else if (dvfs_load)
      geared <= 1'b1;
    else if (load || freeze || lock_raw || state != SERVICE || (filter_update && error >= 0))
      geared <= 1'b0;
  end

  // write-back of the drift every 256 locked cycles
  assign write_back = state == SERVICE && lock_raw && !hold && locked_cycles == 8'hff && target_valid;

  // lock, loss of lock and droop hold
  assign detector_clear  = load || !(state == SERVICE || state == SEARCH);
  assign detector_forget = !(state == SERVICE) || dvfs_load;
  assign detector_valid  = (state == SERVICE && blank == 2'd0) || (state == SEARCH && search_settling);

  tileclk_lock lock_detect (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .clear    (detector_clear),
    .forget   (detector_forget),
    .valid    (detector_valid),
    .held     (freeze),
    .error    (error),
    .lock     (lock_raw),
    .lol      (lol_raw),
    .loss_sum (loss_sum)
  );

  tileclk_hold droop_hold (
    .clk    (clk),
    .rst_n  (rst_sync_n),
    .cancel (load),
    .valid  (state == SERVICE && blank == 2'd0),
    .arm    (!(stepped_up || stepped_down)),
    .error  (error),
    .freeze (freeze),
    .hold   (hold)
  );

  assign lock       = lock_raw && state == SERVICE;
  assign lol        = lol_raw && state == SERVICE;
  assign fine_limit = fine_limit_raw && state == SERVICE;

  // registers
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ki        <= KI_DEFAULT;
      reg_rdata <= '0;
    end else begin
      if (reg_we && reg_addr == ADDR_KI)
        ki <= reg_wdata[7:0];

      case (reg_addr)
        ADDR_KI:          reg_rdata <= {8'd0, ki};
        ADDR_TARGET:      reg_rdata <= {11'd0, n_target};
        ADDR_STATUS:      reg_rdata <= {8'd0, hold, dvfs_refused, clk_en, cal_fail, cal_done,
                                        fine_limit, lol, lock};
        ADDR_COARSE:      reg_rdata <= {10'd0, coarse};
        ADDR_FINE:        reg_rdata <= {8'd0, fine};
        ADDR_ACCUMULATOR: reg_rdata <= {2'd0, accumulator};
        ADDR_CALIBRATE:   reg_rdata <= {15'd0, search_busy || state == WAKE || state == LAND};
        ADDR_CAL_VALID:   reg_rdata <= {7'd0, cal_valid};
        ADDR_CAL_FAILED:  reg_rdata <= {7'd0, cal_failed};
        ADDR_DRIFT:       reg_rdata <= {drift_n, drift_codes};
        default:          reg_rdata <= '0;
      endcase
    end
  end

endmodule
