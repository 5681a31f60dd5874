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
    """PWL sources for the cycles before ready, then an edge 0.12 ns after ready crosses half
    supply and one every period after it; after the last access ce falls. Returns the sources and
    the timeline of the cycles before ready. The bench needs the parameter twake."""
    text, line = sources(before, start)

    # Each pin is its PWL source in series with a voltage-controlled step for each of its changes:
    # the clock's rises at whole periods from 0.12 ns after ready crosses half supply, its falls
    # half a period later, and the inputs of the next access 1 ns after each fall, each a 100 ps
    # ramp. The crossing is taken as an event at the first time point past it once twake has
    # passed, latched, and delayed by digital buffers, so one run finds ready and clocks from it.
    delays = {}
    for k in range(len(after)):
        delays[f"rise{k}"] = f"0.12n + {k}*per"
        delays[f"fall{k}"] = f"0.12n + {k}*per + per/2"
        delays[f"next{k}"] = f"0.12n + {k}*per + per/2 + 1n"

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

    out = []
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
            level = "vpin" if sign > 0 else "-vpin"
            out.append(f"estep_{pin}_{step} {node} src_{pin}_{index - 1} step_{step} 0 {{{level}}}")
    used = {step for chain in changes.values() for step, _ in chain}
    out += ready_steps({step: delay for step, delay in delays.items() if step in used})
    return "\n".join(out) + "\n", line


def ready_steps(delays):
    """Event-driven steps from 0 to 1 V on the nodes step_<name>, each its delay after the first
    time point past twake at which ready is above half supply. The input bridge and the latch's
    clock and rise delays take 1 ps each, which the buffers leave out."""
    out = ["", "* steps from ready",
           "vready_arm ready_arm 0 pwl(0 0 {twake} 0 {twake+10p} {vpin})",
           "aready_arm [ready_arm] [d_ready_arm] ready_bridge",
           "aready [ready] [d_ready] ready_bridge",
           "aready_latch d_ready_arm d_ready null null d_ready_go null ready_latch"]
    for name, delay in delays.items():
        out += [f"aready_delay_{name} d_ready_go d_step_{name} ready_delay_{name}",
                f"aready_step_{name} [d_step_{name}] [step_{name}] ready_step",
                f".model ready_delay_{name} d_buffer(rise_delay={{{delay} - 3p}} fall_delay=1n)"]
    out += [".model ready_bridge adc_bridge(in_low={vpin/2} in_high={vpin/2} rise_delay=1p fall_delay=1p)",
            ".model ready_latch d_dff(clk_delay=1p rise_delay=1p)",
            ".model ready_step dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)"]
    return out
