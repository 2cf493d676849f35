"""The unit bookkeeping of rtl/sar_ctrl.sv, one falling edge of the controller's clock at a time."""

UNITS = 28
ALL_UNITS = (1 << UNITS) - 1
RAIL_LOW = 0
RAIL_HIGH = 256
MID = 128

# units on Vx after the share at each edge, and the bit each decision edge takes
SHARE_UNITS = {5: 14, 7: 10, 8: 6, 9: 4, 10: 4, 11: 2, 12: 2}
DECIDING = (4, 6, 8, 9, 10, 11, 12, 13)
POSITION = {4: 7, 6: 6, 8: 5, 9: 4, 10: 3, 11: 2, 12: 1}


def first_units(candidates, wanted):
    """The lowest-indexed wanted units of candidates."""
    picked = 0
    for i in range(UNITS):
        if candidates >> i & 1 and picked.bit_count() < wanted:
            picked |= 1 << i
    return picked


class Controller:
    """Registers of sar_ctrl that the DAC sees. Masks are integers, bit i for unit i, and
    levels are in steps of VREF/256 on the P side."""

    def __init__(self):
        self.test = 0
        self.force_code = 0
        self.reset()

    def reset(self):
        self.cycle = 12
        self.stored = [RAIL_LOW] * UNITS
        self.at_vx = 0
        self.from_stored_side = 0
        self.low = RAIL_LOW
        self.high = RAIL_HIGH
        self.trial = MID
        self.held_endpoint = RAIL_LOW
        self.decisions = 0
        self.test_mode = 0
        self.forced = 0
        self.vx_short = 0

    def copy(self):
        twin = Controller.__new__(Controller)
        twin.__dict__.update(self.__dict__)
        twin.stored = list(self.stored)
        return twin

    def balanced_units(self, candidates, wanted):
        """Half of wanted from each side of the last share, the odd unit from the stored side,
        and the rest from the other side when one side runs short."""
        stored_count = (candidates & self.from_stored_side).bit_count()
        vx_count = (candidates & ~self.from_stored_side).bit_count()
        stored_wanted = (wanted + 1) // 2
        vx_wanted = wanted // 2
        if stored_wanted > stored_count:
            vx_wanted += stored_wanted - stored_count
            stored_wanted = stored_count
        if vx_wanted > vx_count:
            stored_wanted += vx_wanted - vx_count
            vx_wanted = vx_count
        return (first_units(candidates & self.from_stored_side, stored_wanted)
                | first_units(candidates & ~self.from_stored_side & ALL_UNITS, vx_wanted))

    def storing(self, level):
        """Units off Vx that store level; a rail level means the unit sits on that rail."""
        return sum(1 << i for i in range(UNITS) if not self.at_vx >> i & 1 and self.stored[i] == level)

    def edge(self, dec):
        """One falling edge. Every assignment below reads the registers as they were before the
        edge, as the nonblocking assignments of the RTL do."""
        cycle = (self.cycle + 1) % 16
        bit = self.forced >> POSITION.get(cycle, 0) & 1 if self.test_mode else dec
        endpoint = self.high if bit else self.low
        building = not (self.test_mode and self.forced == self.trial)

        stored = list(self.stored)
        at_vx = self.at_vx
        from_stored_side = self.from_stored_side
        low, high, trial, held_endpoint = self.low, self.high, self.trial, self.held_endpoint
        decisions, test_mode, forced, vx_short = self.decisions, self.test_mode, self.forced, self.vx_short

        # decisions narrow the range
        if cycle in DECIDING:
            decisions = (self.decisions << 1 | dec) & 0xFF
            if cycle != 13:
                low = self.trial if bit else self.low
                high = self.high if bit else self.trial
                held_endpoint = endpoint

        # preset to the rail nearest the last level
        if cycle == 13:
            upper = self.forced >> 7 & 1 if self.test_mode else self.decisions >> 6 & 1
            stored = [RAIL_HIGH if upper else RAIL_LOW] * UNITS
            at_vx = 0

        # first level
        elif cycle == 14:
            stored = [MID] * UNITS
            at_vx = ALL_UNITS
            from_stored_side = 0
            vx_short = 1
            low, high, trial = RAIL_LOW, RAIL_HIGH, MID

        elif cycle == 0:
            test_mode = self.test
            forced = self.force_code

        elif cycle == 2:
            vx_short = 0

        # d7 charge, every unit for code 0 in test mode
        elif cycle == 4 and building:
            if self.test_mode and self.forced == 0:
                charged = self.at_vx
            else:
                charged = first_units(self.at_vx, 7)
            for i in range(UNITS):
                if charged >> i & 1:
                    stored[i] = endpoint
            at_vx = self.at_vx & ~charged

        # d6 charge of every free unit to a rail endpoint
        elif cycle == 6 and building and endpoint in (RAIL_LOW, RAIL_HIGH):
            for i in range(UNITS):
                if not self.at_vx >> i & 1:
                    stored[i] = endpoint

        # share
        if cycle in SHARE_UNITS and building:
            half = SHARE_UNITS[cycle] // 2
            target = self.held_endpoint if cycle in (5, 7) else endpoint
            level = (self.trial + target) >> 1
            from_vx = self.balanced_units(self.at_vx, half)
            from_store = self.balanced_units(self.storing(target), half)
            for i in range(UNITS):
                if (from_vx | from_store) >> i & 1:
                    stored[i] = level
                    from_stored_side = from_stored_side & ~(1 << i) | (from_store & 1 << i)
            at_vx = from_vx | from_store
            trial = level

            if cycle == 5 and self.test_mode and self.forced == 0:
                at_vx = ALL_UNITS
                stored = [RAIL_LOW] * UNITS
                trial = RAIL_LOW

        # code 0 in test mode: one more turn on the rail, then back on Vx
        if self.test_mode and self.forced == 0:
            if cycle == 6:
                at_vx = 0
            elif cycle == 7:
                at_vx = ALL_UNITS

        self.cycle = cycle
        self.stored, self.at_vx, self.from_stored_side = stored, at_vx, from_stored_side
        self.low, self.high, self.trial, self.held_endpoint = low, high, trial, held_endpoint
        self.decisions, self.test_mode, self.forced, self.vx_short = decisions, test_mode, forced, vx_short
