"""Pin waveforms for the macro's benches, as ngspice PWL sources.

A bench is a list of cycles. Each cycle starts with a rising clock edge; the
inputs for an access are set up half a period before its edge, and the inputs
of a cycle that starts no access change at its own rising edge. Times are
written as expressions of the deck's parameters per (clock period) and
hold (extra high time of a held clock), so one file serves both modes.
"""

from dataclasses import dataclass, field

PINS = ["clk", "ce", "we"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(4)]


@dataclass
class Cycle:
    ce: int
    we: int = 0
    address: int = 0
    data: int = 0
    held: bool = False           # clock held high for {hold} after this edge
    checks: list = field(default_factory=list)


def levels(cycle):
    values = {"ce": cycle.ce, "we": cycle.we}
    for i in range(6):
        values[f"a{i}"] = (cycle.address >> i) & 1
    for i in range(4):
        values[f"d{i}"] = (cycle.data >> i) & 1
    return values


class Timeline:
    """Rising-edge times of the cycles as (periods, holds) pairs."""

    def __init__(self, cycles, start):
        self.edges = []
        periods, holds = start, 0
        for cycle in cycles:
            self.edges.append((periods, holds))
            periods += 1
            if cycle.held:
                holds += 1
        self.end = (periods, holds)

    @staticmethod
    def expr(periods, holds, offset="0"):
        return f"{{{periods}*per+{holds}*hold+{offset}}}"


def pwl(name, points, level="vpin"):
    body = " ".join(f"{t} {{{v}*{level}}}" for t, v in points)
    return f"vsrc_{name} src_{name} 0 pwl({body})\nrsrc_{name} src_{name} {name} {{rsrc}}"


def sources(cycles, start=3, idle=None):
    """PWL sources for clk, ce, we, a and d."""
    idle = idle or Cycle(ce=0)
    line = Timeline(cycles, start)
    out = []

    clock = [("0", 0)]
    for cycle, (periods, holds) in zip(cycles, line.edges):
        rise = Timeline.expr(periods, holds)
        clock.append((rise, 0))
        clock.append((Timeline.expr(periods, holds, "tr"), 1))
        high = "0.5*per+hold" if cycle.held else "0.5*per"
        clock.append((Timeline.expr(periods, holds, high), 1))
        clock.append((Timeline.expr(periods, holds, high + "+tr"), 0))
    out.append(pwl("clk", clock))

    for pin in PINS[1:]:
        state = levels(idle)[pin]
        points = [("0", state)]
        for cycle, (periods, holds) in zip(cycles, line.edges):
            value = levels(cycle)[pin]
            if value == state:
                continue
            # ce and an access's inputs get half a period of set-up; an idle edge changes the rest at the edge itself
            at = "-0.5*per" if cycle.ce or pin == "ce" else "0"
            points.append((Timeline.expr(periods, holds, at), state))
            points.append((Timeline.expr(periods, holds, at + "+tr"), value))
            state = value
        out.append(pwl(pin, points))
    return "\n".join(out) + "\n", line
