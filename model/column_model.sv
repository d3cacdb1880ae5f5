// Analog column, real-number model

`timescale 1ns / 1ps

module column_model (
    input  real         column,
    input  logic        sh,
    input  logic        az,
    input  logic        strobe,
    input  logic [16:0] sel_n,
    input  logic [16:0] sel_t,
    input  logic [15:0] tap_g,
    input  logic [15:0] tap_u,
    output logic        dec
);

  localparam int GROUPS = 16;
  localparam int SEGMENTS = 16;
  localparam int MAX_BEND_POINTS = 64;

  // Parameters from the block benches
  real vrefp, vrefn;
  real c_group[GROUPS];
  real c_unit, c_p;
  real r_segment[SEGMENTS];
  real sh_injection;
  real inp_gain;
  real offset;
  real coarse_residual, tap_residual;
  // Bends against the end-point line over the sweep of A, as functions of A - A_az
  real a_bend_rise[MAX_BEND_POINTS], a_bend_value[MAX_BEND_POINTS];
  real inp_bend_rise[MAX_BEND_POINTS], inp_bend_value[MAX_BEND_POINTS];
  int  a_bend_points, inp_bend_points;

  // Derived values
  real c_a;
  real tap[SEGMENTS];

  // Column state
  real a_autozero;
  real a_held;
  real charge_held;
  bit  holding;
  real input_now, input_before, residual;
  realtime step_time;
  logic [16:0] sel_n_now, sel_n_before;

  // Read one named value from the parameter file
  function automatic bit take(input string name, input real value);
    int index;
    if (name == "vrefp") vrefp = value;
    else if (name == "vrefn") vrefn = value;
    else if (name == "c_unit") c_unit = value;
    else if (name == "c_p") c_p = value;
    else if (name == "sh_injection") sh_injection = value;
    else if (name == "inp_gain") inp_gain = value;
    else if (name == "offset") offset = value;
    else if (name == "coarse_residual") coarse_residual = value;
    else if (name == "tap_residual") tap_residual = value;
    else if ($sscanf(name, "c_group%d", index) == 1 && index >= 1 && index <= GROUPS)
      c_group[index - 1] = value;
    else if ($sscanf(name, "r_segment%d", index) == 1 && index >= 1 && index <= SEGMENTS)
      r_segment[index - 1] = value;
    else return 1'b0;
    return 1'b1;
  endfunction

  task automatic load(input string path);
    int file, count, names;
    string name;
    real first, second;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "column_model: cannot open %s", path);
    names = 0;
    a_bend_points = 0;
    inp_bend_points = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f %f\n", name, first, second);
      if (count <= 0) continue;
      if (name == "a_bend" && count == 3 && a_bend_points < MAX_BEND_POINTS) begin
        a_bend_rise[a_bend_points] = first;
        a_bend_value[a_bend_points] = second;
        a_bend_points++;
      end else if (name == "inp_bend" && count == 3 && inp_bend_points < MAX_BEND_POINTS) begin
        inp_bend_rise[inp_bend_points] = first;
        inp_bend_value[inp_bend_points] = second;
        inp_bend_points++;
      end else if (count == 2 && take(name, first)) names++;
      else $fatal(1, "column_model: line '%s' of %s not understood", name, path);
    end
    $fclose(file);
    if (names != 9 + GROUPS + SEGMENTS) $fatal(1, "column_model: %s gives %0d of %0d values", path, names, 9 + GROUPS + SEGMENTS);
    if (a_bend_points < 2 || inp_bend_points < 2) $fatal(1, "column_model: %s has fewer than two points in a bend", path);
    for (int k = 1; k < a_bend_points; k++)
      if (a_bend_rise[k] <= a_bend_rise[k - 1]) $fatal(1, "column_model: A bend of %s is not in rising order", path);
    for (int k = 1; k < inp_bend_points; k++)
      if (inp_bend_rise[k] <= inp_bend_rise[k - 1]) $fatal(1, "column_model: INP bend of %s is not in rising order", path);
  endtask

  // Sum the bank and place the ladder taps
  task automatic derive();
    real total, below;
    c_a = c_unit + c_p;
    for (int k = 0; k < GROUPS; k++) c_a += c_group[k];
    total = 0.0;
    for (int k = 0; k < SEGMENTS; k++) total += r_segment[k];
    below = 0.0;
    for (int k = 0; k < SEGMENTS; k++) begin
      tap[k] = vrefn + (vrefp - vrefn) * below / total;
      below += r_segment[k];
    end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("column_parameters=%s", path)) $fatal(1, "column_model: give +column_parameters=FILE");
    load(path);
    derive();
    dec = 1'b0;
    holding = 1'b0;
    step_time = -1.0;
    sel_n_now = '0;
    sel_n_before = '0;
    input_now = 0.0;
    input_before = 0.0;
    residual = 0.0;
  end

  // Bends, linear between points and flat beyond
  function automatic real a_bend(input real rise);
    if (rise <= a_bend_rise[0]) return a_bend_value[0];
    for (int k = 1; k < a_bend_points; k++)
      if (rise <= a_bend_rise[k])
        return a_bend_value[k - 1] + (a_bend_value[k] - a_bend_value[k - 1]) * (rise - a_bend_rise[k - 1]) / (a_bend_rise[k] - a_bend_rise[k - 1]);
    return a_bend_value[a_bend_points - 1];
  endfunction

  function automatic real inp_bend(input real rise);
    if (rise <= inp_bend_rise[0]) return inp_bend_value[0];
    for (int k = 1; k < inp_bend_points; k++)
      if (rise <= inp_bend_rise[k])
        return inp_bend_value[k - 1] + (inp_bend_value[k] - inp_bend_value[k - 1]) * (rise - inp_bend_rise[k - 1]) / (inp_bend_rise[k] - inp_bend_rise[k - 1]);
    return inp_bend_value[inp_bend_points - 1];
  endfunction

  function automatic real tap_voltage(input logic [15:0] select);
    if ($countones(select) != 1) $fatal(1, "column_model: tap select %h is not one-hot", select);
    for (int k = 0; k < SEGMENTS; k++) if (select[k]) return tap[k];
    return 0.0;
  endfunction

  // Charge that the bottom plates have moved off A since VREFP
  function automatic real plate_charge();
    real charge, plate;
    charge = 0.0;
    for (int k = 0; k < GROUPS; k++) begin
      plate = sel_n[k] ? vrefn : sel_t[k] ? tap_voltage(tap_g) : vrefp;
      charge += c_group[k] * (vrefp - plate);
    end
    plate = sel_n[16] ? vrefn : sel_t[16] ? tap_voltage(tap_u) : vrefp;
    return charge + c_unit * (vrefp - plate);
  endfunction

  // Solve charge conservation at A. The charge that INP's gate and the
  // junctions on A take beyond the end-point line is carried as the A bend,
  // in volts at A:
  // C_A (A - A_held) = -(plate charge since SH opened) + C_A (a_bend(A - A_az) - a_bend(A_held - A_az))
  function automatic real a_level();
    real held_rise, linear_rise, rise;
    held_rise = a_held - a_autozero;
    linear_rise = held_rise - (plate_charge() - charge_held) / c_a;
    rise = linear_rise;
    for (int pass = 0; pass < 4; pass++) rise = linear_rise + a_bend(rise) - a_bend(held_rise);
    return a_autozero + rise;
  endfunction

  // Comparator input, INP - INN, with the latch's own offset referred to INP
  function automatic real comparator_input(input real a);
    return inp_gain * (a - a_autozero) + inp_bend(a - a_autozero) + offset;
  endfunction

  // Sample the signal level at AZ opening and the reset level at SH opening
  always @(negedge az) a_autozero = column;

  always @(negedge sh) begin
    a_held = column + sh_injection;
    charge_held = plate_charge();
    holding = 1'b1;
    input_now = comparator_input(a_held);
    input_before = input_now;
  end

  always @(posedge sh) holding = 1'b0;

  // Follow each step, keeping what is left of it at the strobe.
  // The selects of one clock edge can arrive as separate events, so the
  // state before the step is taken at the first of them only. A step that
  // moves a group between VREFP and VREFN settles as a coarse step, every
  // other as a tap step.
  always @(sel_n or sel_t or tap_g or tap_u) begin
    if ($realtime != step_time) begin
      step_time = $realtime;
      input_before = input_now;
      sel_n_before = sel_n_now;
    end
    sel_n_now = sel_n;
    if (holding) begin
      input_now = comparator_input(a_level());
      residual = (sel_n != sel_n_before) ? coarse_residual : tap_residual;
    end
  end

  // Decide at the strobe
  always @(posedge strobe) dec <= input_now + residual * (input_before - input_now) < 0.0;

endmodule
