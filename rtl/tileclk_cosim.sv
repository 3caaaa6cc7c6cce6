`timescale 1ps/1ps

module tileclk_cosim #(
  parameter [5:0] PRESET_COARSE = 0,
  parameter [7:0] PRESET_FINE   = 128,
  parameter [4:0] PRESET_N      = 16,
  // 9'h100 keeps the controller's own reset value
  parameter [8:0] KI            = 9'h100
) (
  input  [19:0] din,
  output [15:0] dout
);

  wire        clk           = din[18];
  wire        rst_n         = din[19];
  wire [2:0]  ring          = din[17:15];
  wire [1:0]  pre_early     = din[14:13];
  wire [1:0]  pre_late      = din[12:11];
  wire [4:0]  cnt_early     = din[9:5];
  wire [4:0]  cnt_late      = din[4:0];
  wire        preset_en     = 1'b1;
  wire [5:0]  preset_coarse = PRESET_COARSE;
  wire [7:0]  preset_fine   = PRESET_FINE;
  wire [4:0]  preset_n      = PRESET_N;
  wire [3:0]  reg_addr      = 4'd0;
  wire [15:0] reg_wdata     = 16'd0;
  wire        reg_we        = 1'b0;
  wire        dvfs_req      = 1'b0;
  wire [4:0]  dvfs_n        = PRESET_N;

  wire [5:0]  coarse;
  wire [7:0]  fine;
  wire        bias_en, clk_en;
  /* verilator lint_off UNUSEDSIGNAL */
  wire [15:0] reg_rdata;
  wire        dvfs_ack, dvfs_refused, lock, lol, fine_limit, cal_done, cal_fail;
  // the 19 fields leave din[10] spare
  wire        spare = din[10];
  /* verilator lint_on UNUSEDSIGNAL */

  // ki enters as the reset value, so no register write is needed
  if (KI[8]) begin : own_gain
    tileclk_ctrl ctrl (.*);
  end else begin : given_gain
    tileclk_ctrl #(.KI_DEFAULT(KI[7:0])) ctrl (.*);
  end

  // preset held during reset
  // The lines carry the bias enable and the preset codes until the controller
  // takes its preset, so the ring is already running at the preset code when
  // the filter starts. The controller's own outputs equal these from then on.
  assign dout = bias_en ? {bias_en, clk_en, coarse, fine}
                        : {1'b1, 1'b1, PRESET_COARSE, PRESET_FINE};

endmodule
