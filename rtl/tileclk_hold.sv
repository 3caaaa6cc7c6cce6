module tileclk_hold (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               cancel,
  input  logic               valid,
  input  logic               lock,
  input  logic signed [10:0] error,
  output logic               freeze,
  output logic               hold
);

  localparam int HOLD_CYCLES = 64;
  localparam int SLOW_LIMIT = -3;

  logic signed [10:0] error_previous;
  logic signed [11:0] pair_sum;
  logic               slow;
  logic [6:0]         held;
  logic               spent;

  // two-cycle sum of e, slow side only
  assign pair_sum = 12'(error) + 12'(error_previous);
  assign slow = pair_sum < 12'(SLOW_LIMIT);

  // A hold withholds the update of the edge that starts it and of every edge
  // after it while the sum stays below -3, up to 64 updates. The first sum at
  // or above -3 goes to the filter, so a clock that turns fast is corrected at once.
  assign freeze = valid && slow
                  && (hold ? held < 7'(HOLD_CYCLES) : lock && !spent);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_previous <= '0;
      hold           <= 1'b0;
      held           <= '0;
      spent          <= 1'b0;
    end else if (cancel || !valid) begin
      error_previous <= '0;
      hold           <= 1'b0;
      held           <= '0;
      spent          <= 1'b0;
    end else begin
      error_previous <= error;
      hold           <= freeze;
      held           <= freeze ? held + 7'd1 : '0;

      // a hold that ran out waits for the sum to recover before another starts
      spent          <= slow && (spent || (hold && !freeze));
    end
  end

endmodule
