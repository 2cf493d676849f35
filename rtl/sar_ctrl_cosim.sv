// The controller as ngspice's d_cosim sees it. Icarus hands each port over most significant
// bit first and garbles ports wider than 32 bits, so every port here is an ascending vector
// of at most 28 bits and the SPICE node lists read in index order.
`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  logic [0:11] controls,
    output logic [0:27] up_units,
    output logic [0:27] dn_units,
    output logic [0:27] sh_units,
    output logic [0:20] status
);
  logic [27:0] up, dn, sh;
  logic [5:0]  join_group;
  logic [7:0]  code;
  logic        track, sample, hold_short, comp_en, vx_short, done, dec_out;

  sar_ctrl controller (
      .clk(controls[0]),
      .rst_n(controls[1]),
      .test(controls[2]),
      .force_code(controls[3:10]),
      .dec(controls[11]),
      .*
  );

  for (genvar i = 0; i < 28; i++) begin : units
    assign up_units[i] = up[i];
    assign dn_units[i] = dn[i];
    assign sh_units[i] = sh[i];
  end

  assign status[0:4] = {track, sample, hold_short, comp_en, vx_short};
  for (genvar i = 0; i < 6; i++) begin : groups
    assign status[5+i] = join_group[i];
  end
  assign status[11:18] = code;
  assign status[19:20] = {done, dec_out};
endmodule
