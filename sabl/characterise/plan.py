from dataclasses import dataclass, replace

from sabl.characterise import deck
from sabl.characterise.deck import Copy
from sabl.characterise.function import FLIP_FLOP, state_text

# SCHEDULE (ns)
# Every grid point is one copy that runs the whole sequence of cycles, one arc and side state a
# cycle, with the inputs returning to the spacer in each precharge. Times are 50 % points. A p-type
# cell runs the same schedule with every level inverted: CLK_N falls where CLK rises, and its RO
# inputs fall where RZ inputs rise.
FIRST_EDGE = 2.0
HIGH = 2.4
LOW = 2.4
EARLY = 1.0      # inputs valid before the clock starts evaluation
RETURN = 0.5     # inputs return after the clock ends it
# In a data cycle the other inputs arrive 0.5 ns after CLK rises and the timed one at 2 ns, as in a
# block whose gates all evaluate together. Inputs that rise while CLK is high couple the floating
# outputs above VDD (to 1.26 V at typ), which makes the late arc up to 10 % slower than with the
# other inputs valid before CLK.
SIDE = 0.5
LATE = 2.0
DATA_HIGH = 3.8


@dataclass(frozen=True)
class Cycle:
    index: int
    kind: str            # clock, data (clocked cells) or static
    output: str
    related: str
    side: tuple          # (port, level) of the other inputs
    edge: float          # 50 % time of the clock starting evaluation, or of a static input leaving the spacer
    measured: bool = True
    alone: bool = False  # a first evaluation, measured up to the end of evaluation
    evaluation: str = None     # edge of an output leaving its spacer: fall (n-type), rise (p-type)

    @property
    def high(self):
        return DATA_HIGH if self.kind == "data" else HIGH

    @property
    def second_edge(self):
        return self.edge + self.high

    @property
    def end(self):
        return self.second_edge + LOW

    @property
    def arrival(self):
        return self.edge + LATE if self.kind == "data" else self.edge

    @property
    def label(self):
        return f"{self.related} to {self.output}, {state_text(self.side)}"


def cycles(function):
    if function.style == FLIP_FLOP:
        return flip_flop_cycles(function)
    found = []
    evaluation = function.evaluation_edge
    for arc in function.arcs():
        kind = "static" if function.style == "static" else \
            ("clock" if arc.related == function.clock else "data")
        for side in arc.side_states:
            if not found:
                found.append(Cycle(0, kind, arc.output, arc.related, side, FIRST_EDGE, measured=False,
                                   evaluation=evaluation))
            found.append(Cycle(len(found), kind, arc.output, arc.related, side, round(found[-1].end, 6),
                               evaluation=evaluation))
    return found


# FLIP-FLOP SCHEDULE
# A flip-flop's cycle runs from the rising edge of CLK at which Q or Q_N rises, through the falling
# edge at which it returns to the spacer and the next D is sampled, to the next rising edge. Its D
# rail rises EARLY before the falling edge that samples it and returns RETURN after that edge's ramp
# has ended, as an RZ driver clocked on the same CLK returns. CLK starts high, so that the first
# falling edge samples the history cycle's D. Each output follows the other and itself once, since
# the charge the master leaves behind may differ. A last cycle, not measured, gives the one before it
# a D to sample, so that every measured falling edge costs what it costs in a running clock.
def flip_flop_cycles(function):
    arcs = {arc.output: arc for arc in function.arcs()}
    outputs = function.outputs
    order = [outputs[-1]] + [output for output in outputs for _ in range(2)] + [outputs[0]]
    found = []
    edge = FIRST_EDGE + LOW
    for index, output in enumerate(order):
        found.append(Cycle(index, "clock", output, function.clock, arcs[output].side_states[0], round(edge, 6),
                           measured=0 < index < len(order) - 1, evaluation=function.evaluation_edge))
        edge = found[-1].end
    return found


