// Switching activity of the routed sar_ctrl over a dozen conversions at 16 MHz
`timescale 1ns / 1ps

module activity_tb;
  localparam real PERIOD = 62.5;
  localparam int UNITS = 28;
  localparam int FRAMES = 12;
  // input codes, the first in the lowest byte
  localparam logic [8*FRAMES-1:0] CODES = {8'd170, 8'd85, 8'd255, 8'd0, 8'd252, 8'd213,
                                           8'd196, 8'd150, 8'd128, 8'd127, 8'd40, 8'd3};

  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0, dec = 1'b0;
  logic [7:0] force_code = '0;
  wire track, sample, hold_short, comp_en, vx_short, done, dec_out;
  wire [UNITS-1:0] up, dn, sh;
  wire [5:0] join_group;
  wire [7:0] code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // P-side DAC in steps of VREF/256, charge conserved on Vx with no parasitic
  real unit_level [UNITS];
  real vx = 0.0;
  always @(negedge clk) begin
    real charge;
    int on_vx;
    #5;
    charge = 0.0;
    on_vx = 0;
    for (int i = 0; i < UNITS; i++) begin
      if (up[i]) unit_level[i] = 256.0;
      if (dn[i]) unit_level[i] = 0.0;
      if (sh[i]) begin
        charge += unit_level[i];
        on_vx++;
      end
    end
    if (on_vx > 0) begin
      vx = charge / on_vx;
      // the short to the mirrored N side leaves both at mid-scale
      if (vx_short) vx = 128.0;
      for (int i = 0; i < UNITS; i++) if (sh[i]) unit_level[i] = vx;
    end
  end

  // ideal comparator on the frame's input, taken from the middle of its code
  int frame = 0;
  real input_level;
  always @(posedge clk) if (comp_en) #8 dec = input_level > vx;

  // Every code is checked at DONE, so a netlist that does not convert stops the flow instead of
  // giving a power.
  int failures = 0;
  always @(posedge done) begin
    #1;
    if (frame >= FRAMES || code !== CODES[8 * frame +: 8]) begin
      failures++;
      $display("code %0d read for input %0.1f in frame %0d", code, input_level, frame);
    end
    frame++;
    input_level = CODES[8 * frame +: 8] + 0.5;
  end

  // The dump covers whole frames from the first d7, so reset is not in the average, and the
  // last DONE falls inside it.
  initial begin
    for (int i = 0; i < UNITS; i++) unit_level[i] = 0.0;
    input_level = CODES[7:0] + 0.5;
    #(5 * PERIOD) rst_n = 1'b1;
    @(posedge comp_en);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #(FRAMES * 16 * PERIOD);
    if (frame != FRAMES) failures++;
    $display("frames = %0d", frame);
    $display("code_failures = %0d", failures);
    $finish;
  end
endmodule
