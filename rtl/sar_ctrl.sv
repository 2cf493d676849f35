// SAR controller for the charge-sharing averaging DAC. A frame is 16 cycles of a clock that the
// macro delays by a few ns, and every register moves on its falling edge, after the comparator
// has reset. Every share joins half its units from Vx with half that store the chosen endpoint,
// both picked evenly from the two sides of the last share, and each unit off Vx keeps only a tag
// saying whether it stores the present low or high bound of the search, because the bounds only
// tighten and a passed level is never a target again. Both picks are formed from the registers
// in the cycle blocks_below, so the decision only selects one of them.

`timescale 1ns / 1ps

module sar_ctrl #(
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

  // Registers that reset high are kept inverted. The library has no set flop on the falling
  // edge, and a set flop on the inverted clock answers about 0.5 ns later at the slow corner,
  // where the switch controls have only 3 ns.
  logic [UNITS-1:0] dn_n;
  logic             hold_open;
  assign dn = ~dn_n;
  assign hold_short = !hold_open;

  // unit state
  // sh, up and dn (held as dn_n) are the switch registers. A unit on Vx stores the trial level.
  // A unit off Vx may store the present low bound (at_low) or high bound (at_high); any other
  // level it holds lies outside the bounds for good, so it is never picked again, and only up
  // and dn still say whether it sits on a rail.
  logic [UNITS-1:0] at_low, at_high;
  logic [UNITS-1:0] from_stored_side;

  // search state
  logic [8:0] low, high, trial;
  logic [7:0] decisions;
  logic       test_mode;
  logic [7:0] forced;
  logic       held_upper;
  logic       converted;

  // prefix counts
  // Entry i counts the set bits of mask below bit i, and entry UNITS counts them all, saturated
  // at 7, the largest half-count. The units go in blocks of four: the blocks' counts run through
  // the blocks in turn, and each unit adds the bits below it in its own block. The picks come
  // from registers only and have a whole cycle, so this short chain costs no slack, and it takes
  // far fewer gates and wires than a full prefix tree.
  localparam int BLOCK = 4;
  function automatic logic [UNITS:0][2:0] counts_below(input logic [UNITS-1:0] mask);
    logic [UNITS:0][2:0] below;
    logic [2:0] blocks_below, in_block;
    logic [3:0] sum;
    blocks_below = 3'd0;
    for (int i = 0; i < UNITS; i += BLOCK) begin
      in_block = 3'd0;
      for (int j = 0; j < BLOCK && i + j < UNITS; j++) begin
        sum = {1'b0, blocks_below} + {1'b0, in_block};
        below[i+j] = sum[3] ? 3'd7 : sum[2:0];
        in_block = in_block + {2'b00, mask[i+j]};
      end
      sum = {1'b0, blocks_below} + {1'b0, in_block};
      blocks_below = sum[3] ? 3'd7 : sum[2:0];
    end
    below[UNITS] = blocks_below;
    return below;
  endfunction

  // Units that joined from one side of a share carry the same charge however far it settled,
  // so a set picked evenly from both sides carries the right total. The odd unit comes from
  // the stored side, and a side that runs short leaves the rest to the other.
  function automatic logic [UNITS-1:0] balanced_units(input logic [UNITS-1:0] candidates, input logic [2:0] wanted);
    logic [UNITS-1:0] stored_side, vx_side;
    logic [UNITS:0][2:0] stored_below, vx_below;
    logic [3:0] stored_count, vx_count, stored_wanted, vx_wanted;

    stored_side = candidates & from_stored_side;
    vx_side = candidates & ~from_stored_side;
    stored_below = counts_below(stored_side);
    vx_below = counts_below(vx_side);
    stored_count = {1'b0, stored_below[UNITS]};
    vx_count = {1'b0, vx_below[UNITS]};
    stored_wanted = ({1'b0, wanted} + 4'd1) >> 1;
    vx_wanted = {1'b0, wanted} >> 1;
    if (stored_wanted > stored_count) begin
      vx_wanted = vx_wanted + stored_wanted - stored_count;
      stored_wanted = stored_count;
    end
    if (vx_wanted > vx_count) begin
      stored_wanted = stored_wanted + vx_wanted - vx_count;
      vx_wanted = vx_count;
    end
    for (int i = 0; i < UNITS; i++)
      balanced_units[i] = stored_side[i] && stored_below[i] < stored_wanted
                          || vx_side[i] && vx_below[i] < vx_wanted;
  endfunction

  // units on Vx for the trial of each bit, and half of them
  function automatic logic [3:0] share_units(input logic [3:0] at_cycle);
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

  logic [3:0] next_cycle, half;
  logic       bit_taken, target_upper, building, code_zero, bounds_move, sharing, preset_upper;
  logic       endpoint_low_rail, endpoint_high_rail;
  logic [8:0] level;
  int         position;
  assign next_cycle = cycle + 4'd1;
  assign half = share_units(next_cycle) >> 1;

  // test mode stops once the trial level is the forced code; code 0 has its own sequence
  assign building = !(test_mode && {1'b0, forced} == trial);
  assign code_zero = test_mode && forced == 8'd0;
  assign sharing = share_units(next_cycle) != 0 && building;
  assign preset_upper = test_mode ? forced[7] : decisions[6];

  // candidate picks, from registers only
  logic [UNITS-1:0] kept_on_vx, taken_low, taken_high, charged_first;
  logic [8:0] level_low, level_high;
  logic low_is_low_rail, low_is_high_rail, high_is_low_rail, high_is_high_rail;
  assign kept_on_vx = balanced_units(sh, half[2:0]);
  assign taken_low = balanced_units(at_low, half[2:0]);
  assign taken_high = balanced_units(at_high, half[2:0]);
  // At cycle 4 every unit is still on Vx, where all joined at cycle 14, so the first seven are
  // units 0 to 6.
  assign charged_first = {{(UNITS - 7){1'b0}}, 7'b1111111};
  assign level_low = (trial + low) >> 1;
  assign level_high = (trial + high) >> 1;
  assign low_is_low_rail = low == RAIL_LOW;
  assign low_is_high_rail = low == RAIL_HIGH;
  assign high_is_low_rail = high == RAIL_LOW;
  assign high_is_high_rail = high == RAIL_HIGH;

  // The decision steers the search: the comparator, or the forced code in test mode. DEC
  // arrives late in the cycle, so from here on it only selects between the candidates.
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
    endpoint_low_rail = bit_taken ? high_is_low_rail : low_is_low_rail;
    endpoint_high_rail = bit_taken ? high_is_high_rail : low_is_high_rail;
    target_upper = next_cycle == 4'd5 || next_cycle == 4'd7 ? held_upper : bit_taken;
    level = target_upper ? level_high : level_low;
  end

  // DEC is read only where comp_en shows that the comparator fired, because the first edge
  // after reset is a cycle 13 with no decision behind it
  assign bounds_move = deciding(next_cycle) && comp_en && next_cycle != 4'd13;

  // unit state after the edge
  logic [UNITS-1:0] next_sh, next_up, next_dn, next_at_low, next_at_high, next_from_stored_side;
  always_comb begin
    logic [UNITS-1:0] charged, from_store, picked, released, rail_units;

    next_sh = sh;
    next_up = up;
    next_dn = dn;
    next_at_low = at_low;
    next_at_high = at_high;
    next_from_stored_side = from_stored_side;

    // the bound that moves takes the trial level, so units storing the old one drop out
    if (bounds_move) begin
      if (bit_taken) next_at_low = '0;
      else next_at_high = '0;
    end

    case (next_cycle)
      // last decision; preset each side to the rail nearest its last level
      4'd13: begin
        next_sh = '0;
        next_up = {UNITS{preset_upper}};
        next_dn = {UNITS{!preset_upper}};
        next_at_low = '0;
        next_at_high = '0;
      end

      // first level: every unit on Vx
      4'd14: begin
        next_sh = '1;
        next_up = '0;
        next_dn = '0;
        next_at_low = '0;
        next_at_high = '0;
        next_from_stored_side = '0;
      end

      // d7: a quarter of the units go to the chosen rail, or all of them for code 0. The rail
      // is the bound that stays.
      4'd4:
        if (building) begin
          charged = code_zero ? sh : charged_first;
          next_sh = sh & ~charged;
          next_up = up | charged & {UNITS{endpoint_high_rail}};
          next_dn = dn | charged & {UNITS{endpoint_low_rail}};
          if (bit_taken) next_at_high = next_at_high | charged;
          else next_at_low = next_at_low | charged;
        end

      // d6: a rail endpoint is charged on every free unit
      4'd6:
        if (building && (endpoint_low_rail || endpoint_high_rail)) begin
          next_up = ~sh & {UNITS{endpoint_high_rail}};
          next_dn = ~sh & {UNITS{endpoint_low_rail}};
          next_at_low = bit_taken ? '0 : ~sh;
          next_at_high = bit_taken ? ~sh : '0;
        end

      default: ;
    endcase

    // Shares take half the units from Vx and half storing the endpoint. The units left behind
    // store the trial level blocks_below the share, which is now the bound opposite the target.
    if (sharing) begin
      from_store = target_upper ? taken_high : taken_low;
      picked = kept_on_vx | from_store;
      released = sh & ~picked;
      next_sh = picked;
      next_up = next_up & ~picked | released & {UNITS{trial == RAIL_HIGH}};
      next_dn = next_dn & ~picked | released & {UNITS{trial == RAIL_LOW}};
      next_at_low = next_at_low & ~picked | released & {UNITS{target_upper}};
      next_at_high = next_at_high & ~picked | released & {UNITS{!target_upper}};
      next_from_stored_side = from_stored_side & ~picked | from_store;

      // code 0 in test mode: every unit, all on the ground rail
      if (next_cycle == 4'd5 && code_zero) begin
        next_sh = '1;
        next_up = '0;
        next_dn = '0;
        next_at_low = '0;
        next_at_high = '0;
      end
    end

    // Code 0 in test mode: the units joined Vx at cycle 5 from the ground rail, but Vx's
    // parasitic still held VREF/2, which leaves Vxp at VREF/2 Cp/(28 Cu + Cp), about 2.4 mV.
    // One more turn on the rail (cycle 6) and on Vx (cycle 7) takes that down by 28 Cu/Cp again.
    if (code_zero)
      case (next_cycle)
        4'd6: begin
          rail_units = sh;
          next_sh = '0;
          next_up = next_up & ~rail_units | rail_units & {UNITS{trial == RAIL_HIGH}};
          next_dn = next_dn & ~rail_units | rail_units & {UNITS{trial == RAIL_LOW}};
        end
        4'd7: begin
          next_sh = '1;
          next_up = '0;
          next_dn = '0;
          next_at_low = '0;
          next_at_high = '0;
        end
        default: ;
      endcase
  end

  always_ff @(negedge clk or posedge reset) begin
    if (reset) begin
      // Samplers and hold units wait in hold with the hold short closed, so the bootstrap
      // capacitors charge, and the first edge after release starts a full track phase.
      cycle <= 4'd12;
      sh <= '0;
      up <= '0;
      dn_n <= '0;
      at_low <= '0;
      at_high <= '0;
      from_stored_side <= '0;
      low <= RAIL_LOW;
      high <= RAIL_HIGH;
      trial <= MID;
      held_upper <= 1'b0;
      decisions <= '0;
      test_mode <= 1'b0;
      forced <= '0;
      converted <= 1'b0;
      code <= '0;
      done <= 1'b0;
      dec_out <= 1'b0;
      join_group <= '0;
      track <= 1'b0;
      sample <= 1'b0;
      hold_open <= 1'b0;
      comp_en <= 1'b0;
      vx_short <= 1'b0;
    end else begin
      cycle <= next_cycle;
      done <= 1'b0;
      comp_en <= deciding(next_cycle + 4'd1);

      sh <= next_sh;
      up <= next_up;
      dn_n <= ~next_dn;
      at_low <= next_at_low;
      at_high <= next_at_high;
      from_stored_side <= next_from_stored_side;

      // decisions narrow the range
      if (deciding(next_cycle) && comp_en) begin
        dec_out <= dec;
        decisions <= {decisions[6:0], dec};
      end
      if (bounds_move) begin
        low <= bit_taken ? trial : low;
        high <= bit_taken ? high : trial;
        held_upper <= bit_taken;
      end

      case (next_cycle)
        // last decision; the samplers track
        4'd13: begin
          join_group <= '0;
          track <= 1'b1;
          sample <= 1'b1;
          hold_open <= 1'b0;
        end

        // result out; Vxp shorted to Vxn for the first level
        4'd14: begin
          code <= decisions;
          done <= converted;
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
          hold_open <= 1'b1;
          join_group <= '1;
          vx_short <= 1'b0;
        end

        4'd4: converted <= 1'b1;

        default: ;
      endcase

      if (sharing) trial <= next_cycle == 4'd5 && code_zero ? RAIL_LOW : level;

      // Hold units leave in step with the shares. Code 0 in test mode keeps all 28 units on Vx,
      // so every hold unit stays joined.
      if (building && !code_zero)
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

endmodule
