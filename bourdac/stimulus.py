"""Piecewise-linear logic stimulus for ngspice decks, fed through kit buffer cells."""

EDGE = 100e-12
BUFFER = "sky130_fd_sc_hd__buf_2"


class Signal:
    """A logic level that changes at given times, with EDGE-long ramps."""

    def __init__(self, name, level=0):
        self.name = name
        self.changes = [(0.0, level)]

    def at(self, time, level):
        if time < self.changes[-1][0]:
            raise ValueError(f"{self.name}: change at {time:g} s comes before {self.changes[-1][0]:g} s")
        if time <= self.changes[0][0] and len(self.changes) == 1:
            self.changes = [(time, level)]
        elif level != self.changes[-1][1]:
            self.changes.append((time, level))
        return self

    def level(self, time):
        return [level for when, level in self.changes if when <= time][-1]

    def pwl(self, vdd):
        points = [(0.0, self.changes[0][1])]
        for time, level in self.changes[1:]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
        pairs = [f"{time:.12g} {level * vdd:.6g}" for time, level in points]
        return "\n+ ".join(" ".join(pairs[at:at + 8]) for at in range(0, len(pairs), 8))

    def lines(self, vdd, supply="VDD_BENCH", ground="0"):
        """The source and its buffer cell, whose output is the node of the signal's name."""
        return [f"v_{self.name} {self.name}_src 0 pwl(\n+ {self.pwl(vdd)})",
                f"x_{self.name} {self.name}_src {ground} {ground} {supply} {supply} {self.name} {BUFFER}"]


def bits(value, width=8):
    return [(value >> bit) & 1 for bit in range(width)]
