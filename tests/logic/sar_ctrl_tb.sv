// Self-checking controller bench around a charge-conservation model of the two DAC arrays.
`timescale 1ns / 1ps

module sar_ctrl_tb;
  localparam int UNITS = 28;
  localparam real PERIOD = 62.5;

  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0, dec = 1'b0;
  logic [7:0] force_code = '0;
  logic track, sample, hold_short, comp_en, vx_short, done, dec_out;
  logic [UNITS-1:0] up, dn, sh;
  logic [5:0] join_group;
  logic [7:0] code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // DAC model in steps of VREF/256, Cp = 0
  real unit_level [UNITS];
  real vx, input_level;
  int failures = 0, checks = 0;
  int on_vx;

  // side of the last share each unit joined from, 1 for the stored side
  logic [UNITS-1:0] previous_sh = '0, stored_side = '0;
  int balance_checks = 0;

  // units from the stored side that an even pick of count units takes
  function automatic int even_pick(input int count, input int stored_available, input int vx_available);
    int wanted;
    wanted = (count + 1) / 2;
    if (wanted < count - vx_available) wanted = count - vx_available;
    if (wanted > stored_available) wanted = stored_available;
    return wanted;
  endfunction

  task automatic check_pick(input string what, input logic [UNITS-1:0] picked, input logic [UNITS-1:0] candidates);
    int expected;
    expected = even_pick($countones(picked), $countones(candidates & stored_side),
                         $countones(candidates & ~stored_side));
    balance_checks++;
    if ($countones(picked & stored_side) != expected || (picked & ~candidates) != '0) begin
      failures++;
      $display("FAIL %s takes %0d of %0d units from the stored side, %0d expected, at %0t", what,
               $countones(picked & stored_side), $countones(picked), expected, $time);
    end
  endtask

  // every unit kept on Vx and every unit taken from storage is picked evenly
  always @(negedge clk) begin
    logic [UNITS-1:0] joined, kept, storing_level;
    #4;
    joined = sh & ~previous_sh;
    kept = sh & previous_sh;
    if (previous_sh != '0 && (joined != '0 || kept != previous_sh)) begin
      check_pick("release", kept, previous_sh);
      if (joined != '0) begin
        real level;
        for (int i = 0; i < UNITS; i++) if (joined[i]) level = unit_level[i];
        for (int i = 0; i < UNITS; i++) storing_level[i] = !previous_sh[i] && unit_level[i] == level;
        check_pick("store pick", joined, storing_level);
      end
    end
    if (joined != '0) stored_side = previous_sh == '0 ? '0 : (stored_side & ~sh) | joined;
    previous_sh = sh;
  end

  always @(negedge clk) begin
    real charge;
    #5;
    for (int i = 0; i < UNITS; i++) begin
      if ((up[i] + dn[i] + sh[i]) > 1) begin
        failures++;
        $display("FAIL unit %0d has two switches on at %0t", i, $time);
      end
      if (up[i]) unit_level[i] = 256.0;
      if (dn[i]) unit_level[i] = 0.0;
    end
    on_vx = $countones(sh);
    if (on_vx > 0) begin
      charge = 0.0;
      for (int i = 0; i < UNITS; i++) if (sh[i]) charge += unit_level[i];
      vx = charge / on_vx;

      // the short to the mirrored N side leaves both at mid-scale
      if (vx_short) vx = 128.0;
      for (int i = 0; i < UNITS; i++) if (sh[i]) unit_level[i] = vx;
    end
  end

  // ideal comparator, resolved on the rising edge
  always @(posedge clk) if (comp_en) dec <= input_level > vx;

  // the level a test frame holds for its last decision, before the preset
  real held_level;
  always @(posedge clk) if (dut.cycle == 4'd12) held_level = vx;

  // units on Vx at each decision, by the allocation
  int expected_units [8] = '{28, 14, 10, 6, 4, 4, 2, 2};
  int decision_index;
  always @(posedge clk)
    if (comp_en && !test) begin
      checks++;
      if (on_vx != expected_units[decision_index]) begin
        failures++;
        $display("FAIL input %0.1f decision %0d with %0d units on Vx", input_level, decision_index, on_vx);
      end
      decision_index = (decision_index + 1) % 8;
    end

  task automatic frame_end;
    @(posedge done);
    @(negedge clk);
  endtask

  initial begin
    for (int i = 0; i < UNITS; i++) unit_level[i] = 0.0;
    vx = 0.0;
    decision_index = 0;
    input_level = 0.5;
    #(3 * PERIOD) rst_n = 1'b1;
    frame_end();

    // every code, from its centre
    for (int c = 0; c < 256; c++) begin
      input_level = c + 0.5;
      decision_index = 0;
      frame_end();
      checks++;
      if (code !== c[7:0]) begin
        failures++;
        $display("FAIL input %0.1f gave code %0d", input_level, code);
      end
    end

    // test mode levels
    test = 1'b1;
    for (int c = 0; c < 256; c++) begin
      force_code = c[7:0];
      frame_end();
      checks++;
      if (held_level != real'(c)) begin
        failures++;
        $display("FAIL forced code %0d built %0f", c, held_level);
      end
    end

    $display("balance_checks = %0d", balance_checks);
    $display("logic_checks = %0d", checks);
    $display("logic_failures = %0d", failures);
    $finish;
  end
endmodule
