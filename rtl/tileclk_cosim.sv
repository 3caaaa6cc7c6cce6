`timescale 1ps/1ps

module tileclk_cosim #(
  parameter [5:0] PRESET_COARSE = 0,
  parameter [7:0] PRESET_FINE   = 128,
  parameter [4:0] PRESET_N      = 16,
  parameter [7:0] KI            = 8'h1D
) (
  input  [19:0] din,
  output [15:0] dout
);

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
  tileclk_ctrl #(.KI_DEFAULT(KI)) ctrl (
    .clk           (din[18]),
    .rst_n         (din[19]),
    .ring          (din[17:15]),
    .pre_early     (din[14:13]),
    .pre_late      (din[12:11]),
    .cnt_early     (din[9:5]),
    .cnt_late      (din[4:0]),
    .preset_en     (1'b1),
    .preset_coarse (PRESET_COARSE),
    .preset_fine   (PRESET_FINE),
    .preset_n      (PRESET_N),
    .coarse        (coarse),
    .fine          (fine),
    .bias_en       (bias_en),
    .clk_en        (clk_en),
    .reg_addr      (4'd0),
    .reg_wdata     (16'd0),
    .reg_we        (1'b0),
    .reg_rdata     (reg_rdata),
    .dvfs_req      (1'b0),
    .dvfs_n        (PRESET_N),
    .dvfs_ack      (dvfs_ack),
    .dvfs_refused  (dvfs_refused),
    .lock          (lock),
    .lol           (lol),
    .fine_limit    (fine_limit),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail)
  );

  // preset held during reset
  // The lines carry the bias enable and the preset codes until the controller
  // takes its preset, so the ring is already running at the preset code when
  // the filter starts. The controller's own outputs equal these from then on.
  assign dout = bias_en ? {bias_en, clk_en, coarse, fine}
                        : {1'b1, 1'b1, PRESET_COARSE, PRESET_FINE};

endmodule
