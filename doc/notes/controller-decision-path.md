# The controller missed 16 MHz on its decision path

## Failure

The first controller routed clean on sky130hd through the stock flow, but missed setup at both Liberty corners. The figures come from the flow bench on commit 1748434, each corner timed alone on the routed layout with parasitics extracted by OpenRCX and a 5% derate:

| Figure | ss_n40C_1v60, max RC | ff_n40C_1v95, min RC |
|---|---|---|
| setup slack | −75.3 ns | −12.5 ns |
| hold slack | 0.24 ns | 0.11 ns |
| worst register-to-register setup slack | −28.8 ns | 38.2 ns |
| worst setup slack of the unit and hold controls | −2.7 ns | 1.2 ns |

It had 6,266 cells in a 94,870 um² core, took 34 minutes on 2 cores, and drew 922 uW at tt.

## Cause

The worst path ran from dec to the stored levels through about 185 cells. The SDC has dec valid 21 ns after cclk rises and dec is taken on the falling edge, so the path has about 11 ns; it took about 86 ns at the slow corner. Each unit kept the 9-bit level it stored, and after dec chose the endpoint the controller compared every stored level with it, counted both sides of the last share with `$countones` and picked units with a running count (`first_units`) that synthesized into a chain across all 28 units. A generic synthesis of that RTL had a longest path of 224 gates.

The unit controls were combinational (`up = !at_vx && stored == RAIL_HIGH`), which put the compare between the registers and the pins as well.

## Fix

rtl/sar_ctrl.sv was restructured, cycle for cycle the same at its pins:

- A unit off Vx keeps a tag, at_low or at_high, for the present bound it stores, instead of a 9-bit level. The bounds only tighten and a passed level is never a target again, so the tag is all that a pick needs.
- Both picks, for dec = 0 and dec = 1, are formed from the registers in the cycle before, with prefix counts in blocks of four units. dec only selects between them, through a few gates.
- The first charge (cycle 4) always takes units 0 to 6, because every unit is still on Vx then, so it is a constant.
- sh, up and dn are registers that drive the pins. dn and hold_short, which reset high, are held inverted: the library has no set flop on the falling edge, and one on the inverted clock answered about 0.5 ns later at the slow corner.

In the flow (flow/config.mk), global routing holds back half of met1 instead of the platform's 20% (flow/fastroute.tcl): with the platform's setting it left met3 and met4 almost empty and the detailed router started from about 3,000 met1 shorts. The switch controls leave without port buffers.

`make equivalence` runs the restructured controller against the previous one (kept as tests/cases/logic/sar_ctrl_reference.sv) from the same inputs: every code, every test level, random decisions with DEC unknown outside its window, and random TEST, FORCE and RST_N over 6,000 frames. It compared the outputs at 434,428 instants with no mismatch. It is not in `make test`, because it holds the controller to the earlier RTL, which a later change may leave on purpose.

## Trials on the way

Each is one run of flow/run_flow.sh on 2 cores, in a copy of the project that held the RTL and flow settings of its line, timed on the routed layout with extracted parasitics. The last line's RTL and settings were committed as d8c2b89.

| RTL and flow | Cells | Flow time | Setup slack, slow | Cause of the miss |
|---|---|---|---|---|
| tags, picks in a full prefix tree (Kogge-Stone) | 7,080 | 1,656 s | −0.587 ns | dn from set flops on the inverted clock; one DRC marker on li1 |
| tags, prefix counts in blocks of four | 4,452 | 904 s | −0.578 ns | the same dn registers |
| the same, dn and hold_short inverted, met1 held back, no port buffers, 30% utilisation | 4,404 | 690 s | −0.051 ns | sh[8] drove 25 fF of wire to its pin; one DRC marker on li1 |
| the same with port buffers, 30% utilisation | 4,575 | 639 s | −0.157 ns | dn through its inverter and a port buffer |
| the same without port buffers, 40% utilisation | 4,407 | 810 s | 0.154 ns | met |

The last is the design. Its figures, from the flow bench, are in doc/datasheet.rst.

In the last trial the unit and hold controls still arrive up to 2.65 ns after cclk falls at the slow corner, 1.57 ns of it in the clock tree, against the SDC's 3 ns less 0.2 ns of clock uncertainty; the converter benches move every control 0.25 ns after cclk, so a share on the routed controller gets up to 2.4 ns less settling than the benches gave it.

The routed controller draws about 590 uW at tt and 16 MHz, with its activity from twelve conversions of the routed netlist against an ideal DAC: over ten times the 40 uW power row of the rest of the macro. In the trial's power report the registers take 173 uW, the clock tree 148 uW and the other gates 267 uW; all 236 registers are clocked every cycle.
