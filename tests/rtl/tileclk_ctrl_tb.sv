`timescale 1ns/1ps

module tileclk_ctrl_tb;

  localparam int MODULUS = 768;
  localparam logic [7:0] KI_DEFAULT = 8'h30;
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
  localparam real        F_REF = 250.0e6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [2:0]  ring = '0;
  logic [1:0]  pre_early = '0, pre_late = '0;
  logic [4:0]  cnt_early = '0, cnt_late = '0;
  logic        preset_en = 1'b0;
  logic [5:0]  preset_coarse = '0;
  logic [7:0]  preset_fine = '0;
  logic [4:0]  preset_n = '0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic        dvfs_req = 1'b0;
  logic [4:0]  dvfs_n = '0;

  logic [5:0]  coarse;
  logic [7:0]  fine;
  logic        bias_en, clk_en;
  logic [15:0] reg_rdata;
  logic        dvfs_ack, dvfs_refused, lock, lol, fine_limit, cal_done, cal_fail;

  tileclk_ctrl #(.KI_DEFAULT(KI_DEFAULT)) dut (.*);

  always #2 clk = ~clk;

  // decode under test on its own
  logic [2:0]  d_ring, d_rho_previous, d_rho;
  logic [1:0]  d_pre_early, d_pre_late, d_johnson;
  logic [4:0]  d_cnt_early, d_cnt_late, d_counter;
  logic [9:0]  d_phase;

  tileclk_decode decode (
    .ring (d_ring), .pre_early (d_pre_early), .pre_late (d_pre_late),
    .cnt_early (d_cnt_early), .cnt_late (d_cnt_late), .rho_previous (d_rho_previous),
    .rho (d_rho), .johnson (d_johnson), .counter (d_counter), .phase (d_phase)
  );

  // frequency error on its own
  logic [9:0]         f_phase, f_phase_previous;
  logic [4:0]         f_n;
  logic signed [10:0] f_error;

  tileclk_error frequency_error (
    .phase (f_phase), .phase_previous (f_phase_previous), .n_target (f_n), .error (f_error)
  );

  // sampled bits for every count value
  logic [2:0] sample_ring [MODULUS];
  logic [1:0] sample_prescaler [MODULUS];
  logic [4:0] sample_counter [MODULUS];

  int     failures = 0;
  int     cases = 0;
  bit     case_failed;
  string  case_name;
  longint phase_now;
  int     cruise = 96;

  task automatic begin_case(string name);
    case_name = name;
    case_failed = 0;
    cases++;
  endtask

  task automatic end_case();
    if (case_failed) begin
      failures++;
      $display("case %s FAILED", case_name);
    end else begin
      $display("case %s passed", case_name);
    end
  endtask

  task automatic check(bit condition, string message);
    if (!condition) begin
      case_failed = 1;
      $display("  %s: %s at %0t", case_name, message, $time);
    end
  endtask

  // sampled bits for a count, early and late alike
  task automatic present(longint phase);
    int index;
    index = int'(((phase % MODULUS) + MODULUS) % MODULUS);
    ring = sample_ring[index];
    pre_early = sample_prescaler[index];
    pre_late = sample_prescaler[index];
    cnt_early = sample_counter[index];
    cnt_late = sample_counter[index];
  endtask

  // one reference edge, then the sample that the edge took
  task automatic step(int increment);
    @(posedge clk);
    #1;
    phase_now += increment;
    present(phase_now);
  endtask

  // register accesses keep the count moving by cruise
  task automatic register_write(logic [3:0] address, logic [15:0] data);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    step(cruise);
    reg_we = 1'b0;
  endtask

  // Read data is registered, so it is taken one edge after the address is set.
  task automatic register_read(logic [3:0] address, output logic [15:0] data);
    reg_addr = address;
    step(cruise);
    data = reg_rdata;
  endtask

  // Releases reset and returns just after the edge that loads the preset.
  // The sample taken at the edge before it is given a wild value, which the
  // controller must discard.
  task automatic start(logic enable, logic [5:0] c, logic [7:0] f, logic [4:0] n,
                       longint first_phase);
    rst_n = 1'b0;
    preset_en = enable;
    preset_coarse = c;
    preset_fine = f;
    preset_n = n;
    cruise = 6 * n;
    phase_now = first_phase;
    present(phase_now);
    repeat (2) @(posedge clk);
    #1;
    rst_n = 1'b1;
    step(0);
    step(MODULUS / 3 + 11);
    phase_now = first_phase;
    step(0);
  endtask

  function automatic int accumulator();
    return int'(dut.accumulator);
  endfunction

  // decode against the model's vectors
  task automatic case_decode_vectors(string path);
    int file, count, fields, mismatches;
    int v_ring, v_pre_early, v_pre_late, v_cnt_early, v_cnt_late, v_rho_previous;
    int v_rho, v_johnson, v_counter, v_phase;
    string header;
    begin_case("decode_vectors");
    count = 0;
    mismatches = 0;
    file = $fopen(path, "r");
    check(file != 0, {"cannot open ", path});
    if (file != 0) begin
      void'($fgets(header, file));
      check(header.len() > 0 && header[0] == "#", "vector file has no header");
      while (!$feof(file)) begin
        fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d\n", v_ring, v_pre_early, v_pre_late,
                         v_cnt_early, v_cnt_late, v_rho_previous, v_rho, v_johnson, v_counter, v_phase);
        if (fields <= 0) break;
        if (fields != 10) begin
          check(0, $sformatf("vector %0d has %0d fields", count, fields));
          break;
        end
        d_ring = 3'(v_ring);
        d_pre_early = 2'(v_pre_early);
        d_pre_late = 2'(v_pre_late);
        d_cnt_early = 5'(v_cnt_early);
        d_cnt_late = 5'(v_cnt_late);
        d_rho_previous = 3'(v_rho_previous);
        #1;
        if (d_rho !== 3'(v_rho) || d_johnson !== 2'(v_johnson)
            || d_counter !== 5'(v_counter) || d_phase !== 10'(v_phase)) begin
          mismatches++;
          if (mismatches <= 10)
            check(0, $sformatf("vector %0d: got rho %0d j %0d k %0d P %0d, model %0d %0d %0d %0d",
                               count, d_rho, d_johnson, d_counter, d_phase,
                               v_rho, v_johnson, v_counter, v_phase));
        end
        count++;
      end
      $fclose(file);
    end
    check(count >= 1000, $sformatf("only %0d vectors", count));
    check(mismatches == 0, $sformatf("%0d of %0d vectors differ from the model", mismatches, count));
    end_case();
  endtask

  task automatic case_error_vectors(string path);
    int file, count, fields, mismatches;
    int v_phase, v_phase_previous, v_n, v_error;
    string header;
    begin_case("error_vectors");
    count = 0;
    mismatches = 0;
    file = $fopen(path, "r");
    check(file != 0, {"cannot open ", path});
    if (file != 0) begin
      void'($fgets(header, file));
      check(header.len() > 0 && header[0] == "#", "vector file has no header");
      while (!$feof(file)) begin
        fields = $fscanf(file, "%d %d %d %d\n", v_phase, v_phase_previous, v_n, v_error);
        if (fields <= 0) break;
        if (fields != 4) begin
          check(0, $sformatf("vector %0d has %0d fields", count, fields));
          break;
        end
        f_phase = 10'(v_phase);
        f_phase_previous = 10'(v_phase_previous);
        f_n = 5'(v_n);
        #1;
        if (f_error !== 11'(v_error)) begin
          mismatches++;
          if (mismatches <= 10)
            check(0, $sformatf("P %0d after %0d at N %0d: e %0d, model %0d",
                               v_phase, v_phase_previous, v_n, f_error, v_error));
        end
        count++;
      end
      $fclose(file);
    end
    check(count >= 1000, $sformatf("only %0d vectors", count));
    check(mismatches == 0, $sformatf("%0d of %0d vectors differ from the model", mismatches, count));
    end_case();
  endtask

  task automatic load_samples(string path);
    int file, fields, index, v_ring, v_prescaler, v_counter;
    int count;
    string header;
    begin_case("sample_table");
    count = 0;
    file = $fopen(path, "r");
    check(file != 0, {"cannot open ", path});
    if (file != 0) begin
      void'($fgets(header, file));
      check(header.len() > 0 && header[0] == "#", "sample table has no header");
      while (!$feof(file)) begin
        fields = $fscanf(file, "%d %d %d %d\n", index, v_ring, v_prescaler, v_counter);
        if (fields <= 0) break;
        if (fields != 4 || index != count) begin
          check(0, $sformatf("sample table line %0d unreadable", count));
          break;
        end
        sample_ring[index] = 3'(v_ring);
        sample_prescaler[index] = 2'(v_prescaler);
        sample_counter[index] = 5'(v_counter);
        count++;
      end
      $fclose(file);
    end
    check(count == MODULUS, $sformatf("sample table has %0d rows", count));

    // every row must decode back to its own count
    for (int p = 0; p < count; p++) begin
      d_ring = sample_ring[p];
      d_pre_early = sample_prescaler[p];
      d_pre_late = sample_prescaler[p];
      d_cnt_early = sample_counter[p];
      d_cnt_late = sample_counter[p];
      d_rho_previous = 3'd0;
      #1;
      if (d_phase !== 10'(p))
        check(0, $sformatf("sample row %0d decodes to %0d", p, d_phase));
    end
    end_case();
  endtask

  // preset start and the blanked count
  task automatic case_preset_start();
    logic [15:0] data;
    int start_value;
    begin_case("preset_start");
    start(1'b1, 6'd37, 8'd200, 5'd12, 500);
    start_value = 200 * 64;
    check(coarse == 6'd37 && fine == 8'd200, $sformatf("code %0d/%0d after preset", coarse, fine));
    check(bias_en === 1'b1 && cal_done === 1'b1, "bias_en or cal_done low after preset");
    check(cal_fail === 1'b0 && dvfs_ack === 1'b0 && lock === 1'b0 && lol === 1'b0,
          "status not clear after preset");

    // e = +1 from here on; the first two edges must not move the code
    step(73);
    check(accumulator() == start_value, "accumulator moved on the discarded sample");
    step(73);
    check(accumulator() == start_value, "accumulator moved on the blanked count");
    step(73);
    check(accumulator() == start_value - 192,
          $sformatf("first update %0d, expected %0d", accumulator(), start_value - 192));
    step(73);
    check(accumulator() == start_value - 384, "second update");
    check(fine == 8'd194, $sformatf("fine %0d after two updates, expected 194", fine));

    register_read(ADDR_TARGET, data);
    check(data == 16'd12, $sformatf("N target reads %0d", data));
    register_read(ADDR_COARSE, data);
    check(data == 16'd37, $sformatf("coarse reads %0d", data));
    register_read(ADDR_STATUS, data);
    check(data[3] == 1'b1 && data[4] == 1'b0, $sformatf("status reads %h", data));
    end_case();

  endtask

  // filter step against hand-computed values, in accumulator lsbs of 1/64 code
  task automatic filter_step(logic [7:0] ki, int n, int increment, int expected, string label);
    int earlier;
    start(1'b1, 6'd10, 8'd128, 5'(n), 300);
    cruise = increment;
    register_write(ADDR_KI, {8'd0, ki});
    repeat (4) step(increment);
    earlier = accumulator();
    step(increment);
    check(accumulator() - earlier == expected,
          $sformatf("%s: step %0d, expected %0d", label, accumulator() - earlier, expected));
  endtask

  task automatic case_filter_step();
    begin_case("filter_step");
    filter_step(8'h30, 16, 97, -192, "Ki 3.0, e +1");
    filter_step(8'h18, 16, 93, 288, "Ki 1.5, e -3");
    filter_step(8'h01, 8, 53, -20, "Ki 1/16, e +5");
    filter_step(8'hff, 16, 94, 2040, "Ki 15.9375, e -2");
    filter_step(8'h01, 10, -10, 280, "Ki 1/16, count backwards by 10");
    filter_step(8'h01, 10, 768 - 10, 280, "Ki 1/16, count forwards by 758");
    filter_step(8'h01, 16, 383, -1148, "Ki 1/16, largest forward increment");
    filter_step(8'h01, 16, 384, 1920, "Ki 1/16, increment 384 taken as -384");
    filter_step(8'h00, 16, 120, 0, "Ki 0");
    end_case();
  endtask

  // a steady error from 2% off with Ki = 0 must never read as lock
  real ratio_list [4] = '{1.02, 0.98, 1.01, 0.99};

  task automatic case_lock_ki_zero();
    real ratio;
    real exact;
    longint base;
    begin_case("lock_ki_zero");
    foreach (ratio_list[i]) begin
      ratio = ratio_list[i];
      start(1'b1, 6'd10, 8'd128, 5'd16, 0);
      register_write(ADDR_KI, 16'h0000);
      base = phase_now;
      exact = 0.0;
      for (int cycle = 0; cycle < 300; cycle++) begin
        exact += 96.0 * ratio;
        phase_now = base + longint'($floor(exact));
        @(posedge clk);
        #1;
        present(phase_now);
        check(lock === 1'b0, $sformatf("lock at cycle %0d with frequency ratio %f", cycle, ratio));
      end
      check(fine == 8'd128, "Ki = 0 moved the code");
    end
    end_case();
  endtask

  // lock and loss of lock on their window limits
  // A sample reaches the lock decision two edges after it is taken.
  task automatic step_error(int error);
    step(96 + error);
  endtask

  task automatic case_lock_windows();
    int pattern [13];
    begin_case("lock_timing");
    start(1'b1, 6'd10, 8'd128, 5'd16, 0);
    register_write(ADDR_KI, 16'h0000);
    step(96);
    // the 16th error brings lock
    for (int i = 0; i < 15; i++) begin
      step(96);
      check(lock === 1'b0, $sformatf("lock after %0d errors", i + 1));
    end
    step(96);
    check(lock === 1'b1, "no lock after 16 zero errors");
    end_case();

    begin_case("lock_window_edge");
    start(1'b1, 6'd10, 8'd128, 5'd16, 0);
    register_write(ADDR_KI, 16'h0000);
    for (int i = 0; i < 48; i++) begin
      step(96 + ((i % 16 == 0 || i % 16 == 5 || i % 16 == 10) ? 1 : 0));
      check(lock === 1'b0, "lock with a 16-cycle sum of 3");
    end
    start(1'b1, 6'd10, 8'd128, 5'd16, 0);
    register_write(ADDR_KI, 16'h0000);
    for (int i = 0; i < 40; i++) step(96 + ((i % 8 == 0) ? -1 : 0));
    check(lock === 1'b1, "no lock with a 16-cycle sum of -2");
    end_case();

    begin_case("loss_of_lock");
    check(lock === 1'b1, "not locked at the start");
    repeat (4) step_error(2);
    repeat (2) step_error(0);
    check(lock === 1'b1 && lol === 1'b0, "lock lost on a 4-cycle sum of 8");
    repeat (20) step_error(0);
    repeat (3) step_error(-2);
    step_error(-3);
    step_error(0);
    check(lock === 1'b1, "lock lost on a 4-cycle sum of -6");
    step_error(0);
    check(lock === 1'b0 && lol === 1'b1, "no loss of lock on a 4-cycle sum of -9");
    for (int i = 0; i < 15; i++) begin
      step(96);
      check(lock === 1'b0 && lol === 1'b1, "lock regained inside 16 cycles");
    end
    step(96);
    check(lock === 1'b1 && lol === 1'b0, "lock not regained after 16 zero errors");
    end_case();

    // the 16-cycle sum is zero right after this loss, so only a fresh window may relock
    begin_case("relock_window");
    pattern = '{-4, 0, 0, 0, -4, 0, 0, 0, -2, 0, 0, 5, 5};
    for (int i = 0; i < 13; i++) step_error(pattern[i]);
    step_error(0);
    check(lock === 1'b1, "lock lost on a 4-cycle sum of 3");
    step_error(0);
    check(lock === 1'b0 && lol === 1'b1, "no loss of lock on a 4-cycle sum of 10");
    for (int i = 0; i < 15; i++) begin
      step(96);
      check(lock === 1'b0, $sformatf("relock %0d cycles after the loss", i + 1));
    end
    step(96);
    check(lock === 1'b1, "no relock 16 cycles after the loss");
    end_case();
  endtask

  // the accumulator clamps at both ends and sets fine_limit, never lol
  task automatic case_saturation();
    begin_case("saturation_low");
    start(1'b1, 6'd10, 8'd20, 5'd16, 0);
    register_write(ADDR_KI, 16'h00ff);
    repeat (30) step(96 + 40);
    check(accumulator() == 0 && fine == 8'd0, $sformatf("accumulator %0d at the low end", accumulator()));
    check(fine_limit === 1'b1 && lol === 1'b0, "fine_limit low or lol set at the low end");
    end_case();

    // slow from the first count, a steady offset that no hold takes
    begin_case("saturation_high");
    start(1'b1, 6'd10, 8'd235, 5'd16, 0);
    cruise = 96 - 40;
    register_write(ADDR_KI, 16'h00ff);
    repeat (30) step(96 - 40);
    check(accumulator() == 16383 && fine == 8'd255,
          $sformatf("accumulator %0d at the high end", accumulator()));
    check(fine_limit === 1'b1 && lol === 1'b0, "fine_limit low or lol set at the high end");
    end_case();

    begin_case("fine_limit_clear");
    start(1'b1, 6'd10, 8'd20, 5'd16, 0);
    repeat (6) step(96);
    check(fine_limit === 1'b0, "fine_limit set in mid range");
    end_case();
  endtask

  task automatic case_registers();
    logic [15:0] data;
    begin_case("registers");
    start(1'b1, 6'd5, 8'd64, 5'd9, 0);
    register_read(ADDR_KI, data);
    check(data == {8'd0, KI_DEFAULT}, $sformatf("Ki reads %h after reset", data));
    register_write(ADDR_KI, 16'hff5a);
    register_read(ADDR_KI, data);
    check(data == 16'h005a, $sformatf("Ki reads %h after writing ff5a", data));
    register_write(ADDR_TARGET, 16'h0003);
    register_read(ADDR_TARGET, data);
    check(data == 16'd9, $sformatf("N target reads %0d after a write", data));
    register_read(ADDR_FINE, data);
    check(data == {8'd0, fine}, $sformatf("fine reads %h", data));
    register_read(ADDR_ACCUMULATOR, data);
    check(data == 16'(accumulator()), $sformatf("accumulator reads %h", data));
    register_read(4'hf, data);
    check(data == 16'd0, $sformatf("unmapped address reads %h", data));
    end_case();
  endtask

  // closed loop around a linear DCO: from 2% low at 4 GHz with g = 0.126
  task automatic case_closed_loop();
    real f_ref, target, kfine, frequency, dco_phase, sum;
    int lock_cycle;
    begin_case("closed_loop");
    f_ref = 250.0e6;
    target = 16 * f_ref;
    kfine = 0.126 * f_ref / (6.0 * 3.0);
    start(1'b1, 6'd10, 8'd128, 5'd16, 0);
    dco_phase = 0.0;
    frequency = 0.98 * target;
    sum = 0.0;
    lock_cycle = -1;
    for (int cycle = 0; cycle < 120; cycle++) begin
      @(posedge clk);
      #1;
      dco_phase += frequency / f_ref;
      present(longint'($floor(6.0 * dco_phase)));
      frequency = 0.98 * target + kfine * (real'(fine) - 128.0);
      if (cycle >= 32 && cycle < 40) sum += frequency;
      if (lock === 1'b1 && lock_cycle < 0) lock_cycle = cycle;
    end
    $display("  closed loop: mean error over cycles 32 to 40 %.3f%%, lock at cycle %0d",
             100.0 * (sum / 8.0 / target - 1.0), lock_cycle);
    check(sum / 8.0 / target - 1.0 < 0.005 && sum / 8.0 / target - 1.0 > -0.005,
          "mean frequency over cycles 32 to 40 not within 0.5%");
    check(lock_cycle > 0 && lock_cycle < 100, "no lock within 100 cycles");
    check(lol === 1'b0 && fine_limit === 1'b0, "lol or fine_limit after settling");
    end_case();
  endtask


  // behavioural dco for the sequence cases, geometric bands and a fine gain equal in all
  real dco_top, dco_ratio, dco_gain, supply;
  bit  dco_dead;
  real dco_phase, dco_frequency;
  int  cycle_count = 0;

  function automatic real dco_at(int band, int code);
    return dco_top * $pow(dco_ratio, real'(band)) + dco_gain * (real'(code) - 128.0);
  endfunction

  task automatic dco_shape(real top, real ratio, real gain);
    dco_top = top;
    dco_ratio = ratio;
    dco_gain = gain;
    dco_dead = 1'b0;
    supply = 1.0;
  endtask

  // one reference edge of the closed loop
  task automatic loop_edge();
    @(posedge clk);
    #1;
    dco_phase += dco_frequency / F_REF;
    present(longint'($floor(6.0 * dco_phase)));
    dco_frequency = (bias_en && !dco_dead) ? supply * dco_at(coarse, fine) : 0.0;
    cycle_count++;
  endtask

  task automatic loop_read(logic [3:0] address, output logic [15:0] data);
    reg_addr = address;
    loop_edge();
    data = reg_rdata;
  endtask

  task automatic loop_write(logic [3:0] address, logic [15:0] data);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    loop_edge();
    reg_we = 1'b0;
  endtask

  task automatic loop_request(int n);
    dvfs_req = 1'b1;
    dvfs_n = 5'(n);
    loop_edge();
    dvfs_req = 1'b0;
  endtask

  // reset without a preset; returns after the edge that turns the bias on
  task automatic cold_start();
    rst_n = 1'b0;
    preset_en = 1'b0;
    dco_phase = 0.37;
    dco_frequency = 0.0;
    present(longint'($floor(6.0 * dco_phase)));
    repeat (2) @(posedge clk);
    #1;
    rst_n = 1'b1;
    repeat (3) loop_edge();
  endtask

  // runs until cal_done, checking that the tile clock stays gated; returns the cycles taken
  task automatic until_calibrated(int limit, output int cycles);
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < limit) begin
      check(clk_en === 1'b0 || cal_done === 1'b1, "clk_en high during the search");
      loop_edge();
      cycles++;
    end
    check(cal_done === 1'b1, $sformatf("no cal_done after %0d cycles", limit));
  endtask

  // stored entry of every valid N against the dco
  task automatic check_table(real tolerance);
    int band, code, up, down;
    real target;
    for (int i = 0; i < 9; i++) begin
      if (!dut.stored.valid[i]) continue;
      band = dut.stored.band[i];
      code = dut.stored.fine[i];
      target = real'(i + 8) * F_REF;
      check($abs(dco_at(band, code) / target - 1.0) < tolerance,
            $sformatf("N %0d stored at %0d/%0d, %.3f%% off", i + 8, band, code,
                      100.0 * (dco_at(band, code) / target - 1.0)));
      if (dut.stored.up_known[i]) begin
        up = dut.stored.spacing_up[i];
        check($abs(dco_at(band + 1, up) / dco_at(band, 0) - 1.0) < tolerance,
              $sformatf("N %0d spacing up %0d misses by %.3f%%", i + 8, up,
                        100.0 * (dco_at(band + 1, up) / dco_at(band, 0) - 1.0)));
      end
      if (dut.stored.down_known[i]) begin
        down = dut.stored.spacing_down[i];
        check($abs(dco_at(band - 1, 255 - down) / dco_at(band, 255) - 1.0) < tolerance,
              $sformatf("N %0d spacing down %0d misses by %.3f%%", i + 8, down,
                        100.0 * (dco_at(band - 1, 255 - down) / dco_at(band, 255) - 1.0)));
      end
    end
  endtask

  // mean frequency over a number of cycles against N f_ref, in %
  task automatic mean_error(int cycles, int n, output real percent);
    real total;
    total = 0.0;
    for (int i = 0; i < cycles; i++) begin
      loop_edge();
      total += dco_frequency;
    end
    percent = 100.0 * (total / cycles / (n * F_REF) - 1.0);
  endtask

  task automatic until_lock(int limit, output int cycles);
    cycles = 0;
    while (lock !== 1'b1 && cycles < limit) begin
      loop_edge();
      cycles++;
    end
  endtask

  // cold start, band search of every N, then tracking at N = 16
  task automatic case_cold_start();
    logic [15:0] data;
    int cycles, lock_cycles;
    real percent;
    begin_case("cold_start");
    dco_shape(6.5e9, 0.96, 1.25e6);
    cold_start();
    check(bias_en === 1'b1 && clk_en === 1'b0, "bias off or clock on after a cold start");
    check(cal_done === 1'b0 && cal_fail === 1'b0 && lock === 1'b0, "status set at the start");
    until_calibrated(9000, cycles);
    $display("  band search took %0d cycles", cycles);
    check(cal_fail === 1'b0 && clk_en === 1'b1, "cal_fail set or clock gated after the search");
    check(dut.n_target == 5'd16, "target not 16 after the search");
    check(coarse == dut.stored.band[8], "N = 16 band not loaded");
    check_table(0.003);
    loop_read(ADDR_CAL_VALID, data);
    check(data == 16'h01ff, $sformatf("CAL_VALID reads %h", data));
    loop_read(ADDR_CAL_FAILED, data);
    check(data == 16'h0000, $sformatf("CAL_FAILED reads %h", data));
    until_lock(100, lock_cycles);
    check(lock === 1'b1, "no lock within 100 cycles of the search");
    mean_error(32, 16, percent);
    $display("  lock %0d cycles after the search, mean error %.3f%%", lock_cycles, percent);
    check($abs(percent) < 0.2, $sformatf("tracking %.3f%% off", percent));
    loop_read(ADDR_STATUS, data);
    check(data[5:0] == 6'b101001, $sformatf("status reads %h in lock", data));
    end_case();
  endtask

  // a dead dco times out on the counter wait, and a request is refused
  task automatic case_dead_dco();
    int cycles;
    begin_case("dead_dco");
    dco_shape(6.5e9, 0.96, 1.25e6);
    dco_dead = 1'b1;
    cold_start();
    cycles = 0;
    while (cal_fail !== 1'b1 && cycles < 40) begin
      loop_edge();
      cycles++;
    end
    check(cal_fail === 1'b1, "no cal_fail with a dead dco");
    check(cycles <= 17, $sformatf("cal_fail %0d cycles after the bias", cycles));
    check(clk_en === 1'b0 && bias_en === 1'b0 && cal_done === 1'b0, "not halted after the time-out");
    loop_request(12);
    loop_edge();
    check(dvfs_refused === 1'b1 && dvfs_ack === 1'b0, "request not refused after the time-out");
    repeat (20) loop_edge();
    check(clk_en === 1'b0 && coarse == 6'd0 && fine == 8'd128, "halted loop moved");
    end_case();
  endtask

  // points that no band reaches fail alone, and a failed target halts
  task automatic case_unreachable();
    logic [15:0] data;
    int cycles;
    real percent;
    begin_case("unreachable_low");
    dco_shape(6.5e9, 0.985, 0.625e6);
    cold_start();
    until_calibrated(9000, cycles);
    check(cal_fail === 1'b0 && clk_en === 1'b1, "target 16 halted although it is reachable");
    loop_read(ADDR_CAL_FAILED, data);
    check(data == 16'h0003, $sformatf("CAL_FAILED reads %h, expected 0003", data));
    loop_read(ADDR_CAL_VALID, data);
    check(data == 16'h01fc, $sformatf("CAL_VALID reads %h, expected 01fc", data));
    check_table(0.003);
    loop_request(8);
    loop_edge();
    check(dvfs_refused === 1'b1 && dut.n_target == 5'd16, "step to a failed N not refused");
    end_case();

    begin_case("unreachable_target");
    dco_shape(3.7e9, 0.96, 1.25e6);
    cold_start();
    until_calibrated(9000, cycles);
    loop_edge();
    check(cal_fail === 1'b1 && clk_en === 1'b0, "failed target did not halt");
    loop_read(ADDR_CAL_FAILED, data);
    check(data[8] == 1'b1 && data[7:0] == 8'd0, $sformatf("CAL_FAILED reads %h", data));
    repeat (10) loop_edge();
    check(clk_en === 1'b0 && lock === 1'b0, "halted loop gave a clock");
    loop_request(12);
    check(dvfs_ack === 1'b0, "early ack");
    loop_edge();
    check(dvfs_ack === 1'b1 && clk_en === 1'b1 && cal_fail === 1'b0, "step to a good N out of the halt");
    check(dut.n_target == 5'd12, "target not 12");
    until_lock(100, cycles);
    check(lock === 1'b1, "no lock at N = 12");
    mean_error(32, 12, percent);
    check($abs(percent) < 0.2, $sformatf("N = 12 tracks %.3f%% off", percent));
    end_case();
  endtask


  // cold start on the typical dco, returning in lock at N = 16
  task automatic calibrated();
    int cycles;
    dco_shape(6.5e9, 0.96, 1.25e6);
    cold_start();
    until_calibrated(9000, cycles);
    until_lock(100, cycles);
    check(lock === 1'b1, "no lock after the cold start");
  endtask

  // landing margins of the rule, 9/4 and 3/8 N Ki codes rounded down, with Ki in 4.4
  function automatic int step_margin(int n, logic [7:0] ki);
    return (n * int'(ki) * 9) >>> 6;
  endfunction

  function automatic int slow_margin(int n, logic [7:0] ki);
    return (n * int'(ki) * 3) >>> 7;
  endfunction

  function automatic int stored_fine(int n);
    return int'(dut.stored.fine[n - 8]);
  endfunction

  function automatic int stored_band(int n);
    return int'(dut.stored.band[n - 8]);
  endfunction

  // a step loads the stored codes moved by the drift and the step margin toward slow
  task automatic case_dvfs();
    int drift, expected, expected_band, cycles, error, previous, product, change, geared, plain, locked_at;
    logic update, gear;
    real percent, landing;
    begin_case("dvfs_step");
    calibrated();
    supply = 1.02;
    repeat (60) loop_edge();
    check(lock === 1'b1, "lock lost on a 2% supply rise");
    drift = int'(fine) - stored_fine(16);
    dvfs_req = 1'b1;
    dvfs_n = 5'd8;
    loop_edge();
    drift = int'(dut.fine) - stored_fine(16);
    dvfs_req = 1'b0;
    expected = stored_fine(8) + (drift * 8 * 64 >>> 10) - step_margin(8, KI_DEFAULT);
    expected_band = stored_band(8);
    if (expected < 0) begin
      expected += int'(dut.stored.spacing_up[0]);
      expected_band++;
    end
    landing = 1.0 - real'(step_margin(8, KI_DEFAULT)) * dco_gain / (8.0 * F_REF);
    check(dvfs_ack === 1'b0 && dut.n_target == 5'd16, "step taken on the request edge");
    loop_edge();
    check(dvfs_ack === 1'b1 && dut.n_target == 5'd8, "no ack one edge after the request");
    check(coarse == 6'(expected_band), $sformatf("band %0d, expected %0d, stored %0d", coarse,
                                                 expected_band, stored_band(8)));
    check(int'(fine) == expected, $sformatf("fine %0d after the step, expected %0d (drift %0d)",
                                           fine, expected, drift));
    check(dco_frequency < 8.0 * F_REF, "step lands fast");
    check($abs(dco_frequency / (8.0 * F_REF) - landing) < 0.005,
          $sformatf("step lands %.3f%% off, the margin gives %.3f%%",
                    100.0 * (dco_frequency / (8.0 * F_REF) - 1.0), 100.0 * (landing - 1.0)));
    check(lock === 1'b0, "lock kept over a step");
    loop_edge();
    check(dvfs_ack === 1'b0, "ack longer than one cycle");

    // 1.5 Ki while the counts are slow, then Ki
    geared = 0;
    plain = 0;
    locked_at = -1;
    for (int i = 0; i < 40; i++) begin
      error = int'(dut.error);
      previous = int'(dut.accumulator);
      update = dut.filter_update;
      gear = dut.geared;
      loop_edge();
      if (update) begin
        product = int'(dut.ki) * error * 16;
        change = gear ? -((product >>> 2) + (product >>> 3)) : -(product >>> 2);
        check(int'(dut.accumulator) - previous == change,
              $sformatf("update %0d at e %0d, expected %0d (gear %0d)", int'(dut.accumulator) - previous,
                        error, change, gear));
        if (gear && error >= 0) check(dut.geared === 1'b0, "gear kept after a count that is not slow");
        if (gear) geared++;
        else plain++;
      end
      if (lock === 1'b1 && locked_at < 0) locked_at = i + 2;
    end
    check(geared > 0 && plain > 0, $sformatf("%0d geared and %0d plain updates", geared, plain));
    if (locked_at < 0) begin
      until_lock(100, cycles);
      locked_at = 42 + cycles;
    end
    check(lock === 1'b1, "no relock at N = 8");
    $display("  lock at N = 8 %0d cycles after the ack, from a 2%% supply rise", locked_at);
    mean_error(32, 8, percent);
    check($abs(percent) < 0.2, $sformatf("N = 8 tracks %.3f%% off", percent));
    end_case();

    // a step during the hold of a droop cancels it, and no hold starts before lock
    begin_case("dvfs_cancels_hold");
    supply = 1.0;
    repeat (40) loop_edge();
    supply = 0.95;
    for (int i = 0; i < 6 && dut.hold !== 1'b1; i++) loop_edge();
    check(dut.hold === 1'b1, "no hold on a 5% droop");
    loop_request(16);
    loop_edge();
    check(dvfs_ack === 1'b1 && dut.hold === 1'b0, "hold not cancelled by the step");
    for (int i = 0; i < 60 && lock !== 1'b1; i++) begin
      check(dut.hold === 1'b0, "hold before lock returned");
      loop_edge();
    end
    supply = 1.0;
    end_case();

    begin_case("dvfs_refused");
    dvfs_req = 1'b1;
    dvfs_n = 5'd17;
    loop_edge();
    dvfs_req = 1'b0;
    loop_edge();
    check(dvfs_refused === 1'b1 && dvfs_ack === 1'b0, "N = 17 not refused");
    check(dut.n_target == 5'd16, "target moved on a refused step");
    loop_request(12);
    loop_edge();
    check(dvfs_refused === 1'b0 && dvfs_ack === 1'b1, "refusal not cleared by a good request");
    end_case();

    // a preset start knows only its own point
    begin_case("preset_refuses");
    start(1'b1, 6'd12, 8'd128, 5'd12, 0);
    check(dut.stored.valid == 9'b000010000, $sformatf("valid %b after a preset", dut.stored.valid));
    dvfs_req = 1'b1;
    dvfs_n = 5'd16;
    step(72);
    dvfs_req = 1'b0;
    step(72);
    check(dvfs_refused === 1'b1 && dut.n_target == 5'd12 && coarse == 6'd12,
          "step to an uncalibrated N not refused");
    dvfs_req = 1'b1;
    dvfs_n = 5'd12;
    step(72);
    dvfs_req = 1'b0;
    step(72);
    check(dvfs_ack === 1'b1 && dvfs_refused === 1'b0, "step to the preset N refused");
    end_case();

    // a request during the search is refused and the search goes on
    begin_case("dvfs_during_search");
    dco_shape(6.5e9, 0.96, 1.25e6);
    cold_start();
    repeat (200) loop_edge();
    loop_request(12);
    loop_edge();
    check(dvfs_refused === 1'b1 && clk_en === 1'b0 && dut.state == dut.SEARCH,
          "request during the search not refused");
    until_calibrated(9000, cycles);
    check(dut.n_target == 5'd16 && clk_en === 1'b1, "search did not land on N = 16");
    end_case();
  endtask


  // the step margin is a frequency: half the fine gain with twice the Ki lands as slow
  task automatic landing_at(real ratio, real gain, logic [7:0] ki, output real landed);
    int cycles, drift, expected;
    dco_shape(6.5e9, ratio, gain);
    cold_start();
    loop_write(ADDR_KI, {8'd0, ki});
    until_calibrated(9000, cycles);
    until_lock(100, cycles);
    check(lock === 1'b1, $sformatf("no lock at Ki %h and %.3f MHz a code", ki, gain / 1.0e6));
    repeat (20) loop_edge();
    drift = int'(fine) - stored_fine(16);
    expected = stored_fine(8) + (drift * 8 * 64 >>> 10) - step_margin(8, ki);
    loop_request(8);
    loop_edge();
    landed = dco_frequency / (8.0 * F_REF) - 1.0;
    check(dvfs_ack === 1'b1 && coarse == 6'(stored_band(8)) && int'(fine) == expected,
          $sformatf("code %0d/%0d after the step at Ki %h, expected %0d/%0d", coarse, fine, ki,
                    stored_band(8), expected));
  endtask

  task automatic case_dvfs_margin();
    real typical, halved;
    begin_case("dvfs_margin_as_frequency");
    landing_at(0.96, 1.25e6, 8'h30, typical);
    landing_at(0.98, 0.625e6, 8'h60, halved);
    $display("  step to 8 lands %.3f%% at Ki 3.0 and 1.25 MHz a code, %.3f%% at Ki 6.0 and 0.625 MHz",
             100.0 * typical, 100.0 * halved);
    check(typical < -0.025 && typical > -0.04, $sformatf("step lands %.3f%% off", 100.0 * typical));
    check($abs(halved - typical) < 0.006, "the landing moved with the fine gain");
    end_case();
  endtask

  // droop hold: a slow clock is held, a fast one corrected at once
  task automatic case_droop_hold();
    int held_value, held_cycles, cycles;
    real worst;
    begin_case("droop_hold");
    calibrated();
    repeat (40) loop_edge();
    supply = 0.95;
    for (int i = 0; i < 4 && dut.hold !== 1'b1; i++) loop_edge();
    check(dut.hold === 1'b1, "no hold on a 5% droop");
    held_value = accumulator();
    held_cycles = 0;
    for (int i = 0; i < 30; i++) begin
      loop_edge();
      check(dut.hold === 1'b1 && accumulator() == held_value, "code moved during the hold");
    end
    supply = 1.0;
    worst = 0.0;
    for (int i = 0; i < 80; i++) begin
      loop_edge();
      if (dco_frequency / (16.0 * F_REF) - 1.0 > worst) worst = dco_frequency / (16.0 * F_REF) - 1.0;
    end
    $display("  worst fast cycle after a 5%% droop of 30 cycles %.3f%%", 100.0 * worst);
    check(worst < 0.005, "clock more than 0.5% fast after the droop");
    check(dut.hold === 1'b0 && lock === 1'b1, "hold kept or lock lost after the droop");
    end_case();

    begin_case("droop_hold_limit");
    supply = 0.97;
    for (int i = 0; i < 8 && dut.hold !== 1'b1; i++) loop_edge();
    check(dut.hold === 1'b1, "no hold on a lasting 3% drop");
    held_cycles = 0;
    while (dut.hold === 1'b1 && held_cycles < 100) begin
      loop_edge();
      held_cycles++;
    end
    check(held_cycles == 64, $sformatf("hold lasted %0d cycles", held_cycles));
    until_lock(200, cycles);
    check(lock === 1'b1 && clk_en === 1'b1 && dut.state == dut.SERVICE,
          "no relock from the held code after a lasting drop");
    repeat (20) begin
      loop_edge();
      check(dut.hold === 1'b0, "second hold on the same lasting drop");
    end
    supply = 1.0;
    repeat (100) loop_edge();
    end_case();

    begin_case("supply_step_up");
    check(lock === 1'b1, "not locked before the step up");
    held_value = accumulator();
    supply = 1.05;
    cycles = 0;
    while (accumulator() == held_value && cycles < 10) begin
      loop_edge();
      cycles++;
      check(dut.hold === 1'b0, "hold on a fast clock");
    end
    // the dco takes the new supply from the next edge, so the count shows it one edge later
    check(cycles <= 4 && accumulator() < held_value,
          $sformatf("code moved down %0d cycles after the step up", cycles));
    repeat (60) begin
      loop_edge();
      check(dut.hold === 1'b0, "hold on a fast clock");
    end
    supply = 1.0;
    end_case();
  endtask


  // band steps in service, each way, with the stored spacings
  task automatic case_band_step();
    int band, spacing_down, cycles, expected, steps, previous;
    real percent;
    begin_case("band_step_down");
    calibrated();
    band = stored_band(16);
    spacing_down = int'(dut.stored.spacing_down[8]);
    cycles = 0;
    while (coarse == 6'(band) && cycles < 600) begin
      if (supply > 0.95) supply -= 0.0002;
      loop_edge();
      cycles++;
    end
    expected = 255 - spacing_down - slow_margin(16, KI_DEFAULT);
    check(coarse == 6'(band - 1), $sformatf("band %0d after a 5%% supply drop, stored %0d", coarse, band));
    check(int'(fine) == expected, $sformatf("fine %0d after the step, expected %0d", fine, expected));
    check(lock === 1'b0 && dco_frequency < 16.0 * F_REF, "step kept lock or landed fast");
    until_lock(100, cycles);
    check(lock === 1'b1, "no lock after the band step");
    mean_error(32, 16, percent);
    check($abs(percent) < 0.2, $sformatf("%.3f%% off after the band step", percent));
    end_case();

    begin_case("band_step_up");
    cycles = 0;
    while (coarse != 6'(band) && cycles < 600) begin
      if (supply < 1.03) supply += 0.0002;
      loop_edge();
      cycles++;
    end
    check(coarse == 6'(band), $sformatf("band %0d after a 3%% supply rise, stored %0d", coarse, band));
    expected = spacing_down - slow_margin(16, KI_DEFAULT);
    check(int'(fine) == expected, $sformatf("fine %0d after the step back, expected %0d", fine, expected));
    until_lock(100, cycles);
    repeat (40) loop_edge();
    mean_error(32, 16, percent);
    check(lock === 1'b1 && $abs(percent) < 0.2, $sformatf("%.3f%% off after the step back", percent));
    end_case();

    // a lasting 9% drop takes two steps, each down and never back
    begin_case("band_step_twice");
    cycles = 0;
    steps = 0;
    while (cycles < 1500 && !(coarse == 6'(band - 2) && lock === 1'b1)) begin
      if (supply > 0.91) supply -= 0.0002;
      previous = int'(coarse);
      loop_edge();
      cycles++;
      if (int'(coarse) != previous) begin
        steps++;
        check(int'(coarse) == previous - 1, $sformatf("band %0d after band %0d", coarse, previous));
      end
    end
    check(coarse == 6'(band - 2) && steps == 2,
          $sformatf("band %0d after %0d steps on a 9%% drop, stored %0d", coarse, steps, band));
    repeat (40) loop_edge();
    mean_error(32, 16, percent);
    check(lock === 1'b1 && $abs(percent) < 0.2, $sformatf("%.3f%% off two bands away", percent));
    cycles = 0;
    while (cycles < 1500 && !(coarse == 6'(band) && lock === 1'b1)) begin
      if (supply < 1.03) supply += 0.0002;
      loop_edge();
      cycles++;
    end
    check(coarse == 6'(band) && lock === 1'b1, $sformatf("band %0d after a 3%% rise, stored %0d", coarse, band));
    supply = 1.0;
    end_case();

    // after a preset start no spacing is known, so the code stays at its end
    begin_case("preset_no_band_step");
    dco_shape(6.5e9, 0.96, 1.25e6);
    rst_n = 1'b0;
    preset_en = 1'b1;
    preset_coarse = 6'd12;
    preset_fine = 8'd160;
    preset_n = 5'd16;
    dco_phase = 0.0;
    dco_frequency = dco_at(12, 160);
    repeat (2) @(posedge clk);
    #1;
    rst_n = 1'b1;
    repeat (3) loop_edge();
    until_lock(100, cycles);
    check(lock === 1'b1, "no lock from the preset");
    supply = 0.95;
    repeat (100) loop_edge();
    check(coarse == 6'd12 && fine == 8'd255 && fine_limit === 1'b1,
          $sformatf("code %0d/%0d, fine_limit %b after a preset start", coarse, fine, fine_limit));
    check(clk_en === 1'b1, "clock gated");
    supply = 1.0;
    end_case();
  endtask

  // a lasting loss reloads the stored codes, a second one reruns the search of that N
  task automatic case_recovery();
    int cycles, band, reload_cycle, search_cycle;
    real percent;
    begin_case("recovery");
    calibrated();
    band = stored_band(16);
    supply = 0.80;
    reload_cycle = -1;
    search_cycle = -1;
    cycles = 0;
    while (cycles < 1000 && search_cycle < 0) begin
      loop_edge();
      cycles++;
      if (reload_cycle < 0 && dut.reloaded === 1'b1) begin
        reload_cycle = cycles;
        check(coarse == 6'(band) && int'(fine) == stored_fine(16), "reload did not load the stored codes");
      end
      if (dut.state == dut.SEARCH) search_cycle = cycles;
    end
    $display("  reload %0d and search %0d cycles after a 20%% supply drop", reload_cycle, search_cycle);
    check(reload_cycle > 0 && search_cycle > reload_cycle, "no reload before the search");
    check(clk_en === 1'b0 && cal_done === 1'b0, "clock not gated during the rerun");
    check(dut.stored.valid == 9'h0ff, $sformatf("valid %b during the rerun of N = 16", dut.stored.valid));
    until_calibrated(1000, cycles);
    check(cal_fail === 1'b0 && clk_en === 1'b1, "rerun of N = 16 failed");
    until_lock(100, cycles);
    mean_error(32, 16, percent);
    check(lock === 1'b1 && $abs(percent) < 0.2, $sformatf("%.3f%% off after the rerun", percent));
    supply = 1.0;
    end_case();
  endtask

  // write-back of the drift every 256 locked cycles, with the calibration code kept
  task automatic case_write_back();
    int earlier, drift, expected;
    logic [15:0] data;
    begin_case("write_back");
    calibrated();
    earlier = stored_fine(16);
    supply = 1.01;
    repeat (40) loop_edge();
    loop_read(ADDR_DRIFT, data);
    check(lock === 1'b1 && data[10:0] == 11'd0, $sformatf("drift %0d before 256 locked cycles",
                                                         $signed(data[10:0])));
    repeat (300) loop_edge();
    loop_read(ADDR_DRIFT, data);
    drift = int'(fine) - earlier;
    check(stored_fine(16) == earlier, $sformatf("stored %0d, calibrated %0d", stored_fine(16), earlier));
    check(coarse == 6'(stored_band(16)) && drift < -20 && data[15:11] == 5'd16
          && $abs(int'($signed(data[10:0])) - drift) <= 3,
          $sformatf("drift register %0d at N = %0d, code %0d from its calibration",
                    $signed(data[10:0]), data[15:11], drift));
    end_case();

    // a request out of lock takes the drift register, not the present code
    begin_case("dvfs_drift_register");
    drift = int'($signed(data[10:0]));
    supply = 1.04;
    for (int i = 0; i < 20 && lock === 1'b1; i++) loop_edge();
    check(lock === 1'b0, "lock kept on a 3% supply step");
    check(int'(fine) - stored_fine(16) < drift - 10, "code not moved from the drift register");
    expected = stored_fine(8) + (drift * 8 * 64 >>> 10) - step_margin(8, KI_DEFAULT);
    check(expected >= 0 && expected <= 255, $sformatf("step to 8 would land past an end at %0d", expected));
    loop_request(8);
    loop_edge();
    check(dvfs_ack === 1'b1 && coarse == 6'(stored_band(8)) && int'(fine) == expected,
          $sformatf("code %0d/%0d after the step, expected %0d/%0d from the drift register",
                    coarse, fine, stored_band(8), expected));
    supply = 1.0;
    end_case();
  endtask

  // a write to CALIBRATE reruns the whole search with the clock gated
  task automatic case_calibrate();
    logic [15:0] data;
    int cycles;
    begin_case("calibrate");
    calibrated();
    loop_write(ADDR_CALIBRATE, 16'h0001);
    check(clk_en === 1'b0 && cal_done === 1'b0 && lock === 1'b0, "clock on or status kept after CALIBRATE");
    loop_read(ADDR_CALIBRATE, data);
    check(data == 16'h0001, $sformatf("CALIBRATE reads %h during the search", data));
    until_calibrated(9000, cycles);
    check(cycles > 2000 && clk_en === 1'b1 && cal_fail === 1'b0, "search not rerun");
    loop_read(ADDR_CAL_VALID, data);
    check(data == 16'h01ff, $sformatf("CAL_VALID reads %h after the rerun", data));
    until_lock(100, cycles);
    check(lock === 1'b1, "no lock after the rerun");
    end_case();
  endtask


  // a target near the end of one band and the start of the next keeps the better one
  task automatic case_guard_band();
    int cycles;
    begin_case("dead_zone");
    dco_shape(6.548e9, 0.9363, 1.25e6);
    cold_start();
    until_calibrated(9000, cycles);
    check(dut.stored.valid[8] === 1'b1, "N = 16 not calibrated");
    check(stored_band(16) == 7 && stored_fine(16) >= 20 && stored_fine(16) <= 30,
          $sformatf("N = 16 stored at %0d/%0d, expected band 7 near fine 25",
                    stored_band(16), stored_fine(16)));
    check_table(0.003);
    end_case();

    begin_case("top_band_edge");
    dco_shape(3.861e9, 0.96, 1.25e6);
    cold_start();
    until_calibrated(9000, cycles);
    check(dut.stored.valid[8] === 1'b1 && cal_fail === 1'b0, "N = 16 failed at the top band's edge");
    check(stored_band(16) == 0 && stored_fine(16) >= 234 && stored_fine(16) <= 244,
          $sformatf("N = 16 stored at %0d/%0d, expected band 0 near fine 239",
                    stored_band(16), stored_fine(16)));
    check(dut.stored.down_known[8] === 1'b0 && dut.stored.up_known[8] === 1'b1,
          "spacing toward a missing band marked known");
    check_table(0.003);
    end_case();
  endtask

  initial begin
    string vectors, errors, samples;
    if (!$value$plusargs("vectors=%s", vectors)) vectors = "tests/cases/decode_vectors.txt";
    if (!$value$plusargs("errors=%s", errors)) errors = "tests/cases/error_vectors.txt";
    if (!$value$plusargs("samples=%s", samples)) samples = "tests/cases/decode_samples.txt";

    case_decode_vectors(vectors);
    case_error_vectors(errors);
    load_samples(samples);
    case_preset_start();
    case_filter_step();
    case_lock_ki_zero();
    case_lock_windows();
    case_saturation();
    case_registers();
    case_closed_loop();
    case_cold_start();
    case_dead_dco();
    case_unreachable();
    case_guard_band();
    case_dvfs();
    case_dvfs_margin();
    case_droop_hold();
    case_band_step();
    case_recovery();
    case_write_back();
    case_calibrate();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
