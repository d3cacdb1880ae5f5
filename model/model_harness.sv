// Model testbench: one conversion, or every transition

`timescale 1ns / 1ps

module model_harness;

  localparam real PERIOD = 100.0;
  localparam int CODES = 4096;
  localparam int MAX_CYCLES = 70;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        dec;
  logic        colrst, sh, az, strobe, pixrst, pixsel, valid, clamp;
  logic [16:0] sel_n, sel_t;
  logic [15:0] tap_g, tap_u;
  logic [11:0] code;

  real reset_level;
  real signal_level;
  real column;

  adc_ctrl control (.*);

  column_model analog (
      .column(column), .sh(sh), .az(az), .strobe(strobe),
      .sel_n(sel_n), .sel_t(sel_t), .tap_g(tap_g), .tap_u(tap_u), .dec(dec));

  always #(PERIOD / 2) clk = ~clk;

  // Bench pixel: the column moves to the reset level while PIXRST is high
  always @(pixrst or signal_level or reset_level) column = pixrst ? reset_level : signal_level;

  // Convert one difference in volts
  task automatic convert(input real difference, output int result);
    signal_level = reset_level - difference;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge valid);
    result = int'(code);
  endtask

  // Stop a conversion that never loads its code
  int cycles_waiting = 0;
  always @(posedge clk) begin
    cycles_waiting = (start || valid) ? 0 : cycles_waiting + 1;
    if (cycles_waiting > MAX_CYCLES) $fatal(1, "model_harness: no code after %0d cycles", MAX_CYCLES);
  end

  // Find each transition, the difference at which the code first reaches k
  task automatic transitions(input string path, input real lsb, input real resolution);
    int file, result;
    real low, high, middle;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_harness: cannot write %s", path);
    low = -8.0 * lsb;
    convert(low, result);
    if (result >= 1) $fatal(1, "model_harness: code %0d at %g V, below the first transition", result, low);
    for (int k = 1; k < CODES; k++) begin
      // bracket the transition above the last one
      high = low + 2.0 * lsb;
      convert(high, result);
      while (result < k) begin
        low = high;
        high = high + 2.0 * lsb;
        if (high > 1.25 * CODES * lsb) $fatal(1, "model_harness: code %0d never reached", k);
        convert(high, result);
      end

      // bisect
      while (high - low > resolution * lsb) begin
        middle = 0.5 * (low + high);
        convert(middle, result);
        if (result >= k) high = middle;
        else low = middle;
      end
      $fdisplay(file, "%0d %.9e", k, 0.5 * (low + high));
    end
    $fclose(file);
  endtask

  initial begin
    real difference, lsb, resolution;
    string path;
    int result;
    if (!$value$plusargs("reset_level=%f", reset_level)) $fatal(1, "model_harness: give +reset_level=V");
    signal_level = reset_level;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    if ($value$plusargs("difference=%f", difference)) begin
      convert(difference, result);
      $display("model_code = %0d", result);
    end else if ($value$plusargs("transitions=%s", path)) begin
      if (!$value$plusargs("lsb=%f", lsb)) $fatal(1, "model_harness: give +lsb=V");
      if (!$value$plusargs("resolution=%f", resolution)) resolution = 1e-3;
      transitions(path, lsb, resolution);
      $display("model_harness: wrote %s", path);
    end else $fatal(1, "model_harness: give +difference=V or +transitions=FILE");
    $finish;
  end

endmodule
