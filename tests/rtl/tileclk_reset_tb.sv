`timescale 1ns/1ps

module tileclk_reset_tb;

  localparam int TRIALS = 8;
  localparam int RUN_CYCLES = 40;
  localparam int LONG_RUN_CYCLES = 600;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [2:0]  ring;
  logic [1:0]  pre_early, pre_late;
  logic [4:0]  cnt_early, cnt_late;
  logic        preset_en;
  logic [5:0]  preset_coarse;
  logic [7:0]  preset_fine;
  logic [4:0]  preset_n;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic        dvfs_req;
  logic [4:0]  dvfs_n;

  logic [5:0]  coarse;
  logic [7:0]  fine;
  logic        bias_en, clk_en;
  logic [15:0] reg_rdata;
  logic        dvfs_ack, dvfs_refused, lock, lol, fine_limit, cal_done, cal_fail;

  int unknown = 0;
  int checks = 0;
  int seed = 1;

  tileclk_ctrl dut (.*);

  always #2 clk = ~clk;

  task automatic inputs_unknown();
    ring = 'x;
    pre_early = 'x;
    pre_late = 'x;
    cnt_early = 'x;
    cnt_late = 'x;
    preset_en = 'x;
    preset_coarse = 'x;
    preset_fine = 'x;
    preset_n = 'x;
    reg_addr = 'x;
    reg_wdata = 'x;
    reg_we = 'x;
    dvfs_req = 'x;
    dvfs_n = 'x;
  endtask

  task automatic inputs_random();
    ring = 3'($random(seed));
    pre_early = 2'($random(seed));
    pre_late = 2'($random(seed));
    cnt_early = 5'($random(seed));
    cnt_late = 5'($random(seed));
    reg_addr = 4'($random(seed));
    reg_wdata = 16'($random(seed));
    reg_we = 1'($random(seed));
    dvfs_req = 1'($random(seed));
    dvfs_n = 5'($random(seed));
  endtask

  task automatic check_outputs(string where);
    logic [44:0] outputs;
    outputs = {coarse, fine, bias_en, clk_en, reg_rdata, dvfs_ack, dvfs_refused, lock, lol, fine_limit,
               cal_done, cal_fail};
    checks++;
    for (int i = 0; i < $bits(outputs); i++) begin
      if ($isunknown(outputs[i])) begin
        unknown++;
        $display("unknown output bit %0d %s at %0t", i, where, $time);
      end
    end
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    rst_n = 1'bx;
    inputs_unknown();

    for (int trial = 0; trial < TRIALS; trial++) begin
      // reset asserted off the clock edge with every input unknown
      #(1.0 + 0.37 * trial);
      rst_n = 1'b0;
      inputs_unknown();
      #0.1;
      check_outputs("just after reset asserted");
      repeat (3) @(posedge clk);
      #1;
      check_outputs("in reset with unknown inputs");

      // settle the inputs, then release between edges
      preset_en = (trial % 2 == 0 || trial == 5) ? 1'b1 : (trial == 1) ? 1'b0 : 1'($random(seed));
      preset_coarse = 6'($random(seed));
      preset_fine = 8'($random(seed));
      preset_n = 5'($random(seed));
      inputs_random();
      repeat (2) @(posedge clk);
      #(0.3 + 0.4 * trial);
      rst_n = 1'b1;

      // long runs reach the band search and the sequences after it, and the
      // next trial resets in the middle of them
      for (int cycle = 0; cycle < (trial % 4 == 1 ? LONG_RUN_CYCLES : RUN_CYCLES); cycle++) begin
        @(posedge clk);
        #1;
        check_outputs("after release");
        inputs_random();
      end
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
