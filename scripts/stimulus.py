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
    edge: bool = True            # False sets the inputs up for an edge that comes later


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
        if not cycle.edge:
            continue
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


def ready_sources(before, after, start=1):
    """PWL sources for the cycles before ready, then an edge as ready crosses half supply and one
    every period after it. The run stops at the first point where ready has crossed after twake
    (ready_control), sets ready_stop to that point, and runs again from the start; each later edge
    and input change is a 100 ps ramp at a multiple of half a period from it, so the first access
    sits at the earliest edge that the datasheet allows whatever the corner. After the last access
    ce falls. Returns the sources and the timeline of the cycles before ready."""
    text, line = sources(before, start)

    # Each pin is its PWL source in series with a pulse source for each of its steps, timed from
    # ready_stop, 1 s until the control lines set it to the first point where ready has crossed
    # half supply after twake: the clock's rises at whole periods from 0.12 ns after that point,
    # its falls half a period later, and the inputs of the next access 1 ns after each fall, each
    # a 100 ps ramp. Only independent sources drive the pins, and the run starts again rather
    # than resuming: behavioural sources that held the crossing time or shaped the steps cost
    # three to five times the Newton iterations, and a run resumed after its steps were altered
    # stopped with "timestep too small" at the clock (see the failure notes).
    times = {}
    for k in range(len(after)):
        times[f"rise{k}"] = f"ready_stop + 0.12n + {k}*per"
        times[f"fall{k}"] = f"ready_stop + 0.12n + {k}*per + per/2"
        times[f"next{k}"] = f"ready_stop + 0.12n + {k}*per + per/2 + 1n"

    changes = {"clk": [(f"{kind}{k}", sign) for k in range(len(after)) for kind, sign in (("rise", 1), ("fall", -1))]}
    state = levels(before[-1])
    for pin in PINS[1:]:
        changes[pin] = []
        for k, cycle in enumerate(after):
            value = levels(cycle)[pin]
            if k and value != state[pin]:
                changes[pin].append((f"next{k - 1}", 1 if value > state[pin] else -1))
            state[pin] = value
        if pin == "ce" and state["ce"]:
            changes[pin].append((f"next{len(after) - 1}", -1))

    out = [".param ready_stop=1"]
    for pin_line in text.splitlines():
        if not pin_line.startswith("vsrc_"):
            out.append(pin_line)
            continue
        pin = pin_line.split()[0][len("vsrc_"):]
        chain = changes.get(pin, [])
        if not chain:
            out.append(pin_line)
            continue
        out.append(pin_line.replace(f"vsrc_{pin} src_{pin} ", f"vsrc_{pin} src_{pin}_0 ", 1))
        for index, (step, sign) in enumerate(chain, start=1):
            node = f"src_{pin}" if index == len(chain) else f"src_{pin}_{index}"
            source = f"vstep_{pin}_{step}"
            level = "vpin" if sign > 0 else "-vpin"
            out.append(f"{source} {node} src_{pin}_{index - 1} pulse(0 {{{level}}} {{{times[step]}}} 100p 100p 1 2)")
    return "\n".join(out) + "\n", line


def ready_control():
    """The control lines that run to the first point where ready has crossed half supply after
    twake, set ready_stop to that point and run again from the start. The bench needs vref_twake
    and vref_half."""
    return ["let ready_twake = @vref_twake[dc]",
            "let ready_half = @vref_half[dc]",
            "stop when time > $&ready_twake when v(ready) > $&ready_half",
            "run",
            "let ready_stop = time[length(time) - 1]",
            "alterparam ready_stop = $&ready_stop",
            "delete all",
            "reset",
            "run"]
