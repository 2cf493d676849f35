// Self-checking controller bench against the behavioural model's levels, with its own charge DAC.
`timescale 1ns / 1ps

module sar_ctrl_model_tb;
  localparam int UNITS = 28;
  localparam int STEPS = 8;
  localparam int ENTRIES = 2 * 256 * STEPS;
  localparam real PERIOD = 62.5;
  localparam real CP_TOLERANCE = 1e-6;
  localparam int PRINTED_FAILURES = 100;

  logic clk = 1'b0, rst_n = 1'b1, test = 1'b0, dec = 1'b0;
  logic [7:0] force_code = '0;
  logic track, sample, hold_short, comp_en, vx_short, done, dec_out;
  logic [UNITS-1:0] up, dn, sh;
  logic [5:0] join_group;
  logic [7:0] code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int failures = 0;
  int decision_checks = 0, frame_checks = 0, balance_checks = 0, reset_checks = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= PRINTED_FAILURES) $display("FAIL %s (%0.2f ns)", message, $realtime);
    if (failures == PRINTED_FAILURES) $display("further failures are counted but not printed");
  endtask

  // model levels, one entry per decision
  logic [UNITS-1:0] model_mask [ENTRIES];
  real model_ideal [ENTRIES], model_cp [ENTRIES];
  bit model_read [ENTRIES], model_reached [ENTRIES];
  real cp_cu;

  // Icarus 13 miscounts $countones of an expression, so every count here is a plain loop
  function automatic int units_in(input logic [UNITS-1:0] mask);
    int count;
    count = 0;
    for (int i = 0; i < UNITS; i++) count += mask[i] === 1'b1;
    return count;
  endfunction

  function automatic int entry(input int mode, input int level_code, input int step);
    return (mode * 256 + level_code) * STEPS + step;
  endfunction

  task automatic read_levels(input string path);
    int file, line_number, fields, mode, level_code, step, units, unread, missing;
    logic [31:0] mask;
    real ideal, with_cp;
    string line, rest;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the model's levels %s", path);
    line_number = 0;
    unread = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (line.len() > 0 && line.substr(line.len() - 1, line.len() - 1) == "\n")
        line = line.substr(0, line.len() - 2);
      if (line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%d %d %d %h %d %f %f %s", mode, level_code, step, mask, units, ideal, with_cp, rest);
      if (fields != 7 || mode < 0 || mode > 1 || level_code < 0 || level_code > 255 || step < 0
          || step >= STEPS || $isunknown(mask) || (mask >> UNITS) != 0 || units != units_in(mask[UNITS-1:0])
          || model_read[entry(mode, level_code, step)]) begin
        unread++;
        $display("cannot read line %0d of %s: %s", line_number, path, line);
        continue;
      end
      model_read[entry(mode, level_code, step)] = 1'b1;
      model_mask[entry(mode, level_code, step)] = mask[UNITS-1:0];
      model_ideal[entry(mode, level_code, step)] = ideal;
      model_cp[entry(mode, level_code, step)] = with_cp;
    end
    $fclose(file);

    missing = 0;
    for (int i = 0; i < ENTRIES; i++) if (!model_read[i]) missing++;
    if (unread != 0 || missing != 0)
      $fatal(1, "%s: %0d lines unread, %0d of %0d decisions missing", path, unread, missing, ENTRIES);
  endtask

  // P side DAC in steps of VREF/256, at Cp = 0 and with Cp; the N side mirrors it about 128
  real unit_ideal [UNITS], unit_cp [UNITS];
  real vx_ideal = 0.0, vx_cp = 0.0;

  // side of the last share each unit joined from, 1 for the stored side
  logic [UNITS-1:0] previous_sh = '0, stored_side = '0;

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
    expected = even_pick(units_in(picked), units_in(candidates & stored_side), units_in(candidates & ~stored_side));
    balance_checks++;
    if (units_in(picked & stored_side) != expected || (picked & ~candidates) != '0)
      fail($sformatf("%s takes %0d of %0d units from the stored side, %0d expected", what,
                     units_in(picked & stored_side), units_in(picked), expected));
  endtask

  // every unit kept on Vx and every unit taken from storage is picked evenly
  task automatic check_balance;
    logic [UNITS-1:0] joined, kept, storing_level;
    real level;
    joined = sh & ~previous_sh;
    kept = sh & previous_sh;
    if (previous_sh != '0 && (joined != '0 || kept != previous_sh)) begin
      check_pick("release", kept, previous_sh);
      if (joined != '0) begin
        for (int i = 0; i < UNITS; i++) if (joined[i]) level = unit_ideal[i];
        for (int i = 0; i < UNITS; i++) storing_level[i] = !previous_sh[i] && unit_ideal[i] == level;
        check_pick("store pick", joined, storing_level);
      end
    end
    if (joined != '0) stored_side = previous_sh == '0 ? '0 : (stored_side & ~sh) | joined;
  endtask

  task automatic settle_dac;
    int on_vx;
    real charge_ideal, charge_cp;

    check_balance();

    // rails
    for (int i = 0; i < UNITS; i++) begin
      if (int'(up[i] === 1'b1) + int'(dn[i] === 1'b1) + int'(sh[i] === 1'b1) > 1)
        fail($sformatf("unit %0d has two switches on", i));
      if (up[i] === 1'b1) begin
        unit_ideal[i] = 256.0;
        unit_cp[i] = 256.0;
      end
      if (dn[i] === 1'b1) begin
        unit_ideal[i] = 0.0;
        unit_cp[i] = 0.0;
      end
    end

    // charge on Vx, with the N side's mirrored charge when the short joins the two
    on_vx = units_in(sh);
    charge_ideal = 0.0;
    charge_cp = 0.0;
    for (int i = 0; i < UNITS; i++)
      if (sh[i] === 1'b1) begin
        charge_ideal += unit_ideal[i];
        charge_cp += unit_cp[i];
      end
    if (vx_short === 1'b1) begin
      charge_ideal += on_vx * 256.0 - charge_ideal;
      charge_cp += on_vx * 256.0 - charge_cp + cp_cu * 256.0;
      if (on_vx > 0) vx_ideal = charge_ideal / (2 * on_vx);
      vx_cp = charge_cp / (2 * (on_vx + cp_cu));
    end else if (on_vx > 0) begin
      vx_ideal = charge_ideal / on_vx;
      vx_cp = (charge_cp + cp_cu * vx_cp) / (on_vx + cp_cu);
    end
    for (int i = 0; i < UNITS; i++)
      if (sh[i] === 1'b1) begin
        unit_ideal[i] = vx_ideal;
        unit_cp[i] = vx_cp;
      end
    previous_sh = sh;
  endtask

  // Every control is registered on the same edge but reaches the ports over several delta
  // cycles, so the DAC settles 0.1 ns after the first change to see them all at once.
  always @(up, dn, sh, vx_short) begin
    #0.1;
    settle_dac();
  end

  // frame in progress, as the controller must have taken it at cycle 0
  real input_level = 0.5;
  bit frame_test;
  int frame_force, frame_code;
  real frame_input;
  int decision_step = 0;
  int cycles_since_done = -1;
  logic [7:0] frame_decisions;
  real last_level;
  bit decision_taken = 1'b0;

  // rising edges after DONE at which d7 to d0 are decided
  int decision_edge [STEPS] = '{5, 7, 9, 10, 11, 12, 13, 14};

  function automatic int code_of(input real level);
    if (level < 0.0) return 0;
    if (level >= 256.0) return 255;
    return int'($floor(level));
  endfunction

  task automatic take_frame;
    frame_test = test;
    frame_force = force_code;
    frame_input = input_level;
    frame_code = frame_test ? frame_force : code_of(frame_input);
  endtask

  // TEST, FORCE and the input are taken on the falling edge inside cycle 0, and held in reset
  always @(negedge clk) if (rst_n === 1'b0 || cycles_since_done == 1) take_frame();
  always @(posedge rst_n) take_frame();

  always @(negedge rst_n) begin
    decision_step = 0;
    cycles_since_done = -1;
    decision_taken = 1'b0;
  end

  function automatic string frame_name;
    if (frame_test) return $sformatf("test level %0d", frame_code);
    return $sformatf("code %0d", frame_code);
  endfunction

  task automatic decide;
    int index, hold_units;
    bit decision;

    if (decision_step >= STEPS) begin
      fail("more than eight decisions in a frame");
      return;
    end
    if (cycles_since_done >= 0 && cycles_since_done != decision_edge[decision_step])
      fail($sformatf("d%0d decided %0d cycles after DONE, %0d expected", 7 - decision_step, cycles_since_done,
                     decision_edge[decision_step]));

    index = entry(frame_test, frame_code, decision_step);
    model_reached[index] = 1'b1;
    decision_checks++;
    if (sh !== model_mask[index])
      fail($sformatf("%s, d%0d: units %07h on Vx, model %07h", frame_name(), 7 - decision_step, sh,
                     model_mask[index]));
    if (vx_ideal != model_ideal[index])
      fail($sformatf("%s, d%0d: level %0.9f at Cp 0, model %0.9f", frame_name(), 7 - decision_step, vx_ideal,
                     model_ideal[index]));
    if (vx_cp - model_cp[index] > CP_TOLERANCE || model_cp[index] - vx_cp > CP_TOLERANCE)
      fail($sformatf("%s, d%0d: level %0.9f with Cp, model %0.9f", frame_name(), 7 - decision_step, vx_cp,
                     model_cp[index]));

    // hold join groups of 14, 4, 4, 2, 2 and 2 units
    hold_units = 14 * join_group[0] + 4 * join_group[1] + 4 * join_group[2]
               + 2 * (join_group[3] + join_group[4] + join_group[5]);
    if (hold_units != units_in(sh))
      fail($sformatf("%s, d%0d: %0d hold units joined against %0d units on Vx", frame_name(), 7 - decision_step,
                     hold_units, units_in(sh)));

    // ideal comparator on the Cp = 0 level; the output latch changes on the rising edge
    decision = frame_input > vx_ideal;
    dec <= decision;
    frame_decisions = {frame_decisions[6:0], decision};
    last_level = vx_ideal;
    decision_taken = 1'b1;
    decision_step++;
  endtask

  task automatic end_frame;
    int expected;
    frame_checks++;
    if (cycles_since_done >= 0 && cycles_since_done != 15)
      fail($sformatf("DONE %0d cycles after the last one, 16 expected", cycles_since_done + 1));
    if (decision_step != STEPS) fail($sformatf("%0d decisions in the frame before DONE", decision_step));
    expected = frame_test ? frame_decisions : frame_code;
    if (code !== expected[7:0])
      fail($sformatf("%s: CODE %0d, %0d expected", frame_name(), code, expected));
    if (frame_test && last_level != frame_force)
      fail($sformatf("test level %0d: d0 on %0.9f", frame_force, last_level));
    decision_step = 0;
  endtask

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      if (done === 1'b1) begin
        end_frame();
        cycles_since_done = 0;
      end else if (cycles_since_done >= 0) cycles_since_done++;
      if (comp_en === 1'b1) decide();
    end

  // DEC follows each decision
  always @(negedge clk)
    if (decision_taken) begin
      decision_taken = 1'b0;
      #1;
      if (rst_n === 1'b1) begin
        decision_checks++;
        if (dec_out !== dec) fail($sformatf("DEC %b after a decision of %b", dec_out, dec));
      end
    end

  // reset values: samplers and hold units in hold with the hold short closed, every unit on ground
  task automatic check_reset_values(input string when);
    reset_checks++;
    if ({track, sample, hold_short, comp_en, vx_short, done, dec_out} !== 7'b0010000 || up !== '0 || dn !== '1
        || sh !== '0 || join_group !== '0 || code !== '0)
      fail($sformatf("outputs not at their reset values %s", when));
  endtask

  always @(negedge rst_n) #0.05 check_reset_values("right after RST_N falls");
  always @(clk) if (rst_n === 1'b0) #1 if (rst_n === 1'b0) check_reset_values("in reset");

  // frames
  task automatic wait_done;
    int cycles;
    cycles = 0;
    do begin
      @(posedge clk);
      cycles++;
    end while (done !== 1'b1 && cycles < 64);
    if (done !== 1'b1) fail("no DONE for 64 cycles");
    #1;
  endtask

  task automatic set_inputs(input bit mode, input real value);
    test = mode;
    if (mode) force_code = int'(value);
    else input_level = value;
  endtask

  task automatic convert(input real level);
    set_inputs(1'b0, level);
    wait_done();
  endtask

  task automatic force_level(input int level_code);
    set_inputs(1'b1, level_code);
    wait_done();
  endtask

  // Inputs are set 1 ns after DONE is seen, so cycle 0's falling edge comes 92.75 ns later; the
  // change follows it by half_cycles half-cycles and 10 ns. A pulse returns to the first setting
  // 15 ns later, so neither frame may see it.
  task automatic change_mid_frame(input int half_cycles, input bit first_mode, input real first_value,
                                  input bit second_mode, input real second_value, input bit pulse);
    set_inputs(first_mode, first_value);
    #(92.75 + 10.0 + half_cycles * PERIOD / 2);
    set_inputs(second_mode, second_value);
    if (pulse) begin
      #15;
      set_inputs(first_mode, first_value);
    end
    wait_done();
    wait_done();
  endtask

  // RST_N falls half_cycles half-cycles and 10 ns after DONE, and rises three cycles later
  task automatic reset_mid_frame(input int half_cycles, input real level);
    #(9.0 + half_cycles * PERIOD / 2);
    rst_n = 1'b0;
    set_inputs(1'b0, level);
    #(3 * PERIOD);
    rst_n = 1'b1;
    wait_done();
  endtask

  initial #5ms $fatal(1, "time-out");

  initial begin
    string path;
    int missed;

    if (!$value$plusargs("levels=%s", path)) $fatal(1, "no +levels=FILE");
    if (!$value$plusargs("cp_cu=%f", cp_cu)) $fatal(1, "no +cp_cu=VALUE");
    read_levels(path);

    #10 rst_n = 1'b0;
    #(3 * PERIOD) rst_n = 1'b1;
    wait_done();

    // every code from its centre, then every test level
    for (int c = 0; c < 256; c++) convert(c + 0.5);
    for (int c = 0; c < 256; c++) force_level(c);

    // beyond full scale both ways
    convert(256.5);
    convert(300.0);
    convert(1000.0);
    convert(-0.5);
    convert(-44.0);
    convert(-1000.0);

    // TEST and FORCE changed after cycle 0 of a frame, as a step and as a pulse
    for (int k = 0; k < 28; k++) begin
      change_mid_frame(k, 1'b0, 77.5 + k, 1'b1, 200 - k, 1'b0);
      change_mid_frame(k, 1'b1, 200 - k, 1'b1, 13 + k, 1'b0);
      change_mid_frame(k, 1'b1, 13 + k, 1'b0, 150.5 - k, 1'b0);
      change_mid_frame(k, 1'b0, 150.5 - k, 1'b1, 64, 1'b1);
      change_mid_frame(k, 1'b1, 191, 1'b1, 32, 1'b1);
    end

    // RST_N asserted anywhere in a conversion
    for (int k = 0; k < 32; k++) begin
      convert(k * 8 + 3.5);
      reset_mid_frame(k, 255.5 - k * 8);
    end

    missed = 0;
    for (int i = 0; i < ENTRIES; i++) if (!model_reached[i]) missed++;
    if (missed != 0) fail($sformatf("%0d of the model's decisions never reached", missed));

    $display("decision checks: %0d", decision_checks);
    $display("frame checks: %0d", frame_checks);
    $display("balance checks: %0d", balance_checks);
    $display("reset checks: %0d", reset_checks);
    $display("failures = %0d", failures);
    if (decision_checks == 0 || frame_checks == 0 || balance_checks == 0 || reset_checks == 0)
      $fatal(1, "a group of checks never ran");
    $finish;
  end
endmodule
