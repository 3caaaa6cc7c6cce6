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

  localparam logic [7:0]  FINE_RESET  = 8'd128;
  localparam logic [4:0]  N_RESET     = 5'd16;
  localparam logic [13:0] ACCUMULATOR_MAX = 14'h3fff;

  typedef enum logic [2:0] {START, PRIME, BLANK, TRACK, HALT} state_t;

  logic              rst_sync_n;
  state_t            state;
  logic [7:0]        ki;
  logic [4:0]        n_target;
  logic [13:0]       accumulator, accumulator_next;

  logic [2:0]        ring_q;
  logic [1:0]        pre_early_q, pre_late_q;
  logic [4:0]        cnt_early_q, cnt_late_q;

  logic [2:0]        rho, rho_previous;
  logic [1:0]        johnson;
  logic [4:0]        counter;
  logic [9:0]        phase, phase_previous;

  logic signed [10:0] error;
  logic signed [23:0] product;
  logic signed [23:0] sum;
  logic [13:0]        saturated;

  // not in this cut: sequencer, band search, droop hold, dvfs
  assign cal_fail = 1'b0;
  assign dvfs_ack = 1'b0;
  assign dvfs_refused = 1'b0;
  assign clk_en = bias_en;

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{dvfs_req, dvfs_n, reg_wdata[15:8], johnson, counter};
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

  tileclk_error frequency_error (
    .phase          (phase),
    .phase_previous (phase_previous),
    .n_target       (n_target),
    .error          (error)
  );

  // integral filter, -ki * e in 4.4 times sixths onto 8.6 codes
  assign product = $signed({1'b0, ki}) * error;
  assign sum = $signed({10'd0, accumulator}) - (product <<< 2);
  assign saturated = (sum < 0) ? '0
                   : (sum > $signed({10'd0, ACCUMULATOR_MAX})) ? ACCUMULATOR_MAX
                   : sum[13:0];

  always_comb begin
    accumulator_next = accumulator;
    if (state == START && preset_en)
      accumulator_next = {preset_fine, 6'd0};
    else if (state == TRACK)
      accumulator_next = saturated;
  end

  // start from the preset
  // The preset loads at the third rising clk edge after rst_n rises. The sample
  // taken at that edge only sets the previous P, and the one before it is
  // dropped because it was taken with the bias off.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state          <= START;
      coarse         <= '0;
      n_target       <= N_RESET;
      bias_en        <= 1'b0;
      cal_done       <= 1'b0;
      accumulator    <= {FINE_RESET, 6'd0};
      fine           <= FINE_RESET;
      fine_limit     <= 1'b0;
      rho_previous   <= '0;
      phase_previous <= '0;
    end else begin
      rho_previous   <= rho;
      phase_previous <= phase;
      accumulator    <= accumulator_next;
      fine           <= accumulator_next[13:6];
      fine_limit     <= accumulator_next[13:6] == 8'd0 || accumulator_next[13:6] == 8'd255;

      case (state)
        START:
          if (preset_en) begin
            state    <= PRIME;
            coarse   <= preset_coarse;
            n_target <= preset_n;
            bias_en  <= 1'b1;
            cal_done <= 1'b1;
          end else begin
            // no start-up sequencer yet, so the loop stays off
            state <= HALT;
          end
        PRIME:   state <= BLANK;
        BLANK:   state <= TRACK;
        default: state <= state;
      endcase
    end
  end

  tileclk_lock lock_detect (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .clear (state != TRACK),
    .valid (state == TRACK),
    .error (error),
    .lock  (lock),
    .lol   (lol)
  );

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
        ADDR_STATUS:      reg_rdata <= {11'd0, cal_fail, cal_done, fine_limit, lol, lock};
        ADDR_COARSE:      reg_rdata <= {10'd0, coarse};
        ADDR_FINE:        reg_rdata <= {8'd0, fine};
        ADDR_ACCUMULATOR: reg_rdata <= {2'd0, accumulator};
        default:          reg_rdata <= '0;
      endcase
    end
  end

endmodule