def sampled_edges(function, sequence, slew):
    """Edges of a flip-flop: CLK falls LOW before each cycle's rising edge and the valid D rail comes and
    goes around that fall. A first evaluation starts with CLK low, so its D arrives while CLK is low."""
    clock = function.clock
    edges = {port: [] for port in function.inputs}
    for cycle in sequence:
        sample = cycle.edge - LOW
        edges[clock] += [(sample, 0, slew), (cycle.edge, 1, slew)]
        for port, level in cycle.side:
            if level:
                edges[port] += [(sample - EARLY, 1, slew), (sample + deck.ramp(slew) + RETURN, 0, slew)]
    edges[clock].append((sequence[-1].second_edge, 0, slew))
    start = {port: 0 for port in function.inputs}
    start[clock] = 0 if sequence[0].alone else 1
    return edges, start


def input_edges(function, sequence, slew):
    if function.style == "static":
        return static_edges(function, sequence, slew)
    if function.style == FLIP_FLOP:
        return sampled_edges(function, sequence, slew)
    return clocked_edges(function, sequence, slew)


def end_time(sequence):
    return sequence[-1].end


# INPUT EDGES
def clocked_edges(function, sequence, slew):
    """Edges of an n-type or p-type cell: the clock and the input rails that leave the spacer go to
    the cell's active level (n-type 1, p-type 0) and come back; every input starts idle."""
    active = function.active
    idle = 1 - active
    edges = {port: [] for port in function.inputs}
    for cycle in sequence:
        # A data cycle's clock edges are sharp, so the late input starts after evaluation has begun.
        clock_slew = deck.QUIET_SLEW if cycle.kind == "data" else slew
        edges[function.clock] += [(cycle.edge, active, clock_slew), (cycle.second_edge, idle, clock_slew)]
        levels = dict(cycle.side)
        if cycle.kind == "data":
            levels[cycle.related] = active
            arrivals = {port: cycle.edge + SIDE for port in levels}
            arrivals[cycle.related] = cycle.arrival
        else:
            arrivals = {port: cycle.edge - EARLY for port in levels}
        for port, level in levels.items():
            if level == active:
                edges[port] += [(arrivals[port], active, slew), (cycle.second_edge + RETURN, idle, slew)]
    return edges, {port: idle for port in function.inputs}


def static_edges(function, sequence, slew):
    # RO inputs: both rails high in the spacer; the related rail falls and comes back.
    start = {port: 1 for port in function.inputs}
    edges = {port: [] for port in function.inputs}
    for cycle in sequence:
        for port, level in cycle.side:
            if not level:
                raise ValueError(f"{function.cell}: static side state {state_text(cycle.side)} "
                                 f"leaves the RO spacer")
        edges[cycle.related] += [(cycle.edge, 0, slew), (cycle.second_edge, 1, slew)]
    return edges, start


def arc_copies(function):
    sequence = cycles(function)
    copies = []
    for slew in deck.SLEWS:
        for load in deck.LOADS:
            edges, start = input_edges(function, sequence, slew)
            copies.append(Copy(f"k{len(copies)}", "arcs", slew=slew, load=load, start=start, edges=edges,
                               label=f"slew {slew} ns, load {load} pF"))
    return sequence, copies


# FIRST EVALUATION COPIES
# While CLK is low for long, S and S_N creep up from VDD less a threshold towards VDD, and the first
# evaluation after that is up to 10 % slower than in a running clock. Each measured cycle of an
# n-type cell also runs alone from the DC state with CLK low, one copy a grid point, and the
# evaluation tables keep the larger of the two; a p-type cell runs its dual, from CLK_N and every
# input high. A cycle runs first at the grid's four corners; the other points follow only where a
# corner comes near the running-clock table (__main__.full_grid). A copy starts FIRST_LEAD before
# its first source edge, since nothing moves before it, and stops when evaluation ends, since only
# the evaluation is kept.
PROBES = ((deck.SLEWS[0], deck.LOADS[0]), (deck.SLEWS[0], deck.LOADS[-1]),
          (deck.SLEWS[-1], deck.LOADS[0]), (deck.SLEWS[-1], deck.LOADS[-1]))
FIRST_LEAD = 0.5


def alone_cycle(cycle, style=None):
    lead = FIRST_LEAD + (EARLY if cycle.kind == "clock" else 0.0)
    if style == FLIP_FLOP:
        # D arrives FIRST_LEAD after the DC state, as long before CLK rises as in a running clock
        lead += LOW
    return replace(cycle, index=0, edge=lead, alone=True)


