// Conversion control testbench

`timescale 1ns / 1ps

module adc_ctrl_tb;

  localparam real PERIOD = 100.0;
  localparam int RANDOM_LEVELS = 200;
  localparam int MAX_LEVELS = 256;
  localparam int REPORT_LIMIT = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start;
  logic        dec;
  logic        colrst, sh, az, strobe, pixrst, pixsel, valid, clamp;
  logic [16:0] sel_n, sel_t;
  logic [15:0] tap_g, tap_u;
  logic [11:0] code;

  adc_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Bench state
  real level;
  real levels[MAX_LEVELS];
  bit  late[MAX_LEVELS];
  int  level_count = 0;
  int  conversion = 0;
  int  cycle_now = 0;
  bit  checking = 1'b0;
  int  failures = 0;
  int  unknown_outputs = 0;
  int  codes_checked = 0;
  int  late_conversions = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL at %.1f ns: %s", $realtime, message);
  endtask

  // Ramp model
  function automatic int tap_index(input logic [15:0] taps);
    for (int k = 0; k < 16; k++) if (taps[k]) return k;
    return 15;
  endfunction

  function automatic real ramp_drop();
    real total;
    total = 0.0;
    for (int group = 0; group < 16; group++)
      if (sel_t[group]) total += 16.0 * (16 - tap_index(tap_g));
      else if (sel_n[group]) total += 256.0;
    if (sel_t[16]) total += 16 - tap_index(tap_u);
    else if (sel_n[16]) total += 16.0;
    return total;
  endfunction

  // Decision time of the comparator in ns for an overdrive in LSB. It is
  // 25 ns at 100 uV (0.41 LSB) and reaches the next rising edge (50 ns)
  // below 6.7e-3 LSB. A decision past that edge is late.
  function automatic real decision_time(input real overdrive);
    real magnitude, delay;
    magnitude = overdrive < 0.0 ? -overdrive : overdrive;
    if (magnitude < 1.0e-9) return 95.0;
    delay = 20.0 + 6.0 * $ln(1.0 / magnitude);
    if (delay < 4.0) delay = 4.0;
    if (delay > 95.0) delay = 95.0;
    return delay;
  endfunction

  // Comparator and SR latch. The latch keeps its last decision until the
  // next one completes, so a late decision leaves the previous value on dec
  // at the rising edge.
  always @(posedge strobe) begin : comparator
    real overdrive, delay;
    logic decision;
    overdrive = ramp_drop() - level;
    decision = overdrive > 0.0;
    delay = decision_time(overdrive);
    if (delay >= PERIOD / 2 - 0.001 && checking) late[conversion] = 1'b1;
    #(delay) dec = decision;
  end

  // Reference code
  function automatic int ideal_code(input real value);
    int whole;
    if (value < 0.0) return 0;
    if (value >= 4095.0) return 4095;
    whole = int'(value);
    if (real'(whole) > value) whole--;
    return whole;
  endfunction

  task automatic check_result(input int index);
    int expected;
    real distance;
    expected = ideal_code(levels[index]);
    codes_checked++;
    if (valid !== 1'b1) begin
      fail($sformatf("conversion %0d: valid not asserted", index));
      return;
    end
    if (!late[index]) begin
      if (code !== 12'(expected))
        fail($sformatf("conversion %0d: level %.5f gave code %0d, expected %0d",
                       index, levels[index], code, expected));
      return;
    end

    // Accept one code either side when a decision was late
    late_conversions++;
    $display("adc_ctrl_tb: level %.5f decided late, code %0d", levels[index], code);
    distance = real'(code) - levels[index];
    if (levels[index] > 4095.0) distance = real'(code) - 4095.0;
    if (distance < -1.01 || distance > 1.01)
      fail($sformatf("conversion %0d: level %.5f (late decision) gave code %0d",
                     index, levels[index], code));
  endtask

  // Control line pattern
  task automatic check_pattern(input bit low_half);
    bit exp_sh, exp_az, exp_colrst, exp_pixsel, exp_pixrst, exp_strobe, exp_clamp;
    int c;
    c = cycle_now;
    exp_sh     = c <= 3 || (c == 4 && !low_half);
    exp_az     = c <= 1 || (c == 2 && !low_half);
    exp_clamp  = c == 0 || (c == 1 && !low_half);
    exp_colrst = c == 0 && !low_half;
    exp_pixsel = (c == 0 && low_half) || (c >= 1 && c <= 4);
    exp_pixrst = c == 3 || c == 4;
    exp_strobe = low_half && c >= 5;
    if ({sh, az, colrst, pixsel, pixrst, strobe} !==
        {exp_sh, exp_az, exp_colrst, exp_pixsel, exp_pixrst, exp_strobe})
      fail($sformatf("cycle %0d %s: sh az colrst pixsel pixrst strobe = %b, expected %b",
                     c, low_half ? "low" : "high", {sh, az, colrst, pixsel, pixrst, strobe},
                     {exp_sh, exp_az, exp_colrst, exp_pixsel, exp_pixrst, exp_strobe}));
    if (clamp !== exp_clamp)
      fail($sformatf("cycle %0d %s: clamp = %b, expected %b", c, low_half ? "low" : "high", clamp, exp_clamp));
    if (c <= 4 && (sel_n !== '0 || sel_t !== '0))
      fail($sformatf("cycle %0d: bottom plates not all on VREFP", c));
    if (c >= 1 && valid !== 1'b0) fail($sformatf("cycle %0d: valid asserted", c));
  endtask

  task automatic check_buses();
    if ($countones(tap_g) != 1 || $countones(tap_u) != 1)
      fail($sformatf("tap selects not one-hot: tap_g %h tap_u %h", tap_g, tap_u));
    if ($countones(sel_t[15:0]) > 1) fail($sformatf("several groups on the tap bus: %h", sel_t));
    if (sel_n[16] !== 1'b0) fail("unit switched to VREFN");
  endtask

  always @(posedge clk) if (checking) begin
    #10;
    check_pattern(1'b0);
    check_buses();
  end

  always @(negedge clk) if (checking) begin
    #10;
    check_pattern(1'b1);
  end

  // Count unknown output bits
  task automatic count_unknowns(input string when);
    logic [85:0] outputs;
    int bad;
    outputs = {colrst, sh, az, strobe, pixrst, pixsel, sel_n, sel_t, tap_g, tap_u, code, valid, clamp};
    bad = 0;
    for (int k = 0; k < 86; k++) if (outputs[k] === 1'bx || outputs[k] === 1'bz) bad++;
    if (bad > 0) $display("FAIL at %.1f ns: %0d unknown output bits %s", $realtime, bad, when);
    unknown_outputs += bad;
  endtask

  task automatic check_idle(input string when);
    count_unknowns(when);
    if ({colrst, sh, az, strobe, pixrst, pixsel, valid, clamp} !== 8'd0 || sel_n !== '0 || sel_t !== '0 ||
        tap_g !== 16'h8000 || tap_u !== 16'h8000)
      fail($sformatf("outputs not idle %s", when));
  endtask

  // Run conversions back to back, then let the controller go idle
  task automatic run_conversions(input int first, input int count);
    @(negedge clk) start = 1'b1;
    for (int n = 0; n < count; n++) begin
      @(posedge clk);
      cycle_now = 0;
      conversion = first + n;
      level = levels[first + n];
      checking = 1'b1;
      if (n > 0) begin
        #1;
        check_result(first + n - 1);
      end
      repeat (55) begin
        @(posedge clk);
        cycle_now++;
      end
      if (n == count - 1) begin
        @(negedge clk);
        start = 1'b0;
        #20;
        checking = 1'b0;
      end
    end
    @(posedge clk);
    #1;
    check_result(first + count - 1);
    @(posedge clk);
    #10;
    check_idle("after the last conversion");
  endtask

  task automatic add_level(input real value);
    levels[level_count] = value;
    late[level_count] = 1'b0;
    level_count++;
  endtask

  // Record dec as a PWL file in volts
  int  pwl_handle = 0;
  real pwl_high = 1.2;

  always @(dec) if (pwl_handle != 0) begin
    $fwrite(pwl_handle, "%.4e %.4f\n", ($realtime - 0.1) * 1.0e-9, dec ? 0.0 : pwl_high);
    $fwrite(pwl_handle, "%.4e %.4f\n", ($realtime + 0.1) * 1.0e-9, dec ? pwl_high : 0.0);
  end

  // Convert one level and write its decisions. Reset is released at 120 ns
  // with start high, so cycle 0 opens at the rising edge at 150 ns and the
  // code loads at 5750 ns.
  task automatic record_pwl(input string file_name, input real value, input real stop_ns);
    $display("adc_ctrl_tb: writing the decisions for level %.4f to %s", value, file_name);
    level = value;
    start = 1'b0;
    dec = 1'b0;
    #5;
    rst_n = 1'b0;
    pwl_handle = $fopen(file_name, "w");
    $fwrite(pwl_handle, "0 0\n");
    #115;
    rst_n = 1'b1;
    start = 1'b1;
    @(posedge clk);
    repeat (55) @(posedge clk);
    @(negedge clk) start = 1'b0;
    @(posedge clk);
    #1;
    $display("code = %0d", code);
    if (code !== 12'(ideal_code(value))) fail($sformatf("code %0d, expected %0d", code, ideal_code(value)));
    #(stop_ns - $realtime);
    $fwrite(pwl_handle, "%.4e %.4f\n", stop_ns * 1.0e-9, dec ? pwl_high : 0.0);
    $fclose(pwl_handle);
    pwl_handle = 0;
  endtask

  initial begin : main
    int seed, first;
    real late_at_edge, pwl_level;
    string pwl_file;

    // Write one conversion as a PWL file
    if ($value$plusargs("pwl=%s", pwl_file)) begin
      if (!$value$plusargs("level=%f", pwl_level)) pwl_level = 2630.5;
      record_pwl(pwl_file, pwl_level, 6000.0);
      $display("failures = %0d", failures);
      $finish;
    end

    // Mid-code levels must convert exactly
    add_level(0.5);
    add_level(21.5);
    add_level(255.5);
    add_level(256.5);
    add_level(2047.5);
    add_level(2048.5);
    add_level(4070.5);
    add_level(4095.5);
    add_level(-3.0);
    add_level(4200.0);
    add_level(3855.5);
    add_level(15.5);
    add_level(240.5);

    // Late decisions on every scan, both signs. The decision at 6.74e-3 LSB
    // lands on the rising edge itself.
    late_at_edge = $exp(-5.0);
    add_level(2048.0 - 1.0e-4);
    add_level(2048.0 + 1.0e-4);
    add_level(1024.0 - 1.0e-4);
    add_level(4096.0 - 1.0e-4);
    add_level(256.0 + 1.0e-4);
    add_level(1424.0 - 1.0e-4);
    add_level(864.0 - 1.0e-4);
    add_level(753.0 + 1.0e-4);
    add_level(3856.0 + 1.0e-5);
    add_level(2048.0 - late_at_edge);
    add_level(2048.0 + late_at_edge);
    add_level(3150.0 - late_at_edge);
    add_level(21.0 - late_at_edge);

    // Random levels over the range and past both ends
    seed = 12345;
    for (int n = 0; n < RANDOM_LEVELS; n++) begin
      seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
      add_level(-20.0 + 4140.0 * real'(seed) / 2147483648.0);
    end

    // Reset with unknown inputs
    $display("adc_ctrl_tb: reset with unknown start and dec");
    start = 1'bx;
    dec = 1'bx;
    #5;
    rst_n = 1'b0;
    #25;
    count_unknowns("during reset");
    #195;
    rst_n = 1'b1;
    start = 1'b0;
    #1;
    check_idle("after reset");
    repeat (3) @(posedge clk);
    #10;
    check_idle("three cycles after reset");

    // Fixed levels, random levels
    first = 26;
    $display("adc_ctrl_tb: %0d fixed levels", first);
    run_conversions(0, first);
    $display("adc_ctrl_tb: %0d random levels, %0d failures so far", level_count - first, failures);

    // Reset in the middle of a conversion
    @(negedge clk) start = 1'b1;
    @(posedge clk);
    level = 1000.5;
    repeat (30) @(posedge clk);
    #20;
    rst_n = 1'b0;
    start = 1'b0;
    #1;
    check_idle("during a reset in conversion");
    #100;
    rst_n = 1'b1;
    $display("adc_ctrl_tb: reset in conversion done");

    run_conversions(first, level_count - first);

    $display("codes_checked = %0d", codes_checked);
    $display("late_conversions = %0d", late_conversions);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
