module tileclk_hold (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               cancel,
  input  logic               valid,
  input  logic               arm,
  input  logic signed [10:0] error,
  output logic               freeze,
  output logic               hold
);

  localparam int HOLD_CYCLES = 64;
  localparam int SLOW_LIMIT = -3;

  logic signed [10:0] error_previous;
  logic signed [11:0] pair_sum;
  logic signed [12:0] mean, pair_change;
  logic               known, slow;
  logic [6:0]         held;
  logic               spent;

  // two-cycle sum of e against twice its recent mean, in halves of a sixth
  // The mean is kept in quarters, as a running average with a weight of 1/4
  // that skips held cycles, so a droop is measured against the clock just
  // before it, and a steady offset such as stale codes reads as no change.
  assign pair_sum = 12'(error) + 12'(error_previous);
  assign pair_change = (13'(pair_sum) <<< 1) - mean;
  assign slow = known && pair_change < 13'(2 * SLOW_LIMIT) && pair_sum < 12'(SLOW_LIMIT);

  // A hold withholds the update of the edge that starts it and of every edge
  // after it while the two-cycle sum stays below -3 and more than 3 below its
  // mean, up to 64 updates. The sum itself must be below -3 as well, because
  // the mean carries the count's quantization and would otherwise start holds
  // on a sum of -2. A fast clock is never held and is corrected at once.
  assign freeze = valid && slow
                  && (hold ? held < 7'(HOLD_CYCLES) : arm && !spent);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_previous <= '0;
      mean           <= '0;
      known          <= 1'b0;
      hold           <= 1'b0;
      held           <= '0;
      spent          <= 1'b0;
    end else if (cancel || !valid) begin
      error_previous <= '0;
      mean           <= '0;
      known          <= 1'b0;
      hold           <= 1'b0;
      held           <= '0;
      spent          <= 1'b0;
    end else begin
      error_previous <= error;
      hold           <= freeze;
      held           <= freeze ? held + 7'd1 : '0;

      // the first valid e sets the mean
      known <= 1'b1;
      if (!known)
        mean <= 13'(error) <<< 2;
      else if (!freeze)
        mean <= mean + 13'(error) - (mean >>> 2);

      // a hold that ran out waits for the sum to recover before another starts
      spent <= slow && (spent || (hold && !freeze));
    end
  end

endmodule
