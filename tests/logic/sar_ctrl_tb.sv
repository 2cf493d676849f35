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
      @(posedge clk);
      #1;
      checks++;
      if (vx != real'(c)) begin
        failures++;
        $display("FAIL forced code %0d built %0f", c, vx);
      end
    end

    $display("logic_checks = %0d", checks);
    $display("logic_failures = %0d", failures);
    $finish;
  end
endmodule
