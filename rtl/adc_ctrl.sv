// Column conversion control

`timescale 1ns / 1ps

module adc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        dec,
    output logic        colrst,
    output logic        sh,
    output logic        az,
    output logic        strobe,
    output logic        pixrst,
    output logic        pixsel,
    output logic [16:0] sel_n,
    output logic [16:0] sel_t,
    output logic [15:0] tap_g,
    output logic [15:0] tap_u,
    output logic [11:0] code,
    output logic        valid,
    output logic        clamp
);

  // Step 1 of a scan is made at the edge after its origin. Because the
  // decisions arrive one cycle late, the step-back of step 16 falls on the
  // first step of the next scan (edges 22 and 39) or on the code load
  // (edge 56), and the spare cycles 21, 38 and 55 carry no step.
  localparam logic [5:0] LAST_CYCLE = 6'd55;
  localparam logic [6:0] SCAN1_ORIGIN = 7'd4;
  localparam logic [6:0] SCAN2_ORIGIN = 7'd21;
  localparam logic [6:0] SCAN3_ORIGIN = 7'd38;
  localparam logic [15:0] TAP_IDLE = 16'h8000;

  // Sequencer state
  logic       running;
  logic [5:0] cycle;
  logic       dec_q;

  // Steps kept by the three scans
  logic [4:0] coarse, fine, unit;
  logic       coarse_done, fine_done, unit_done;

  // Half-cycle helpers
  logic first_cycle, first_cycle_late, search;
  logic az_window, az_late, sh_window, sh_late, pixsel_window, pixsel_armed;
  logic clamp_window, clamp_late;

  // Next state
  logic        end_conversion, begin_conversion, running_next;
  logic [5:0]  cycle_next;
  logic [6:0]  edge_number;
  logic [4:0]  coarse_step, fine_step, unit_step;
  logic        coarse_step_done, fine_step_done, unit_step_done;
  logic [4:0]  coarse_next, fine_next, unit_next;
  logic        coarse_done_next, fine_done_next, unit_done_next;
  logic [12:0] code_sum;
  logic [16:0] sel_n_next, sel_t_next;
  logic [15:0] tap_g_next, tap_u_next;

  // Advance one scan by one edge. The step made at edge origin + k is
  // strobed in that cycle and reaches dec_q one edge later, so dec_q at edge
  // origin + j carries the decision on step j - 2. By then step j - 1 is on
  // the bank, and a crossing undoes both, leaving j - 3 steps kept.
  function automatic logic [5:0] advance(input logic [4:0] count, input logic done,
                                         input logic [6:0] edge_index,
                                         input logic [6:0] origin, input logic crossed);
    logic [6:0] offset;
    offset = edge_index - origin;
    if (edge_index <= origin || done) return {done, count};
    if (crossed && offset >= 7'd3 && offset <= 7'd18) return {1'b1, offset[4:0] - 5'd3};
    if (offset <= 7'd16) return {1'b0, offset[4:0]};
    return {done, count};
  endfunction

  // Tap for a scan count: step n sits on T(16 - n), idle on T15
  function automatic logic [15:0] tap_select(input logic [4:0] count);
    logic [4:0] index;
    index = (count == 5'd0) ? 5'd15 : 5'd16 - count;
    return 16'd1 << index;
  endfunction

  // Sequence cycles
  assign end_conversion   = running && cycle == LAST_CYCLE;
  assign begin_conversion = start && (!running || end_conversion);
  assign running_next     = begin_conversion || (running && !end_conversion);
  assign cycle_next       = (running_next && !begin_conversion) ? cycle + 6'd1 : 6'd0;
  assign edge_number      = {1'b0, cycle} + 7'd1;

  // Step the scans
  assign {coarse_step_done, coarse_step} = advance(coarse, coarse_done, edge_number, SCAN1_ORIGIN, dec_q);
  assign {fine_step_done, fine_step}     = advance(fine, fine_done, edge_number, SCAN2_ORIGIN, dec_q);
  assign {unit_step_done, unit_step}     = advance(unit, unit_done, edge_number, SCAN3_ORIGIN, dec_q);

  always_comb begin
    // Clear the scans between conversions
    if (running_next && !begin_conversion) begin
      {coarse_done_next, coarse_next} = {coarse_step_done, coarse_step};
      {fine_done_next, fine_next}     = {fine_step_done, fine_step};
      {unit_done_next, unit_next}     = {unit_step_done, unit_step};
    end else begin
      {coarse_done_next, coarse_next} = 6'd0;
      {fine_done_next, fine_next}     = 6'd0;
      {unit_done_next, unit_next}     = 6'd0;
    end

    // Sum the code
    code_sum = {coarse_step, 8'd0} + {4'd0, fine_step, 4'd0} + {8'd0, unit_step};

    // Place the bottom plates. Groups below the coarse count sit on VREFN,
    // the group the coarse scan dropped back rides the group tap bus, and a
    // coarse count of 16 leaves no group for the fine scan.
    for (int group = 0; group < 16; group++) begin
      sel_n_next[group] = 5'(group) < coarse_next;
      sel_t_next[group] = 5'(group) == coarse_next && fine_next != 5'd0;
    end
    sel_n_next[16] = 1'b0;
    sel_t_next[16] = unit_next != 5'd0;
    tap_g_next = tap_select(fine_next);
    tap_u_next = tap_select(unit_next);
  end

  // Sample the decision. This is the only flop that reads dec, so a decision
  // that changes as clk rises reaches every other register one cycle later
  // as a single value, and a decision not finished by the edge reads as not
  // crossed. Splitting dec over several flops let the bank and the count
  // disagree by one group (256 LSB near code 2048).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dec_q <= 1'b0;
    else        dec_q <= dec;
  end

  // Registers on the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      cycle       <= 6'd0;
      coarse      <= 5'd0;
      fine        <= 5'd0;
      unit        <= 5'd0;
      coarse_done <= 1'b0;
      fine_done   <= 1'b0;
      unit_done   <= 1'b0;
      first_cycle <= 1'b0;
      search      <= 1'b0;
      az_window   <= 1'b0;
      clamp_window <= 1'b0;
      sh_window   <= 1'b0;
      pixsel_window <= 1'b0;
      pixrst      <= 1'b0;
      sel_n       <= '0;
      sel_t       <= '0;
      tap_g       <= TAP_IDLE;
      tap_u       <= TAP_IDLE;
      code        <= 12'd0;
      valid       <= 1'b0;
    end else begin
      running     <= running_next;
      cycle       <= cycle_next;
      coarse      <= coarse_next;
      fine        <= fine_next;
      unit        <= unit_next;
      coarse_done <= coarse_done_next;
      fine_done   <= fine_done_next;
      unit_done   <= unit_done_next;
      first_cycle <= running_next && cycle_next == 6'd0;
      search      <= running_next && cycle_next >= 6'd5;
      az_window   <= running_next && cycle_next < 6'd3;
      clamp_window <= running_next && cycle_next < 6'd2;
      sh_window   <= running_next && cycle_next < 6'd5;
      pixsel_window <= running_next && cycle_next < 6'd5;
      pixrst      <= running_next && cycle_next >= 6'd3 && cycle_next < 6'd5;
      sel_n       <= sel_n_next;
      sel_t       <= sel_t_next;
      tap_g       <= tap_g_next;
      tap_u       <= tap_u_next;
      valid       <= end_conversion;
      if (end_conversion) code <= code_sum[12] ? 12'd4095 : code_sum[11:0];
    end
  end

  // Registers on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_cycle_late <= 1'b0;
      az_late          <= 1'b0;
      clamp_late       <= 1'b0;
      sh_late          <= 1'b0;
      pixsel_armed      <= 1'b0;
    end else begin
      first_cycle_late <= first_cycle;
      az_late          <= running && cycle == 6'd2;
      clamp_late       <= running && cycle == 6'd1;
      sh_late          <= running && cycle == 6'd4;
      pixsel_armed      <= running && cycle < 6'd5;
    end
  end

  // Gate the half-cycle outputs. Each AND sees only one input move at a
  // time, half a cycle apart, so neither line can glitch.
  // AZ opens at 250 ns and SH at 450 ns, half a cycle after the last edge
  // that moves A, so that the signal level gets 200 ns to settle. CLAMP holds
  // the comparator inputs while the pixel drives A up from the column
  // discharge and lets go at 150 ns, 100 ns before AZ opens.
  assign colrst = first_cycle && !first_cycle_late;
  assign az     = az_window && !az_late;
  assign clamp  = clamp_window && !clamp_late;
  assign sh     = sh_window && !sh_late;
  assign pixsel = pixsel_window && pixsel_armed;
  assign strobe = search && !clk;

endmodule
