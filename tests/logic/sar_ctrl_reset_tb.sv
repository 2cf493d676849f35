// Reset test: every output known from the first assertion of RST_N on, whatever the other inputs do.
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;
  localparam int UNITS = 28;
  localparam real PERIOD = 62.5;
  localparam int OUTPUT_BITS = 5 + 3 * UNITS + 6 + 8 + 2;

  logic clk = 1'b0, rst_n, test, dec;
  logic [7:0] force_code;
  logic track, sample, hold_short, comp_en, vx_short, done, dec_out;
  logic [UNITS-1:0] up, dn, sh;
  logic [5:0] join_group;
  logic [7:0] code;

  sar_ctrl dut (.*);

  bit clock_running = 1'b0;
  always #(PERIOD / 2) if (clock_running) clk = !clk;

  wire [OUTPUT_BITS-1:0] outputs = {track, sample, hold_short, comp_en, vx_short, up, dn, sh, join_group, code, done,
                                    dec_out};

  function automatic string output_name(input int bit_index);
    if (bit_index == 0) return "dec_out";
    if (bit_index == 1) return "done";
    if (bit_index < 10) return $sformatf("code[%0d]", bit_index - 2);
    if (bit_index < 16) return $sformatf("join_group[%0d]", bit_index - 10);
    if (bit_index < 16 + UNITS) return $sformatf("sh[%0d]", bit_index - 16);
    if (bit_index < 16 + 2 * UNITS) return $sformatf("dn[%0d]", bit_index - 16 - UNITS);
    if (bit_index < 16 + 3 * UNITS) return $sformatf("up[%0d]", bit_index - 16 - 2 * UNITS);
    case (bit_index - 16 - 3 * UNITS)
      0: return "vx_short";
      1: return "comp_en";
      2: return "hold_short";
      3: return "sample";
      default: return "track";
    endcase
  endfunction

  // output bits seen unknown at least once since the first reset
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int unknown_count, checks = 0;
  bit checking = 1'b0;

  task automatic check(input string when);
    checks++;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("FAIL %s is %b %s (%0.2f ns)", output_name(i), outputs[i], when, $realtime);
      end
  endtask

  always @(negedge rst_n) begin
    checking = 1'b1;
    #0.05 check("right after RST_N falls");
  end
  always @(clk)
    if (checking) begin
      #1 check(rst_n === 1'b0 ? "in reset" : "after reset");
      #19 check(rst_n === 1'b0 ? "in reset" : "after reset");
    end

  // Inputs are unknown, toggle through 0, 1, x and z, or run. When running, TEST and FORCE toggle
  // between known values at random times, and DEC acts as the output latch, known from a rising
  // edge with the comparator enabled until 2 ns after the falling edge that reads it and unknown
  // otherwise, so any other read of DEC shows.
  typedef enum {UNKNOWN, TOGGLING, RUNNING} drive_t;
  drive_t drive = UNKNOWN;
  int seed = 7;

  function automatic logic any_level();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial forever begin
    #(1 + $unsigned($random(seed)) % 40);
    case (drive)
      UNKNOWN: begin
        test = 1'bx;
        force_code = 'x;
        dec = 1'bx;
      end
      TOGGLING: begin
        test = any_level();
        for (int i = 0; i < 8; i++) force_code[i] = any_level();
        dec = any_level();
      end
      RUNNING: begin
        test = $random(seed);
        force_code = $random(seed);
      end
    endcase
  end

  always @(posedge clk) if (drive == RUNNING && comp_en === 1'b1) dec = $random(seed);
  always @(negedge clk) if (drive == RUNNING) #2 dec = 1'bx;

  task automatic cycles(input int count);
    #(count * PERIOD);
  endtask

  initial #1ms $fatal(1, "time-out");

  initial begin
    rst_n = 1'bx;

    // asserted with the clock stopped, then the clock starts
    #20 rst_n = 1'b0;
    #30 clock_running = 1'b1;
    cycles(4);
    drive = TOGGLING;
    cycles(8);

    #17 rst_n = 1'b1;
    drive = RUNNING;
    cycles(100);

    // asserted mid-frame with the inputs going unknown, then toggling
    #23 rst_n = 1'b0;
    drive = UNKNOWN;
    cycles(3);
    drive = TOGGLING;
    cycles(3);
    #9 rst_n = 1'b1;
    drive = RUNNING;
    cycles(70);

    // a 5 ns pulse
    #41 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    cycles(50);

    // asserted and released on falling edges of the clock
    @(negedge clk) rst_n = 1'b0;
    drive = TOGGLING;
    cycles(2);
    @(negedge clk) rst_n = 1'b1;
    drive = RUNNING;
    cycles(50);

    $display("outputs checked at %0d instants", checks);
    unknown_count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) unknown_count += unknown[i];
    $display("unknown_outputs = %0d", unknown_count);
    if (checks == 0) $fatal(1, "no output was checked");
    $finish;
  end
endmodule
