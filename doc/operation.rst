One frame of the converter
==========================

A conversion takes 16 cycles of the 16 MHz clock. The comparator evaluates while CLK is high and
resets while it is low. The controller runs on cclk, which clock_gate delays by a few ns, so every
switch control moves only after the comparator has reset. Cycle numbers below count falling edges
of CLK. We follow one conversion of INP = 1.00 V and INN = 0.20 V, which is code 196.

Preset and tracking
-------------------

The frame starts at the falling edge of cycle 13 of the previous frame, right after d0 is read.
Each DAC side is preset to the rail nearest its last level: if the last code was 128 or more,
every P unit goes to VREF and every N unit to ground, and the reverse otherwise. Only about half
the units actually change rail on average, which keeps the VREF charge near 14 Cu VREF a
conversion. On the same edge the samplers and the hold units start to track, the hold nodes are
shorted together, and the comparator is held off until d7.

First level
-----------

At cycle 14 CODE and DONE show the previous result. All 28 units of each side join their Vx, and
vx_short joins Vxp to Vxn. The two residues mirror each other (P at VREF where N is at ground), so
both nodes settle at exactly VREF/2 whatever Cp is. The short stays closed through cycles 15, 0
and 1, four cycles in all, because the Vx gates are slow near mid-rail at ss_cold. TEST and
FORCE are taken at cycle 0.

Sampling
--------

While tracking, each bare hold node is tied to its own side's track bus, so it stores its own
input like a direct unit. The falling edge of cycle 2 is the sampling instant, after 312 ns of
tracking. The hold driver opens the bottom-plate switches first (the direct units' bottom
switches and the flipped units' VREF switches) with the two hold ties, then the track gates, then
grounds every bottom plate and joins the 28 tops of each side. Charge conservation leaves vhp = (INP + VREF - INN)/2 = 1.15 V and
vhn = (INN + VREF - INP)/2 = 0.35 V for our input, so the held difference is INP - INN = 0.80 V
about a common mode of VREF/2. The short between Vxp and Vxn opens on the same edge. The hold
node then has 94 ns to settle before d7.

Decisions and shares
--------------------

d7 is taken in cycle 4 against the first level, here a 1. Seven units of each side leave Vx and
are charged to the rail that d7 selects (VREF on P, ground on N). In cycle 5 the share joins 7
units still at VREF/2 with the 7 charged ones, so each side moves halfway towards its rail and
the trial level is code 192. d6 follows in cycle 6; when the next endpoint is a rail, every free
unit is charged to it. From cycle 7 on, every decision is followed by a share that joins C_B/2
units holding the present level with C_B/2 units holding the stored endpoint, with C_B of 14, 10,
6, 4, 4, 2 and 2 units. With Cp on Vx the new level is

   V(n) = [ (C_B/2) (V(n-1) + V(stored)) + Cp V(n-1) ] / (C_B + Cp)

in units of Cu. The hold units leave in step (14, 4, 4, 2 and 2 a side) by their bottom plates:
a group's ground switches open and its tops stay joined until tracking. The ground switches'
sources sit at 0 V, so the charge they leave on the floating plates is the same whatever the
signal and on both sides, and the held difference stays within 0.1 LSB of its value at d7. The
released units then add only their floating bottoms, in series with Cu, to the hold node.

Balanced release
----------------

At ss_cold the unit tops of a share are still some way apart at the decision instant. Vx itself
is right (it is a conductance-weighted mean), but a unit that joined from the Vx side carries a
different voltage from one that joined from the stored side. The controller therefore keeps a
bit per unit that says from which side of the last share it joined, and picks the units kept on
Vx, and the units taken from storage, evenly from both sides, the odd one from the stored side.
Units from one side carry the same charge, so every released set carries the right total charge
however far the share has settled. For example, a share of 5 + 5 units followed by a share that
keeps 3 of them keeps 2 from the stored side and 1 from the Vx side.

The last decision d0 comes in cycle 13, and the next frame begins on that falling edge.

Test mode
---------

With TEST high at cycle 0, the frame runs as above but the controller follows the bits of FORCE
instead of the decisions and stops once the remaining lower bits are zero, so each side holds
exactly FORCE VREF/256 (mirrored on N) from its last share until the preset at cycle 13. Code 0 is
the ground rail on P (VREF on N) on every unit and needs no share. Its units leave Vx for the rail
at d7 and rejoin at cycle 5, then go to the rail and back once more at cycles 6 and 7, because Vx's
own parasitic still holds VREF/2 from the first level and would leave Vxp about 2.4 mV high.
Every hold unit stays joined in that frame, so the hold node carries 28 units like Vx. The
comparator still fires in every decision cycle, DEC shows each raw decision, and at DONE CODE holds
the frame's raw decisions, so a tester ramps the input and finds the transition from DEC. The level
is rebuilt every frame and never droops for more than one frame. doc/tester_view.rst records this
view of the whole macro at tt, with the transition read from the last decision at DONE.

Reset
-----

RST_N asserts at once and is released on a falling edge into cycle 12. After power-up it must stay
low for at least 2 us once VDD is within its range, while the comparator bias settles
(comparator_startup), because a frame that starts sooner can read a wrong code. While it is
asserted the samplers and hold units sit in hold with the hold ties closed, so the bootstrap
capacitors charge, and the first frame after release gets its full track phase. DONE stays low
until a frame has run through its decisions. The controller reads DEC only on the falling edge
of a cycle in which comp_en was high, so DEC keeps its reset value until the first decision and
CODE until the first DONE.
