`timescale 1ps/1ps

module model_rtl_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] ring = '0;
  logic [1:0] pre_early = '0, pre_late = '0;
  logic [4:0] cnt_early = '0, cnt_late = '0;
  logic [5:0] preset_coarse = '0;
  logic [7:0] preset_fine = '0;
  logic [4:0] preset_n = '0;

  logic [5:0]  coarse;
  logic [7:0]  fine;
  logic        bias_en;
  logic [15:0] reg_rdata;
  logic        dvfs_ack, lock, lol, fine_limit, cal_done, cal_fail;

  integer bits, log, fields;
  integer value_ring, value_pre_early, value_pre_late, value_cnt_early, value_cnt_late;
  string  bits_path, log_path;

  tileclk_ctrl dut (
    .clk(clk), .rst_n(rst_n),
    .ring(ring), .pre_early(pre_early), .pre_late(pre_late),
    .cnt_early(cnt_early), .cnt_late(cnt_late),
    .preset_en(1'b1), .preset_coarse(preset_coarse), .preset_fine(preset_fine),
    .preset_n(preset_n),
    .coarse(coarse), .fine(fine), .bias_en(bias_en),
    .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata(reg_rdata),
    .dvfs_req(1'b0), .dvfs_n(5'd0), .dvfs_ack(dvfs_ack),
    .lock(lock), .lol(lol), .fine_limit(fine_limit), .cal_done(cal_done), .cal_fail(cal_fail)
  );

  always #2000 clk = ~clk;

  // cycle 0 of the model starts at the edge that turns the bias on
  initial begin
    if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("log=%s", log_path)
        || !$value$plusargs("coarse=%d", preset_coarse) || !$value$plusargs("fine=%d", preset_fine)
        || !$value$plusargs("n=%d", preset_n)) begin
      $display("missing plusargs");
      $fatal(1);
    end
    bits = $fopen(bits_path, "r");
    log = $fopen(log_path, "w");
    if (bits == 0 || log == 0) $fatal(1, "cannot open %s or %s", bits_path, log_path);

    #3000 rst_n = 1'b1;
    forever begin
      @(posedge clk);
      #10;
      if (bias_en) begin
        $fwrite(log, "%0d %0d %0d\n", fine, lock, lol);
        fields = $fscanf(bits, "%d %d %d %d %d\n", value_ring, value_pre_early, value_pre_late,
                         value_cnt_early, value_cnt_late);
        if (fields != 5) begin
          $fclose(log);
          $finish;
        end
        ring = value_ring;
        pre_early = value_pre_early;
        pre_late = value_pre_late;
        cnt_early = value_cnt_early;
        cnt_late = value_cnt_late;
      end
    end
  end

endmodule
