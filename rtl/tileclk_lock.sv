module tileclk_lock (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               forget,
  input  logic               valid,
  input  logic               held,
  input  logic signed [10:0] error,
  output logic               lock,
  output logic               lol,
  output logic signed [14:0] loss_sum
);

  localparam int LOCK_CYCLES = 16;
  localparam int LOSS_CYCLES = 4;
  localparam int LOCK_WINDOW = 2;
  localparam int LOSS_WINDOW = 8;

  logic signed [10:0] history [LOCK_CYCLES];
  logic signed [14:0] lock_sum, lock_sum_next;
  logic signed [14:0] loss_sum_next;
  logic [4:0]         filled, filled_next;
  logic               lock_met, loss_met;

  // running window sums
  always_comb begin
    lock_sum_next = lock_sum + 15'(error) - 15'(history[LOCK_CYCLES - 1]);
    loss_sum_next = loss_sum + 15'(error) - 15'(history[LOSS_CYCLES - 1]);
    filled_next   = (filled == 5'(LOCK_CYCLES)) ? filled : filled + 5'd1;
    lock_met = filled_next >= 5'(LOCK_CYCLES)
               && lock_sum_next >= -15'(LOCK_WINDOW) && lock_sum_next <= 15'(LOCK_WINDOW);
    loss_met = filled_next >= 5'(LOSS_CYCLES)
               && (loss_sum_next < -15'(LOSS_WINDOW) || loss_sum_next > 15'(LOSS_WINDOW));
  end

  // The history has no reset, to save area. The controller clears it in every
  // cycle outside service and search, reset included, before it is summed.
  always_ff @(posedge clk) begin
    if (clear) begin
      for (int i = 0; i < LOCK_CYCLES; i++) history[i] <= '0;
    end else if (valid) begin
      history[0] <= error;
      for (int i = 1; i < LOCK_CYCLES; i++) history[i] <= history[i - 1];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_sum <= '0;
      loss_sum <= '0;
      filled   <= '0;
      lock     <= 1'b0;
      lol      <= 1'b0;
    end else if (clear) begin
      lock_sum <= '0;
      loss_sum <= '0;
      filled   <= '0;
      lock     <= 1'b0;
      if (forget) lol <= 1'b0;
    end else if (valid) begin
      lock_sum <= lock_sum_next;
      loss_sum <= loss_sum_next;
      filled   <= filled_next;

      // lol stays asserted until lock is regained, and a held cycle never sets lock
      // Lock after a loss waits for a whole new window, because the old one
      // can still sum to nearly zero around a phase step that came back.
      if (lock && loss_met) begin
        lock   <= 1'b0;
        lol    <= 1'b1;
        filled <= '0;
      end else if (!lock && lock_met && !held) begin
        lock <= 1'b1;
        lol  <= 1'b0;
      end
    end
  end

endmodule
