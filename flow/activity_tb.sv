// Routed sar_ctrl over a dozen conversions at 16 MHz, for the switching activity of the power figure.
// An ideal comparator answers each decision from the frame's input code, and every code read at
// DONE is checked, so a netlist that does not convert stops the flow instead of giving a power.
`timescale 1ns / 1ps

module activity_tb;
  localparam real PERIOD = 62.5;
  localparam int FRAMES = 12;
  // input codes, the first in the lowest byte
  localparam logic [8*FRAMES-1:0] CODES = {8'd170, 8'd85, 8'd255, 8'd0, 8'd252, 8'd213,
                                           8'd196, 8'd150, 8'd128, 8'd127, 8'd40, 8'd3};

  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0, dec = 1'b0;
  logic [7:0] force_code = '0;
  wire track, sample, hold_short, comp_en, vx_short, done, dec_out;
  wire [27:0] up, dn, sh;
  wire [5:0] join_group;
  wire [7:0] code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // comparator: fires on the rising edge while comp_en is high and decides 8 ns later
  int frame = 0, position = 7;
  always @(posedge clk)
    if (comp_en && frame < FRAMES) begin
      #8 dec = CODES[8 * frame + position];
      if (position == 0) begin
        position = 7;
        frame++;
      end else position--;
    end

  // every frame's code at DONE
  int checked = 0, failures = 0;
  always @(posedge done) begin
    #1;
    if (checked >= FRAMES || code !== CODES[8 * checked +: 8]) begin
      failures++;
      $display("code %0d read for input %0d in frame %0d", code, CODES[8 * checked +: 8], checked);
    end
    checked++;
  end

  // The dump covers whole frames from the first d7, so reset is not in the average, and the
  // last DONE falls inside it.
  initial begin
    #(5 * PERIOD) rst_n = 1'b1;
    @(posedge comp_en);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #(FRAMES * 16 * PERIOD);
    $display("frames = %0d", checked);
    $display("code_failures = %0d", failures);
    $finish;
  end
endmodule
