// The controller against its previous implementation (tests/cases/logic/sar_ctrl_reference.sv),
// cycle for cycle from the same inputs.
`timescale 1ns / 1ps

module sar_ctrl_equivalence_tb;
  localparam int UNITS = 28;
  localparam real PERIOD = 62.5;
  localparam int OUTPUT_BITS = 5 + 3 * UNITS + 6 + 8 + 2;
  localparam int RANDOM_FRAMES = 6000;
  localparam int PRINTED_MISMATCHES = 20;

  logic clk = 1'b0, rst_n = 1'b1, test = 1'b0, dec = 1'b0;
  logic [7:0] force_code = '0;

  // design
  logic track, sample, hold_short, comp_en, vx_short, done, dec_out;
  logic [UNITS-1:0] up, dn, sh;
  logic [5:0] join_group;
  logic [7:0] code;

  sar_ctrl dut (.*);

  // reference
  logic reference_track, reference_sample, reference_hold_short, reference_comp_en, reference_vx_short;
  logic reference_done, reference_dec_out;
  logic [UNITS-1:0] reference_up, reference_dn, reference_sh;
  logic [5:0] reference_join_group;
  logic [7:0] reference_code;

  sar_ctrl_reference reference (
      .clk, .rst_n, .test, .force_code, .dec,
      .track(reference_track),
      .sample(reference_sample),
      .hold_short(reference_hold_short),
      .comp_en(reference_comp_en),
      .vx_short(reference_vx_short),
      .up(reference_up),
      .dn(reference_dn),
      .sh(reference_sh),
      .join_group(reference_join_group),
      .code(reference_code),
      .done(reference_done),
      .dec_out(reference_dec_out)
  );

  wire [OUTPUT_BITS-1:0] outputs = {track, sample, hold_short, comp_en, vx_short, up, dn, sh, join_group, code, done,
                                    dec_out};
  wire [OUTPUT_BITS-1:0] reference_outputs = {reference_track, reference_sample, reference_hold_short,
                                              reference_comp_en, reference_vx_short, reference_up, reference_dn,
                                              reference_sh, reference_join_group, reference_code, reference_done,
                                              reference_dec_out};

  always #(PERIOD / 2) clk = !clk;

  // comparison after every clock edge and every edge of RST_N
  // An unknown bit counts as a mismatch even where both have it, because the reference has none.
  int mismatches = 0, comparisons = 0;

  task automatic compare(input string when);
    comparisons++;
    if (outputs !== reference_outputs || $isunknown(outputs) || $isunknown(reference_outputs)) begin
      mismatches++;
      if (mismatches <= PRINTED_MISMATCHES)
        $display("MISMATCH %s (%0.2f ns): outputs %h, reference %h", when, $realtime, outputs, reference_outputs);
    end
  endtask

  always @(clk) #1 compare(clk ? "after the rising edge" : "after the falling edge");
  always @(clk) #(PERIOD / 2 - 0.5) compare("before the next edge");
  always @(rst_n) #0.05 compare("after RST_N moved");

  // decisions
  // DEC is known from a rising edge with the comparator enabled until 2 ns after the falling
  // edge that reads it. Outside that window it is unknown, or random 0 and 1 when known_dec is
  // set, so any other read of DEC shows as a difference.
  typedef enum {FROM_CODE, RANDOM} decide_t;
  decide_t deciding = FROM_CODE;
  bit known_dec = 1'b0;
  int seed = 11, dec_seed = 23, input_seed = 37, reset_seed = 41;
  logic [7:0] frame_code = '0;
  int decision_index = 0;

  // the frame starts when the samplers start to track; an ideal comparator gives the code's bits
  always @(posedge track) decision_index = 0;

  always @(posedge clk)
    if (reference_comp_en === 1'b1) begin
      logic decision;
      decision = deciding == FROM_CODE ? frame_code[7 - decision_index % 8] : $random(dec_seed);
      decision_index++;
      #($unsigned($random(dec_seed)) % 20 + 0.1);
      dec = decision;
    end

  always @(negedge clk) begin
    #2.1;
    dec = known_dec ? $random(dec_seed) : 1'bx;
  end

  task automatic frames(input int count);
    repeat (count) @(posedge track);
  endtask

  // random TEST, FORCE and RST_N
  // The times sit 0.1 ns off the ns grid, so no input moves on a clock edge.
  bit random_inputs = 1'b0, random_resets = 1'b0;

  initial forever begin
    #($unsigned($random(input_seed)) % 700 + 0.1);
    if (random_inputs) begin
      case ($unsigned($random(input_seed)) % 4)
        0: test = !test;
        1: force_code = $random(input_seed);
        2: force_code = $unsigned($random(input_seed)) % 2 ? 8'd0 : 8'd128 >> ($unsigned($random(input_seed)) % 8);
        default: {test, force_code} = $random(input_seed);
      endcase
      frame_code = $random(input_seed);
    end
  end

  initial forever begin
    #($unsigned($random(reset_seed)) % 20000 + 0.1);
    if (random_resets) begin
      rst_n = 1'b0;
      if ($unsigned($random(reset_seed)) % 2) #($unsigned($random(reset_seed)) % 10 + 0.1);
      else #($unsigned($random(reset_seed)) % 400 + 0.1);
      rst_n = 1'b1;
    end
  end

  initial #600ms $fatal(1, "time-out");

  initial begin
    #10.1 rst_n = 1'b0;
    #(3 * PERIOD) rst_n = 1'b1;
    frames(2);

    // every code, then every test level, with the decisions of an ideal comparator
    for (int c = 0; c < 256; c++) begin
      frame_code = c;
      frames(1);
    end
    test = 1'b1;
    for (int c = 0; c < 256; c++) begin
      force_code = c;
      frame_code = c;
      frames(1);
    end

    // every test level again with random decisions and DEC known throughout
    deciding = RANDOM;
    known_dec = 1'b1;
    for (int c = 0; c < 256; c++) begin
      force_code = c;
      frames(1);
    end
    test = 1'b0;

    // random decisions, inputs and resets, with DEC unknown and then known outside its window
    random_inputs = 1'b1;
    random_resets = 1'b1;
    known_dec = 1'b0;
    repeat (RANDOM_FRAMES / 2 * 16) @(negedge clk);
    known_dec = 1'b1;
    repeat (RANDOM_FRAMES / 2 * 16) @(negedge clk);

    $display("comparisons: %0d", comparisons);
    $display("equivalence mismatches: %0d", mismatches);
    if (comparisons == 0) $fatal(1, "nothing was compared");
    $finish;
  end
endmodule
