module tileclk_table (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       forget_all,
  input  logic       forget,
  input  logic [4:0] forget_n,

  input  logic       store,
  input  logic [4:0] store_n,
  input  logic       store_failed,
  input  logic [5:0] store_band,
  input  logic [7:0] store_fine,
  input  logic [7:0] store_spacing_up,
  input  logic [7:0] store_spacing_down,
  input  logic       store_up_known,
  input  logic       store_down_known,

  input  logic [4:0] read_n,
  output logic [5:0] read_band,
  output logic [7:0] read_fine,
  output logic [7:0] read_spacing_up,
  output logic [7:0] read_spacing_down,
  output logic       read_up_known,
  output logic       read_down_known,

  input  logic [4:0] other_n,
  output logic [5:0] other_band,
  output logic [7:0] other_fine,
  output logic [7:0] other_spacing_up,
  output logic [7:0] other_spacing_down,
  output logic       other_up_known,
  output logic       other_down_known,

  output logic [8:0] valid,
  output logic [8:0] failed
);

  localparam int POINTS = 9;
  localparam logic [4:0] N_LOW = 5'd8;

  logic [5:0] band [POINTS];
  logic [7:0] fine [POINTS];
  logic [7:0] spacing_up [POINTS];
  logic [7:0] spacing_down [POINTS];
  logic [POINTS-1:0] up_known, down_known;

  // entry of an operating point, out of range reads as entry 0
  function automatic logic [3:0] index(input logic [4:0] n);
    logic [4:0] offset;
    offset = n - N_LOW;
    return (n >= N_LOW && offset < 5'(POINTS)) ? offset[3:0] : 4'd0;
  endfunction

  function automatic logic in_range(input logic [4:0] n);
    return n >= N_LOW && n < N_LOW + 5'(POINTS);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up_known   <= '0;
      down_known <= '0;
      valid      <= '0;
      failed     <= '0;
    end else begin
      if (forget_all) begin
        valid      <= '0;
        failed     <= '0;
        up_known   <= '0;
        down_known <= '0;
      end else if (forget && in_range(forget_n)) begin
        valid[index(forget_n)]      <= 1'b0;
        failed[index(forget_n)]     <= 1'b0;
        up_known[index(forget_n)]   <= 1'b0;
        down_known[index(forget_n)] <= 1'b0;
      end

      if (store && in_range(store_n)) begin
        up_known[index(store_n)]   <= store_up_known && !store_failed;
        down_known[index(store_n)] <= store_down_known && !store_failed;
        valid[index(store_n)]      <= !store_failed;
        failed[index(store_n)]     <= store_failed;
      end
    end
  end

  // Codes have no reset, to save area. They are written in the same cycle as
  // the flags, which are reset, and the controller loads codes only from an
  // entry whose flags are set.
  always_ff @(posedge clk) begin
    if (store && in_range(store_n)) begin
      band[index(store_n)]         <= store_band;
      fine[index(store_n)]         <= store_fine;
      spacing_up[index(store_n)]   <= store_spacing_up;
      spacing_down[index(store_n)] <= store_spacing_down;
    end
  end

  assign read_band         = band[index(read_n)];
  assign read_fine         = fine[index(read_n)];
  assign read_spacing_up   = spacing_up[index(read_n)];
  assign read_spacing_down = spacing_down[index(read_n)];
  assign read_up_known     = up_known[index(read_n)];
  assign read_down_known   = down_known[index(read_n)];

  assign other_band         = band[index(other_n)];
  assign other_fine         = fine[index(other_n)];
  assign other_spacing_up   = spacing_up[index(other_n)];
  assign other_spacing_down = spacing_down[index(other_n)];
  assign other_up_known     = up_known[index(other_n)];
  assign other_down_known   = down_known[index(other_n)];

endmodule