def first_copies(function, points=PROBES, cycles_wanted=None):
    """(cycle alone, copy) for each measured cycle at each (slew, load) of points; cycles_wanted
    limits them to those cycles, named by (output, related, side)."""
    if function.style == "static":
        return []
    pairs = []
    seen = set()
    for cycle in cycles(function):
        key = (cycle.output, cycle.related, cycle.side)
        # a flip-flop measures each output in two cycles, which are the same cycle alone
        if not cycle.measured or key in seen:
            continue
        seen.add(key)
        if cycles_wanted is not None and key not in cycles_wanted:
            continue
        single = alone_cycle(cycle, function.style)
        for slew, load in points:
            edges, start = input_edges(function, [single], slew)
            copy = Copy(f"k{len(pairs)}", "first", output=cycle.output, related=cycle.related,
                        side=cycle.side, slew=slew, load=load, start=start, edges=edges,
                        label=f"first evaluation, {single.label}, slew {slew} ns, load {load} pF")
            pairs.append((single, copy))
    return pairs


def other_points(points=PROBES):
    return tuple((slew, load) for slew in deck.SLEWS for load in deck.LOADS if (slew, load) not in points)


# LEAKAGE AND PIN CAPACITANCE COPIES
def state_copies(function):
    copies = flip_flop_states(function) if function.style == FLIP_FLOP else clocked_states(function)
    return copies + capacitance_copies(function, len(copies))


def flip_flop_states(function):
    """Each state held after a transient: D's valid rail rises at CLOCK_EDGE and stays, CLK falls EARLY
    later to sample it and, for an output held high, rises again LOW after that. An output held high is
    measured earlier than the state with CLK low, since the slave holds it only dynamically."""
    copies = []
    clock = function.clock
    for label, state in function.leakage_states():
        start = dict({port: 0 for port in function.inputs}, **{clock: 1})
        sample = deck.CLOCK_EDGE + EARLY
        edges = {clock: [(sample, 0, deck.QUIET_SLEW)]}
        if state[clock]:
            edges[clock].append((sample + LOW, 1, deck.QUIET_SLEW))
        for port in function.data:
            if state[port]:
                edges[port] = [(deck.CLOCK_EDGE, 1, deck.QUIET_SLEW)]
        copies.append(Copy(f"k{len(copies)}", "leakage", side=tuple(sorted(state.items())), start=start, edges=edges,
                           label=f"leakage, {label}",
                           window_end=deck.HELD_HIGH_END if state[clock] else deck.HELD_END))
    return copies


def clocked_states(function):
    copies = []
    active = function.active
    for label, state in function.leakage_states():
        start = {port: state.get(port, 0) for port in function.inputs}
        edges = {}
        if function.clock and state.get(function.clock) == active:
            start[function.clock] = 1 - active
            edges[function.clock] = [(deck.CLOCK_EDGE, active, deck.QUIET_SLEW)]
        copies.append(Copy(f"k{len(copies)}", "leakage", side=tuple(sorted(state.items())),
                           start=start, edges=edges,
                           label=f"leakage, {label or state_text(sorted(state.items()))}"))
    return copies


def capacitance_copies(function, first):
    copies = []
    active = function.active
    for port in function.inputs:
        # to the active level and back
        move = [(deck.PIN_MOVE, active, deck.QUIET_SLEW), (deck.PIN_BACK, 1 - active, deck.QUIET_SLEW)]
        if port == function.clock:
            start = {other: function.spacer for other in function.inputs}
            start[port] = 1 - active
            edges = {port: move}
        elif function.clock:
            # The clock evaluating and the other pairs at the spacer, so no branch conducts.
            start = dict(function.capacitance_side(port), **{port: 1 - active, function.clock: 1 - active})
            edges = {function.clock: [(deck.CLOCK_EDGE, active, deck.QUIET_SLEW)], port: move}
        else:
            start = dict(function.capacitance_side(port), **{port: 1})
            edges = {port: [(time, 1 - level, slew) for time, level, slew in move]}
        copies.append(Copy(f"k{first + len(copies)}", "capacitance", related=port, start=start, edges=edges,
                           label=f"capacitance of {port}"))
    return copies
