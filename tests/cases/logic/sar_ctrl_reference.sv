// The previous implementation of sar_ctrl (commit 944c324), kept as the reference of
// tests/logic/sar_ctrl_equivalence_tb.sv; the module is renamed and nothing else is changed.
// SAR controller for the charge-sharing averaging DAC.
// A frame is 16 clock cycles. Every register moves on the falling edge of a clock that the
// macro delays by a few ns, so each decision is read and the DAC and hold switches change
// after the comparator has reset. Each DAC unit carries the level it stores (in steps of
// VREF/256 on the P side) and the side of the last share it joined from, and every share
// joins half its units from Vx with half from units that store the chosen endpoint, picking
// both halves evenly from the two sides of the last share.

`timescale 1ns / 1ps

module sar_ctrl_reference #(
    parameter int UNITS = 28
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             test,
    input  logic [7:0]       force_code,
    input  logic             dec,
    output logic             track,
    output logic             sample,
    output logic             hold_short,
    output logic             comp_en,
    output logic             vx_short,
    output logic [UNITS-1:0] up,
    output logic [UNITS-1:0] dn,
    output logic [UNITS-1:0] sh,
    output logic [5:0]       join_group,
    output logic [7:0]       code,
    output logic             done,
    output logic             dec_out
);

  localparam logic [8:0] RAIL_LOW = 9'd0;
  localparam logic [8:0] RAIL_HIGH = 9'd256;
  localparam logic [8:0] MID = 9'd128;

  // cycle after the falling edge inside that cycle
  logic [3:0] cycle;

  // reset: asserted at once, released on a falling edge
  logic [1:0] reset_sync;
  logic       reset;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  assign reset = !reset_sync[1];

  // unit state
  logic [UNITS-1:0][8:0] stored;
  logic [UNITS-1:0] at_vx;
  logic [UNITS-1:0] from_stored_side;

  // search state
  logic [8:0] low, high, trial;
  logic [7:0] decisions;
  logic       test_mode;
  logic [7:0] forced;
  logic       last_upper;
  logic       converted;

  // units taken by a share or a charge
  function automatic logic [UNITS-1:0] first_units(input logic [UNITS-1:0] candidates, input int count);
    int taken;
    first_units = '0;
    taken = 0;
    for (int i = 0; i < UNITS; i++)
      if (candidates[i] && taken < count) begin
        first_units[i] = 1'b1;
        taken++;
      end
  endfunction

  // Units that joined from one side of a share carry the same charge however far it settled,
  // so a set picked evenly from both sides carries the right total. The odd unit comes from
  // the stored side.
  function automatic logic [UNITS-1:0] balanced_units(input logic [UNITS-1:0] candidates, input int count);
    logic [UNITS-1:0] stored_side, vx_side;
    int stored_count, vx_count, stored_wanted, vx_wanted;

    // Icarus 13 counts stale bits when $countones takes an expression whose width is not a
    // multiple of 32, so both sides are held in variables before they are counted.
    stored_side = candidates & from_stored_side;
    vx_side = candidates & ~from_stored_side;
    stored_count = $countones(stored_side);
    vx_count = $countones(vx_side);
    stored_wanted = (count + 1) / 2;
    vx_wanted = count / 2;
    if (stored_wanted > stored_count) begin
      vx_wanted += stored_wanted - stored_count;
      stored_wanted = stored_count;
    end
    if (vx_wanted > vx_count) begin
      stored_wanted += vx_wanted - vx_count;
      vx_wanted = vx_count;
    end
    balanced_units = first_units(stored_side, stored_wanted) | first_units(vx_side, vx_wanted);
  endfunction

  function automatic logic [UNITS-1:0] storing(input logic [8:0] level);
    for (int i = 0; i < UNITS; i++) storing[i] = !at_vx[i] && stored[i] == level;
  endfunction

  // units on Vx for the trial of each bit
  function automatic int share_units(input logic [3:0] at_cycle);
    case (at_cycle)
      4'd5:  share_units = 14;
      4'd7:  share_units = 10;
      4'd8:  share_units = 6;
      4'd9:  share_units = 4;
      4'd10: share_units = 4;
      4'd11: share_units = 2;
      4'd12: share_units = 2;
      default: share_units = 0;
    endcase
  endfunction

  // decision cycles
  function automatic logic deciding(input logic [3:0] at_cycle);
    deciding = at_cycle == 4'd4 || at_cycle == 4'd6 || (at_cycle >= 4'd8 && at_cycle <= 4'd13);
  endfunction

  logic [3:0] next_cycle;
  logic       bit_taken;
  logic [8:0] endpoint, held_endpoint;
  logic       building;
  int         position;
  assign next_cycle = cycle + 4'd1;

  // the decision that steers the search: the comparator, or the forced code in test mode
  always_comb begin
    case (next_cycle)
      4'd4: position = 7;
      4'd6: position = 6;
      4'd8: position = 5;
      4'd9: position = 4;
      4'd10: position = 3;
      4'd11: position = 2;
      4'd12: position = 1;
      default: position = 0;
    endcase
    bit_taken = test_mode ? forced[position] : dec;
    endpoint = bit_taken ? high : low;
  end

  // test mode stops once the trial level is the forced code
  assign building = !(test_mode && {1'b0, forced} == trial);

  always_ff @(negedge clk or posedge reset) begin
    if (reset) begin
      // Samplers and hold units wait in hold with the hold short closed, so the bootstrap
      // capacitors charge, and the first edge after release starts a full track phase.
      cycle <= 4'd12;
      for (int i = 0; i < UNITS; i++) stored[i] <= RAIL_LOW;
      at_vx <= '0;
      from_stored_side <= '0;
      low <= RAIL_LOW;
      high <= RAIL_HIGH;
      trial <= MID;
      held_endpoint <= RAIL_LOW;
      decisions <= '0;
      test_mode <= 1'b0;
      forced <= '0;
      last_upper <= 1'b0;
      converted <= 1'b0;
      code <= '0;
      done <= 1'b0;
      dec_out <= 1'b0;
      join_group <= '0;
      track <= 1'b0;
      sample <= 1'b0;
      hold_short <= 1'b1;
      comp_en <= 1'b0;
      vx_short <= 1'b0;
    end else begin
      cycle <= next_cycle;
      done <= 1'b0;
      comp_en <= deciding(next_cycle + 4'd1);

      // Decisions narrow the range. DEC is read only where comp_en shows that the comparator
      // fired, because the first edge after reset is a cycle 13 with no decision behind it.
      if (deciding(next_cycle) && comp_en) begin
        dec_out <= dec;
        decisions <= {decisions[6:0], dec};
        if (next_cycle != 4'd13) begin
          low <= bit_taken ? trial : low;
          high <= bit_taken ? high : trial;
          held_endpoint <= endpoint;
        end
      end

      case (next_cycle)
        // last decision; preset each side to the rail nearest its last level and track
        4'd13: begin
          last_upper <= test_mode ? forced[7] : decisions[6];
          for (int i = 0; i < UNITS; i++)
            stored[i] <= (test_mode ? forced[7] : decisions[6]) ? RAIL_HIGH : RAIL_LOW;
          at_vx <= '0;
          join_group <= '0;
          track <= 1'b1;
          sample <= 1'b1;
          hold_short <= 1'b1;
        end

        // result out; first level: every unit on Vx, Vxp shorted to Vxn
        4'd14: begin
          code <= decisions;
          done <= converted;
          for (int i = 0; i < UNITS; i++) stored[i] <= MID;
          at_vx <= '1;
          from_stored_side <= '0;
          vx_short <= 1'b1;
          low <= RAIL_LOW;
          high <= RAIL_HIGH;
          trial <= MID;
        end

        // the test request
        4'd0: begin
          test_mode <= test;
          forced <= force_code;
        end

        // sampling instant; the short opens and the hold tops join
        4'd2: begin
          sample <= 1'b0;
          track <= 1'b0;
          hold_short <= 1'b0;
          join_group <= '1;
          vx_short <= 1'b0;
        end

        // d7: a quarter of the units go to the chosen rail, or all of them for code 0
        4'd4: begin
          converted <= 1'b1;
          if (building) begin
            logic [UNITS-1:0] charged;
            charged = test_mode && forced == 8'd0 ? at_vx : first_units(at_vx, 7);
            for (int i = 0; i < UNITS; i++)
              if (charged[i]) stored[i] <= endpoint;
            at_vx <= at_vx & ~charged;
          end
        end

        // d6: a rail endpoint is charged on every free unit
        4'd6:
          if (building && (endpoint == RAIL_LOW || endpoint == RAIL_HIGH))
            for (int i = 0; i < UNITS; i++)
              if (!at_vx[i]) stored[i] <= endpoint;

        default: ;
      endcase

      // shares: half the units from Vx, half storing the endpoint, both picked evenly
      if (share_units(next_cycle) != 0 && building) begin
        logic [UNITS-1:0] from_vx, from_store;
        logic [8:0] target, level;
        int half;
        half = share_units(next_cycle) / 2;
        target = next_cycle == 4'd5 || next_cycle == 4'd7 ? held_endpoint : endpoint;
        level = (trial + target) >> 1;
        from_vx = balanced_units(at_vx, half);
        from_store = balanced_units(storing(target), half);
        for (int i = 0; i < UNITS; i++)
          if (from_vx[i] || from_store[i]) begin
            stored[i] <= level;
            from_stored_side[i] <= from_store[i];
          end
        at_vx <= from_vx | from_store;
        trial <= level;

        // code 0 in test mode: every unit, all on the ground rail
        if (next_cycle == 4'd5 && test_mode && forced == 8'd0) begin
          at_vx <= '1;
          for (int i = 0; i < UNITS; i++) stored[i] <= RAIL_LOW;
          trial <= RAIL_LOW;
        end
      end

      // code 0 in test mode: the units joined Vx at cycle 5 from the ground rail, but Vx's
      // parasitic still held VREF/2, which leaves Vxp at VREF/2 Cp/(28 Cu + Cp), about 2.4 mV.
      // One more turn on the rail (cycle 6) and on Vx (cycle 7) takes that down by 28 Cu/Cp again.
      if (test_mode && forced == 8'd0)
        case (next_cycle)
          4'd6: at_vx <= '0;
          4'd7: at_vx <= '1;
          default: ;
        endcase

      // Hold units leave in step with the shares. Code 0 in test mode keeps all 28 units on Vx,
      // so every hold unit stays joined.
      if (building && !(test_mode && forced == 8'd0))
        case (next_cycle)
          4'd5:  join_group[0] <= 1'b0;
          4'd7:  join_group[1] <= 1'b0;
          4'd8:  join_group[2] <= 1'b0;
          4'd9:  join_group[3] <= 1'b0;
          4'd11: join_group[4] <= 1'b0;
          default: ;
        endcase
    end
  end

  // switch controls: Vx units share, rail units stay on their rail, other units float
  for (genvar i = 0; i < UNITS; i++) begin : unit_switches
    assign sh[i] = at_vx[i];
    assign up[i] = !at_vx[i] && stored[i] == RAIL_HIGH;
    assign dn[i] = !at_vx[i] && stored[i] == RAIL_LOW;
  end

endmodule
