import argparse
import json
import math
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from sabl import energy, verilog
from sabl.characterise import deck, measure
from sabl.characterise.__main__ import CharacteriseError, corners, simulate

CELL = "sabl_dff_1"
GENERATOR = "python -m sabl.flipflop"
DRIVER_GATE, DRIVER_BUFFER = energy.DRIVER_GATE, energy.DRIVER_BUFFER
LOAD_CELL, LOAD_GATES = energy.LOAD_CELL, energy.LOAD_GATES
BENCH_CELLS = (CELL, DRIVER_GATE, DRIVER_BUFFER, LOAD_CELL)

# CLOCK AND SOURCES (ns)
# Slews are 20 to 80 % times. The source rails into the driver XOR follow its clock's edges by
# SOURCE_DELAY, as the energy bench's late sources do.
CLOCK_SLEW = 0.05
SOURCE_SLEW = 0.05
SOURCE_DELAY = 0.1
START = 0.2
TAIL = 0.1
DRIVER_PHASE = 0.15
CHAIN_SKEW = 0.2

# D TIMING AWAY FROM ANY LIMIT
# The driver clock rises GENEROUS_LEAD before CLK falls and stays high GENEROUS_HIGH, so D arrives
# 0.2 to 0.3 ns before the falling edge and returns 0.3 to 0.4 ns after it at both corners. CLK's
# high phase in the reference, late-D, chain and hold copies is LONG_HIGH, well over the least
# high time at both corners, so that no residual charge in the master moves their figures.
GENEROUS_LEAD = 0.6
GENEROUS_HIGH = 0.8
LONG_HIGH = 1.6
LONG_LOW = 0.8

# CRITERION
# Pulse-width, period and setup copies also judge the master: the higher of M and M_N at CLK's 50 % fall,
# and their difference at the start of CLK's falling ramp. The falling clock couples both nodes
# down by about 0.3 V through the long predischarge gates, so the level alone passes a master
# that still favours the last value.
HIGH_LEVEL, LOW_LEVEL, MIDDLE = 0.9, 0.1, 0.5
DELAY_MARGIN = 0.10

# SWEEPS
# Coarse grids in multiples of the reference CLK-to-output delay, so that one grid brackets the
# boundary at every corner; the refinement puts REFINE copies between the last pass and the first
# fail. Setup copies are placed by the driver clock's rise before CLK rises, because a D that
# arrives after CLK falls is still captured until then. Low-time copies and half of the high-time
# copies keep the period at PULSE_PERIOD, so that every copy of a run falls at the same times;
# batched copies whose edges all differ cost twice the CPU time of the same copies run one a deck.
#
# The least low time is set by Q returning to the spacer before CLK rises. Low-time copies are the
# setup sweep's safest copy at each low time, so that the setup sweep at the least low time starts
# from a copy that passed: with D centred on the edge in the low-time copies, the safest setup copy
# at the least low time failed in a trial, its Q back at the spacer 8 ps later.
#
# The least high time is set by the weak predischarge clearing the master, and is swept once the
# least low time is known. Each high time has two copies, one with the rest of PULSE_PERIOD low and
# one with CLK low for the least low time, since a short low phase leaves M and M_N a few mV further
# apart. Both take D from a driver on the flip-flop's own CLK, which puts D on the master's gates
# before CLK falls, over HISTORY, which holds each value after itself and after the other.
#
# Both least times then run together, with the driver on CLK and with D centred on the falling
# edge, over HISTORY. Where a copy fails, the least period is swept with one phase at its least and
# the other taking the rest, each way round, from the failing sum up to PERIOD_STEPS times it. The
# run fails where the other phase of a high-time, low-time or setup copy is under its least time.
HIGH_TIMES = (2.5, 3.25, 4.0, 4.75)
LOW_TIMES = (1.0, 1.35, 1.7, 2.05)
PERIOD_STEPS = (1.1, 1.2, 1.35, 1.5)
HOLD_LAGS = (-1.1, -0.8, -0.5, -0.2)
SETUP_AHEAD = (1.9, 2.35, 2.8, 3.25, 3.7)
REFINE = 4
SWEEP_VALUES = (0, 1, 0)
HISTORY = (0, 1, 1, 0, 0, 1)
PULSE_PERIOD = 2.0
CENTRED_LEAD = 0.2
HOLD_LOW = 0.6
WARM_LEAD, WARM_HIGH = 0.45, 0.4

# REFERENCE AND LATE D
# One copy: cycles 1 and 2 give the reference delays, cycle 3's D never leaves the spacer, cycle 4
# is a normal one again, and from cycle 5 the driver clock rises LATE_AHEAD before CLK rises.
REFERENCE_CYCLES = (1, 2)
ABSENT_CYCLE = 3
LATE_AHEAD = (0.55, 0.45, 0.35, 0.25, 0.15)
LATE_HIGH = 0.4
CHAIN_VALUES = (0, 1, 0, 1)
NO_DATA = "driver failed"


class BenchError(Exception):
    pass


# COPIES
@dataclass
class Copy:
    """One flip-flop with its own supply, clock, driver and loads. Cycle k samples values[k] at the
    k-th falling edge of CLK and shows it in the high phase that follows. The driver clock rises
    lead ns before each falling edge and stays high driver_high ns; each is one value or one a cycle.
    own_clock marks a driver clocked on CLK itself."""
    name: str
    label: str
    high: float
    low: float
    values: tuple
    lead: object
    driver_high: object
    parameter: float = 0.0
    master: bool = False
    chain: bool = False
    own_clock: bool = False

    @property
    def period(self):
        return self.high + self.low

    @property
    def cycles(self):
        return len(self.values)

    def lead_of(self, cycle):
        return self.lead[cycle] if isinstance(self.lead, (tuple, list)) else self.lead

    def driver_high_of(self, cycle):
        return self.driver_high[cycle] if isinstance(self.driver_high, (tuple, list)) else self.driver_high

    @property
    def first_fall(self):
        return START + max(0.0, self.lead_of(0)) + deck.ramp(CLOCK_SLEW)

    def fall(self, cycle):
        return self.first_fall + cycle * self.period

    def rise(self, cycle):
        return self.fall(cycle) + self.low

    def driver_rise(self, cycle):
        return self.fall(cycle) - self.lead_of(cycle)

    @property
    def end(self):
        return self.fall(self.cycles) + (CHAIN_SKEW if self.chain else 0.0) + TAIL


@dataclass
class Stage:
    """One flip-flop of a copy: its instance, nets, clock delay and the value each cycle samples."""
    instance: str
    clock: str
    d: str
    d_n: str
    q: str
    q_n: str
    delay: float
    values: tuple
    first_judged: int

    @property
    def probes(self):
        return [f"x{self.instance}.m", f"x{self.instance}.m_n"]


def stages(copy):
    name = copy.name
    first = Stage(name, f"clk_{name}", f"d_{name}", f"d_n_{name}", f"q_{name}", f"q_n_{name}", 0.0,
                  tuple(copy.values), 1)
    if not copy.chain:
        return [first]
    # the second flip-flop samples the first one's Q pair one clock later
    second = Stage(f"{name}b", f"clk2_{name}", first.q, first.q_n, f"q_{name}b", f"q_n_{name}b", CHAIN_SKEW,
                   (None,) + tuple(copy.values[:-1]), 2)
    return [first, second]


def warmed(lead, high):
    """Leads and driver high times a cycle: the warm-up cycle's driver clock rises at most WARM_LEAD
    before CLK falls, so that the first falling edge need not wait for it."""
    rest = len(SWEEP_VALUES) - 1
    if lead <= WARM_LEAD:
        return lead, high
    return (WARM_LEAD,) + (lead,) * rest, (WARM_HIGH,) + (high,) * rest


def setup_copy(name, ahead, low_time, parameter):
    """CLK low for low_time in a PULSE_PERIOD period; the driver clock is CLK shifted so that it
    rises 'ahead' before CLK rises."""
    high = PULSE_PERIOD - low_time
    return Copy(name, f"CLK high {high:.4g} ns, low {low_time:.4g} ns; driver clock rises {1e3 * ahead:.0f} ps "
                      "before CLK rises", high, low_time, SWEEP_VALUES, ahead - low_time, high, parameter, master=True)


def own_clock_copy(name, high, low, parameter):
    """The driver XOR clocked on CLK itself, as a block's registers take their D, over HISTORY."""
    return Copy(name, f"CLK high {high:.4g} ns, low {low:.4g} ns; driver on CLK", high, low, HISTORY, high, high,
                parameter, master=True, own_clock=True)


def centred_copy(name, high, low, parameter):
    """D about the falling edge from a driver clock of its own, high for half the period from
    CENTRED_LEAD past a quarter period before CLK falls, over HISTORY."""
    period = high + low
    return Copy(name, f"CLK high {high:.4g} ns, low {low:.4g} ns; D centred on the falling edge", high, low, HISTORY,
                period / 4 + CENTRED_LEAD, period / 2, parameter, master=True)


def sweep_copies(kind, parameters, unit, low_time=None, least=None):
    """Copies of one sweep; unit is the reference delay that scales the setup grid, low_time the least
    low time of the setup and high-time sweeps, and least the least high and low times that a period
    sweep holds. Copies of one parameter pass together."""
    copies = []
    safest = SETUP_AHEAD[-1] * unit
    for index, parameter in enumerate(parameters):
        name = f"{kind}{index}"
        if kind == "high":
            if low_time is None:
                raise BenchError("a high-time sweep needs the least low time")
            copies.append(own_clock_copy(name, parameter, PULSE_PERIOD - parameter, parameter))
            copies.append(own_clock_copy(f"{name}least", parameter, low_time, parameter))
        elif kind == "low":
            copies.append(setup_copy(name, safest, parameter, parameter))
        elif kind == "period":
            if least is None:
                raise BenchError("a period sweep needs the least high and low times")
            high, low = least
            copies.append(own_clock_copy(f"{name}high", high, parameter - high, parameter))
            copies.append(own_clock_copy(f"{name}low", parameter - low, low, parameter))
        elif kind == "hold":
            # the driver clock is CLK shifted so that it falls 'parameter' after CLK falls
            copies.append(Copy(name, f"CLK high {LONG_HIGH:g} ns, low {HOLD_LOW:g} ns; driver clock falls "
                                     f"{1e3 * parameter:.0f} ps after CLK falls", LONG_HIGH, HOLD_LOW, SWEEP_VALUES,
                               *warmed(LONG_HIGH - parameter, LONG_HIGH), parameter))
        elif kind == "setup":
            copies.append(setup_copy(name, parameter, low_time, parameter))
        else:
            raise BenchError(f"no sweep {kind}")
    return copies


def together_copies(high, low):
    """Both least times in one clock, with the driver on CLK and with D centred on the falling edge."""
    return [own_clock_copy("together", high, low, high + low), centred_copy("togethercentred", high, low, high + low)]


def late_copy():
    values = (0, 1, 0, None, 1) + tuple(index % 2 for index in range(len(LATE_AHEAD)))
    normal = len(values) - len(LATE_AHEAD)
    leads = (GENEROUS_LEAD,) * normal + tuple(ahead - LONG_LOW for ahead in LATE_AHEAD)
    highs = (GENEROUS_HIGH,) * normal + (LATE_HIGH,) * len(LATE_AHEAD)
    return Copy("late", f"reference in cycles 1 and 2, D absent in cycle {ABSENT_CYCLE}, later D from cycle "
                        f"{normal}", LONG_HIGH, LONG_LOW, values, leads, highs)


def chain_copy():
    return Copy("chain", f"second flip-flop clocked {1e3 * CHAIN_SKEW:.0f} ps late", LONG_HIGH, LONG_LOW,
                CHAIN_VALUES, GENEROUS_LEAD, GENEROUS_HIGH, chain=True)


# DECK
def clock_edges(copy, delay=0.0):
    edges = []
    for cycle in range(copy.cycles + 1):
        edges.append((copy.fall(cycle) + delay, 0, CLOCK_SLEW))
        if cycle < copy.cycles:
            edges.append((copy.rise(cycle) + delay, 1, CLOCK_SLEW))
    return edges


def driver_edges(copy):
    edges = []
    for cycle in range(copy.cycles):
        start = copy.driver_rise(cycle)
        edges += [(start, 1, CLOCK_SLEW), (start + copy.driver_high_of(cycle), 0, CLOCK_SLEW)]
    return edges


def source_edges(copy, cycles):
    """An RZ rail into the driver XOR, high from SOURCE_DELAY after the driver clock rises to
    SOURCE_DELAY after it falls, in the given cycles."""
    edges = []
    for cycle in cycles:
        start = copy.driver_rise(cycle) + SOURCE_DELAY
        edges += [(start, 1, SOURCE_SLEW), (start + copy.driver_high_of(cycle), 0, SOURCE_SLEW)]
    return edges


def check_timing(copy):
    # a clock phase must reach its level; the driver XOR must evaluate and precharge in each cycle
    if min(copy.high, copy.low) <= deck.ramp(CLOCK_SLEW):
        raise BenchError(f"copy {copy.name}: a clock phase is not over its {deck.ramp(CLOCK_SLEW):.3f} ns ramp")
    for cycle in range(copy.cycles):
        gap = (copy.driver_rise(cycle + 1) if cycle + 1 < copy.cycles else copy.end) - \
            (copy.driver_rise(cycle) + copy.driver_high_of(cycle))
        if min(copy.driver_high_of(cycle), gap) < DRIVER_PHASE:
            raise BenchError(f"copy {copy.name}, cycle {cycle}: a driver clock phase is under {DRIVER_PHASE} ns")
    if copy.driver_rise(0) < START:
        raise BenchError(f"copy {copy.name}: the driver clock rises before {START} ns")
    if copy.cycles < 2:
        raise BenchError(f"copy {copy.name}: fewer than two cycles")


def copy_vectors(copy):
    vectors = []
    for stage in stages(copy):
        for node in (stage.clock, stage.d, stage.d_n, stage.q, stage.q_n, *stage.probes):
            if f"v({node})" not in vectors:
                vectors.append(f"v({node})")
    return vectors


def copy_lines(copy, ports, vdd):
    check_timing(copy)
    name = copy.name
    supply = f"vdd_{name}"
    sources = {
        f"a_{name}": [cycle for cycle, value in enumerate(copy.values) if value == 1],
        f"a_n_{name}": [cycle for cycle, value in enumerate(copy.values) if value == 0],
        f"zero_{name}": list(range(copy.cycles)),
    }
    lines = [f"* {name}: {copy.label}",
             f"Vvdd_{name} {supply} 0 {vdd}",
             f"Vclk_{name} clk_{name} 0 pwl({deck.pwl(clock_edges(copy), 1, vdd)})",
             f"Vdriver_{name} driver_{name} 0 pwl({deck.pwl(driver_edges(copy), 0, vdd)})"]
    lines += [f"V{node} {node} 0 pwl({deck.pwl(source_edges(copy, cycles), 0, vdd)})"
              for node, cycles in sources.items()]
    # a driver XOR with B held at 0 passes A to its RO pair, and the buffer turns that into RZ
    lines.append(energy.instance(f"gate_{name}", DRIVER_GATE, ports[DRIVER_GATE], {
        "A": f"a_{name}", "A_N": f"a_n_{name}", "B": "0", "B_N": f"zero_{name}", "CLK": f"driver_{name}",
        "Y": f"ro_{name}", "Y_N": f"ro_n_{name}", "VDD": supply, "VSS": "0"}))
    lines.append(energy.instance(f"buffer_{name}", DRIVER_BUFFER, ports[DRIVER_BUFFER], {
        "A": f"ro_{name}", "A_N": f"ro_n_{name}", "Y": f"d_{name}", "Y_N": f"d_n_{name}", "VDD": supply,
        "VSS": "0"}))
    found = stages(copy)
    if copy.chain:
        lines.append(f"Vclk2_{name} clk2_{name} 0 pwl({deck.pwl(clock_edges(copy, CHAIN_SKEW), 1, vdd)})")
    for stage in found:
        lines.append(energy.instance(stage.instance, CELL, ports[CELL], {
            "D": stage.d, "D_N": stage.d_n, "CLK": stage.clock, "Q": stage.q, "Q_N": stage.q_n,
            "VDD": supply, "VSS": "0"}))
    # the chain's first flip-flop drives the second one's D pair and nothing else
    for output in (found[-1].q, found[-1].q_n):
        for index in range(LOAD_GATES):
            lines.append(energy.instance(f"load_{output}_{index}", LOAD_CELL, ports[LOAD_CELL], {
                "A": output, "Y": f"load_{output}_{index}", "VDD": supply, "VSS": "0"}))
    return lines


def bench_deck(corner, netlists, copies):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    names = [copy.name for copy in copies]
    if len(set(names)) != len(names):
        raise BenchError("two copies share a name")
    ports = {}
    for cell in BENCH_CELLS:
        path = Path(netlists[cell])
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        try:
            ports[cell] = deck.subckt_ports(path.read_text(), cell)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    lines = [f"* {CELL} setup, hold and pulse-width bench at {corner['name']}, written by {GENERATOR}",
             deck.model_line(corner, pdk_root)]
    lines += [f".include {Path(netlists[cell]).resolve()}" for cell in BENCH_CELLS]
    lines += [f".temp {corner['temp']}", ".option method=gear reltol=1e-4", ""]
    vectors = []
    for copy in copies:
        try:
            lines += copy_lines(copy, ports, corner["vdd"]) + [""]
        except (energy.EnergyError, ValueError) as error:
            raise BenchError(f"copy {copy.name}: {error}") from None
        vectors += copy_vectors(copy)
    end = max(copy.end for copy in copies)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
              f"tran {deck.MAX_STEP} {end + deck.STOP_MARGIN:.6g}n 0 {deck.MAX_STEP}",
              f"wrdata data.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


# ONE CYCLE
@dataclass
class Outcome:
    instance: str
    cycle: int
    value: object              # 1, 0, or None for a D left at the spacer
    result: str                # right, spacer, wrong or partial
    delay: float = None        # CLK rise (50 %) to the right rail's 50 % rise
    setup: float = None        # CLK fall (50 %) less the valid D rail's 50 % rise
    hold: float = None         # the valid D rail's 50 % fall less CLK fall (50 %)
    ahead: float = None        # CLK rise (50 %) less the valid D rail's 50 % rise
    returned: float = None     # CLK fall (50 %) to the first output's 50 % fall, for the chain
    master_left: float = None  # the higher of M and M_N when CLK falls after the high phase (V)
    master_split: float = None  # |M - M_N| as CLK starts to fall after the high phase (V)
    peak: float = None         # highest level of either output rail in the high phase (V)
    other_peak: float = None   # highest level of the rail that must stay at the spacer (V)
    passed: bool = False
    reason: str = ""

    @property
    def rail(self):
        return None if self.value is None else ("D" if self.value == 1 else "D_N")

    @property
    def output(self):
        return None if self.value is None else ("Q" if self.value == 1 else "Q_N")


def peak(time, wave, begin, end):
    inside = (time >= begin) & (time <= end)
    return max([float(numpy.max(wave[inside])) if inside.any() else -math.inf,
                measure.value_at(time, wave, begin), measure.value_at(time, wave, end)])


def levels(rails, time, value, begin, end, vdd):
    """What an output pair did in one high phase: right (the value's rail passes HIGH_LEVEL and the
    other stays under LOW_LEVEL), spacer (both stay under LOW_LEVEL), wrong (the other rail, or for
    an absent D either rail, passes MIDDLE) or partial (anything else); and the right rail's 50 % rise."""
    peaks = {name: peak(time, wave, begin, end) for name, wave in rails.items()}
    if max(peaks.values()) < LOW_LEVEL * vdd:
        return "spacer", None
    if value is None:
        return ("wrong" if max(peaks.values()) >= MIDDLE * vdd else "partial"), None
    right, other = ("Q", "Q_N") if value == 1 else ("Q_N", "Q")
    if peaks[other] >= MIDDLE * vdd:
        return "wrong", None
    top = measure.crossing(time, rails[right], HIGH_LEVEL * vdd, True, begin)
    if top is not None and top <= end and peaks[other] < LOW_LEVEL * vdd:
        return "right", measure.crossing(time, rails[right], MIDDLE * vdd, True, begin)
    return "partial", None


def judge(time, waves, copy, stage, cycle, vdd, reference):
    """One cycle of one flip-flop against the criterion. reference maps Q and Q_N to the CLK-to-output
    delay with D away from every limit; None leaves the delay unjudged."""
    value = stage.values[cycle]
    sample = copy.fall(cycle) + stage.delay
    rise = copy.rise(cycle) + stage.delay
    end = copy.fall(cycle + 1) + stage.delay
    begin = rise - deck.ramp(CLOCK_SLEW) / 2
    rails = {"Q": waves[f"v({stage.q})"], "Q_N": waves[f"v({stage.q_n})"]}
    result, middle = levels(rails, time, value, begin, end, vdd)
    peaks = {name: peak(time, wave, begin, end) for name, wave in rails.items()}
    still = [name for name in rails if value is None or name != ("Q" if value == 1 else "Q_N")]
    outcome = Outcome(stage.instance, cycle, value, result, peak=max(peaks.values()),
                      other_peak=max(peaks[name] for name in still))
    if value is not None:
        # this cycle's D leaves the spacer after its driver clock rises, or for the chain's second
        # flip-flop after the first one's clock rises
        after = copy.driver_rise(cycle) if stage.delay == 0 else copy.rise(cycle - 1)
        wave = waves[f"v({stage.d if value == 1 else stage.d_n})"]
        arrival = measure.crossing(time, wave, MIDDLE * vdd, True, after)
        if arrival is None or arrival > end:
            outcome.reason = f"{NO_DATA}: D rail {outcome.rail} never left the spacer"
            return outcome
        back = measure.crossing(time, wave, MIDDLE * vdd, False, arrival)
        outcome.setup, outcome.ahead = sample - arrival, rise - arrival
        outcome.hold = None if back is None else back - sample
        if result == "right":
            outcome.delay = middle - rise
            fallen = measure.crossing(time, rails[outcome.output], MIDDLE * vdd, False, middle)
            outcome.returned = None if fallen is None else fallen - end
    if copy.master:
        outcome.master_left = max(measure.value_at(time, waves[f"v({probe})"], end) for probe in stage.probes)
        before = end - deck.ramp(CLOCK_SLEW) / 2
        first, second = (measure.value_at(time, waves[f"v({probe})"], before) for probe in stage.probes)
        outcome.master_split = abs(first - second)
    reasons = []
    if result != "right":
        reasons.append(result if value is not None else f"{result} with D at the spacer")
    elif reference is not None and outcome.delay > (1 + DELAY_MARGIN) * reference[outcome.output]:
        reasons.append(f"{outcome.output} {1e3 * outcome.delay:.1f} ps, over {1 + DELAY_MARGIN:g} x "
                       f"{1e3 * reference[outcome.output]:.1f} ps")
    if outcome.master_left is not None and outcome.master_left >= LOW_LEVEL * vdd:
        reasons.append(f"master at {outcome.master_left:.3f} V when CLK falls")
    if outcome.master_split is not None and outcome.master_split >= LOW_LEVEL * vdd:
        reasons.append(f"M and M_N {outcome.master_split:.3f} V apart as CLK starts to fall")
    outcome.passed = not reasons
    outcome.reason = "; ".join(reasons)
    return outcome


def judge_copy(time, waves, copy, vdd, reference):
    outcomes = []
    for stage in stages(copy):
        for cycle in range(stage.first_judged, copy.cycles):
            outcomes.append(judge(time, waves, copy, stage, cycle, vdd, reference))
    return outcomes


# SEARCH
@dataclass
class Boundary:
    figure: float           # the least passing offset above the first fail
    failed: float           # the first failing offset below it
    non_monotone: list      # passing offsets below the first fail


def boundary(points, what):
    """points: (offset, passed), a larger offset being the safer side. The figure is the last pass
    before the first fail, walking from the safe side."""
    if not points:
        raise BenchError(f"{what}: no points")
    if any(not isinstance(passed, bool) or isinstance(offset, bool) or not isinstance(offset, (int, float))
           or not math.isfinite(offset) for offset, passed in points):
        raise BenchError(f"{what}: a point is not an offset and a verdict")
    ordered = sorted(points, key=lambda point: -point[0])
    if not any(passed for _, passed in ordered):
        raise BenchError(f"{what}: no offset from {ordered[-1][0]:.4f} to {ordered[0][0]:.4f} ns passes")
    if all(passed for _, passed in ordered):
        raise BenchError(f"{what}: every offset from {ordered[-1][0]:.4f} to {ordered[0][0]:.4f} ns passes, "
                         "so the range holds no boundary")
    if not ordered[0][1]:
        raise BenchError(f"{what}: the safest offset, {ordered[0][0]:.4f} ns, fails")
    first_fail = next(index for index, (_, passed) in enumerate(ordered) if not passed)
    return Boundary(ordered[first_fail - 1][0], ordered[first_fail][0],
                    [offset for offset, passed in ordered[first_fail:] if passed])


def refinement(tried, brackets, count=REFINE):
    """Parameters of the refining copies: count evenly spaced inside the span of the brackets, each
    the parameters of a search's last pass and first fail, leaving out those already tried. Rails
    whose boundaries lie in different coarse steps share one span, so the run keeps count copies."""
    if not brackets:
        return []
    ends = [value for bracket in brackets for value in bracket]
    low, high = min(ends), max(ends)
    found = {round(low + (high - low) * index / (count + 1), 6) for index in range(1, count + 1)}
    return sorted(found - {round(value, 6) for value in tried})


# RUNS
class Runner:
    """Runs decks on a shared pool and keeps the CPU seconds of each."""

    def __init__(self, pool, out, corner, netlists):
        self.pool, self.out, self.corner, self.netlists = pool, Path(out), corner, netlists
        self.seconds = {}
        self.lock = threading.Lock()

    def submit(self, name, copies):
        text, vectors = bench_deck(self.corner, self.netlists, copies)
        return self.pool.submit(self.run, name, text, vectors, copies)

    def run(self, name, text, vectors, copies):
        try:
            data, seconds = simulate(self.out / name, text)
        except CharacteriseError as error:
            raise BenchError(str(error)) from None
        with self.lock:
            self.seconds[name] = seconds
        print(f"{self.corner['name']} {name}: {len(copies)} copies, {seconds:.1f} s", flush=True)
        time_ns, waves = measure.read_data(data, vectors)
        return time_ns, waves


def judged(result, copies, vdd, reference):
    time_ns, waves = result
    return {copy.name: judge_copy(time_ns, waves, copy, vdd, reference) for copy in copies}


def delays(outcomes, what):
    found = {}
    for outcome in outcomes:
        if not outcome.passed:
            raise BenchError(f"{what}: cycle {outcome.cycle} is {outcome.reason}")
        found[outcome.output] = max(found.get(outcome.output, 0.0), outcome.delay)
    if set(found) != {"Q", "Q_N"}:
        raise BenchError(f"{what}: no delay of {' and '.join(sorted({'Q', 'Q_N'} - set(found)))}")
    return found


def rail_points(copies, outcomes, rail, figure):
    """One point per copy: its offset is the least safe of the rail's cycles, and it passes only if
    each of them passes."""
    points = []
    for copy in copies:
        found = outcomes[copy.name]
        mine = [getattr(outcome, figure) for outcome in found if outcome.rail == rail]
        if not mine or any(value is None for value in mine):
            raise BenchError(f"copy {copy.name}: no {figure} of rail {rail}")
        points.append((min(mine), all(outcome.passed for outcome in found if outcome.rail == rail), copy.parameter))
    return points


def clock_points(copies, outcomes):
    """One point per clock time: it passes only if every copy at that time passes."""
    verdicts = {}
    for copy in copies:
        verdicts.setdefault(copy.parameter, []).append(all(outcome.passed for outcome in outcomes[copy.name]))
    return [(parameter, all(found), parameter) for parameter, found in verdicts.items()]


def search(kind, copies, outcomes, rails=("D", "D_N")):
    """Per rail for setup and hold (offsets measured on D), or one search on the nominal clock time."""
    figure = {"setup": "setup", "hold": "hold"}.get(kind)
    found = {}
    for rail in (rails if figure else (None,)):
        points = rail_points(copies, outcomes, rail, figure) if figure else clock_points(copies, outcomes)
        what = f"{kind} {rail}" if rail else kind
        result = boundary([(offset, passed) for offset, passed, _ in points], what)
        parameters = {offset: parameter for offset, _, parameter in points}
        for failed in (copy for copy in copies if copy.parameter == parameters[result.failed]):
            if any(outcome.reason.startswith(NO_DATA) for outcome in outcomes[failed.name]):
                raise BenchError(f"{what}: the driver, not the flip-flop, fails at copy {failed.name} "
                                 f"({failed.label}), next to the boundary")
        found[rail] = (result, parameters[result.figure], parameters[result.failed], points)
    return found


# ONE CORNER
@dataclass
class Sweep:
    kind: str
    copies: list = field(default_factory=list)
    outcomes: dict = field(default_factory=dict)
    found: dict = field(default_factory=dict)

    def add(self, copies, outcomes):
        self.copies += copies
        self.outcomes.update(outcomes)


def refine_parameters(tried, found):
    return refinement(tried, [(passed_at, failed_at) for _, passed_at, failed_at, _ in found.values()])


def scaled(factors, reference):
    unit = max(reference.values())
    return tuple(round(factor * unit, 4) for factor in factors)


def run_sweep(runner, kind, grid, reference, low_time=None, known=None, least=None):
    """Coarse run, then one refining run around each rail's boundary. known holds copies already
    simulated, with their outcomes, that join the coarse points."""
    vdd, unit = runner.corner["vdd"], max(reference.values())
    sweep = Sweep(kind)
    if known:
        sweep.add(*known)
    coarse = sweep_copies(kind, grid, unit, low_time, least)
    sweep.add(coarse, judged(runner.submit(f"{kind}_coarse", coarse).result(), coarse, vdd, reference))
    parameters = refine_parameters([copy.parameter for copy in sweep.copies],
                                   search(kind, sweep.copies, sweep.outcomes))
    finer = sweep_copies(kind, parameters, unit, low_time, least)
    for copy in finer:
        copy.name = copy.name.replace(kind, f"{kind}_fine", 1)
    if finer:
        sweep.add(finer, judged(runner.submit(f"{kind}_fine", finer).result(), finer, vdd, reference))
    sweep.found = search(kind, sweep.copies, sweep.outcomes)
    return sweep


def least_low_copy(low, unit):
    """The low-time copy at the least low time, as the setup sweep's safest copy."""
    least = low.found[None][0].figure
    copy = next(copy for copy in low.copies if copy.parameter == least)
    safest = SETUP_AHEAD[-1] * unit
    again = setup_copy(copy.name, safest, least, safest)
    if (again.high, again.low, again.lead, again.driver_high) != (copy.high, copy.low, copy.lead, copy.driver_high):
        raise BenchError(f"copy {copy.name} is not the setup sweep's safest copy")
    return least, ([again], {copy.name: low.outcomes[copy.name]})


def reference_delays(outcomes):
    return delays([outcome for outcome in outcomes if outcome.cycle in REFERENCE_CYCLES], "the late copy's reference "
                  f"cycles {' and '.join(map(str, REFERENCE_CYCLES))}")


def check_phases(high, low):
    """The other phase of every high-time, low-time and setup copy must be at least its least time, which
    holds when PULSE_PERIOD is at least both least times together."""
    if PULSE_PERIOD < high + low:
        raise BenchError(f"the least high and low times together, {high + low:.4g} ns, are over the "
                         f"{PULSE_PERIOD:g} ns period of the pulse-width and setup copies, so some of them ran "
                         "with their other phase under its least time")


def least_period(runner, high, low, reference):
    """The least period and the copies of both least times together; the period sweep, or None
    where every one of those copies passes and the least period is the sum of the least times."""
    vdd = runner.corner["vdd"]
    copies = together_copies(high, low)
    together = Sweep("together")
    together.add(copies, judged(runner.submit("together", copies).result(), copies, vdd, reference))
    if all(outcome.passed for found in together.outcomes.values() for outcome in found):
        return round(high + low, 6), together, None
    grid = tuple(round(step * (high + low), 4) for step in PERIOD_STEPS)
    period = run_sweep(runner, "period", grid, reference, known=(together.copies, together.outcomes),
                       least=(high, low))
    return period.found[None][0].figure, together, period


def bench_corner(runner):
    """Every figure of one corner. The late-D copy, which holds the reference cycles, and the chain
    run first; then the low and hold sweeps; the setup and high sweeps wait for the least low time,
    and both least times run together once the high sweep is done."""
    vdd = runner.corner["vdd"]
    late, chain = late_copy(), chain_copy()
    late_future, chain_future = runner.submit("late", [late]), runner.submit("chain", [chain])
    late_run = late_future.result()
    reference = reference_delays(judged(late_run, [late], vdd, None)[late.name])
    late_outcomes = judged(late_run, [late], vdd, reference)[late.name]
    unit = max(reference.values())
    with ThreadPoolExecutor(max_workers=2) as steps:
        hold = steps.submit(run_sweep, runner, "hold", scaled(HOLD_LAGS, reference), reference)
        low = run_sweep(runner, "low", scaled(LOW_TIMES, reference), reference)
        low_time, known = least_low_copy(low, unit)
        setup = steps.submit(run_sweep, runner, "setup", scaled(SETUP_AHEAD[:-1], reference), reference, low_time,
                             known)
        high = run_sweep(runner, "high", scaled(HIGH_TIMES, reference), reference, low_time)
        high_time = high.found[None][0].figure
        check_phases(high_time, low_time)
        period, together, swept = least_period(runner, high_time, low_time, reference)
        results = {"setup": setup.result(), "hold": hold.result(), "low": low, "high": high}
    if swept:
        results["period"] = swept
    chain_outcomes = judged(chain_future.result(), [chain], vdd, reference)[chain.name]
    return {"reference": reference, "sweeps": results, "low_time": low_time, "high_time": high_time,
            "min_period": period, "together": together, "late": late_outcomes, "chain": chain_outcomes}


# LIBERTY
NUMBER = re.compile(r"^[-+]?(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?$")
TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
CAPACITANCE_UNITS = {"pf": 1.0, "ff": 0.001}
# Each constraint entry: pin, timing type, table, and the bench figure it carries. A falling D, read
# as one rail, is the value 0 arriving on D_N; pin D_N mirrors pin D.
CONSTRAINTS = (
    ("D", "setup_falling", "rise_constraint", ("setup", "D", "rise")),
    ("D", "setup_falling", "fall_constraint", ("setup", "D_N", "rise")),
    ("D", "hold_falling", "fall_constraint", ("hold", "D", "fall")),
    ("D", "hold_falling", "rise_constraint", ("hold", "D_N", "fall")),
    ("D_N", "setup_falling", "rise_constraint", ("setup", "D_N", "rise")),
    ("D_N", "setup_falling", "fall_constraint", ("setup", "D", "rise")),
    ("D_N", "hold_falling", "fall_constraint", ("hold", "D_N", "fall")),
    ("D_N", "hold_falling", "rise_constraint", ("hold", "D", "fall")),
)
CLOCK_LIMITS = (("min_pulse_width_high", ("min_pulse_width", "high")),
                ("min_pulse_width_low", ("min_pulse_width", "low")),
                ("min_period", ("min_period",)))
LIBERTY_SLACK = 0.001


class LibertyReadError(BenchError):
    pass


# The Liberty is read with the Verilog writer's reader; its errors become the bench's.
def read_liberty(text):
    """The library group of a Liberty text."""
    try:
        return verilog.parse_liberty(text)
    except verilog.VerilogError as error:
        raise LibertyReadError(str(error)) from None


def attribute(group, name):
    try:
        return group.value(name)
    except verilog.VerilogError as error:
        raise LibertyReadError(str(error)) from None


def named(group, kind, argument=None):
    return [child for child in group.groups
            if child.kind == kind and (argument is None or child.names[:1] == [argument])]


def printed_number(text, where):
    """A number as printed and half a unit of its last printed digit."""
    match = NUMBER.match(text.strip())
    if not match or not (match.group(1) or match.group(2)):
        raise LibertyReadError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LibertyReadError(f"{where}: '{text}' is not a number")
    digits = len(match.group(2) or "")
    exponent = int(match.group(3) or 0)
    return value, 0.5 * 10.0 ** (exponent - digits)


def table_numbers(group, where):
    values = attribute(group, "values")
    if not isinstance(values, list) or not values:
        raise LibertyReadError(f"{where}: no values")
    return [printed_number(item, where) for row in values for item in row.split(",")]


def unit_scale(library):
    unit = attribute(library, "time_unit")
    if not isinstance(unit, str) or unit.strip().lower() not in TIME_UNITS:
        raise LibertyReadError(f"time_unit '{unit}' is not one of {', '.join(TIME_UNITS)}")
    return TIME_UNITS[unit.strip().lower()]


def cell_group(library, cell=CELL):
    found = named(library, "cell", cell)
    if len(found) != 1:
        raise LibertyReadError(f"{len(found)} cell groups named {cell}")
    return found[0]


def pin_group(cell, pin):
    found = named(cell, "pin", pin)
    if len(found) != 1:
        raise LibertyReadError(f"{cell.names[0]}: {len(found)} pin groups named {pin}")
    return found[0]


def constraint_tables(pin, timing_type, table, related="CLK"):
    found = []
    for timing in named(pin, "timing"):
        if attribute(timing, "timing_type") == timing_type and attribute(timing, "related_pin") == related:
            found += named(timing, table)
    return found


def figure_of(result, path):
    value = result
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise BenchError(f"the bench's results lack {'.'.join(path)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"the bench's {'.'.join(path)} is not a number")
    return float(value)


def compare(where, printed, bench):
    """A line if a printed constraint is under the bench's figure or over it by more than
    LIBERTY_SLACK, beyond half a unit of its last printed digit."""
    value, half = printed
    if value < bench - half - 1e-12:
        return f"{where}: {value:g} ns is under the bench's {bench:.6g} ns"
    if value > bench + LIBERTY_SLACK + half + 1e-12:
        return f"{where}: {value:g} ns is over the bench's {bench:.6g} ns by more than {1e3 * LIBERTY_SLACK:g} ps"
    return None


def liberty_disagreements(library, result):
    """Lines, one per disagreement, between a Liberty's sabl_dff_1 constraints and the bench's figures."""
    lines = []
    scale = unit_scale(library)
    cell = cell_group(library)
    for pin_name, timing_type, table, path in CONSTRAINTS:
        where = f"{CELL} pin {pin_name} {timing_type} {table}"
        try:
            tables = constraint_tables(pin_group(cell, pin_name), timing_type, table)
            if len(tables) != 1:
                raise LibertyReadError(f"{len(tables)} tables")
            for value, half in table_numbers(tables[0], where):
                line = compare(where, (value * scale, half * scale), figure_of(result, path))
                if line:
                    lines.append(line)
                    break
        except BenchError as error:
            lines.append(f"{where}: {error}" if not str(error).startswith(where) else str(error))
    for name, path in CLOCK_LIMITS:
        where = f"{CELL} pin CLK {name}"
        try:
            text = attribute(pin_group(cell, "CLK"), name)
            if not isinstance(text, str):
                raise LibertyReadError("missing")
            value, half = printed_number(text, where)
            line = compare(where, (value * scale, half * scale), figure_of(result, path))
            if line:
                lines.append(line)
        except BenchError as error:
            lines.append(f"{where}: {error}" if not str(error).startswith(where) else str(error))
    return lines


# CHAIN HOLD SLACK FROM LIBERTY
def number_list(value, where):
    if not isinstance(value, list) or len(value) != 1:
        raise LibertyReadError(f"{where}: not one quoted list")
    return [printed_number(item, where)[0] for item in value[0].split(",")]


def interpolate(index, value):
    """Position of value in a rising index: the lower entry and the fraction towards the next, past
    either end along the end segment."""
    if len(index) < 2:
        return 0, 0.0
    lower = max(0, min(len(index) - 2, sum(1 for entry in index[1:-1] if entry <= value)))
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def table_value(library, table, slew, load, where):
    """A delay table at one input slew and load, as timing analysis reads it."""
    rows = attribute(table, "values")
    if not isinstance(rows, list) or not rows:
        raise LibertyReadError(f"{where}: no values")
    matrix = [[printed_number(item, where)[0] for item in row.split(",")] for row in rows]
    if table.names in ([], ["scalar"]):
        if len(matrix) != 1 or len(matrix[0]) != 1:
            raise LibertyReadError(f"{where}: a scalar table with more than one value")
        return matrix[0][0]
    templates = named(library, "lu_table_template", table.names[0])
    if len(templates) != 1:
        raise LibertyReadError(f"{where}: {len(templates)} templates named {table.names[0]}")
    template = templates[0]
    variables = [attribute(template, f"variable_{axis}") for axis in (1, 2)]
    indices = [number_list(attribute(table, f"index_{axis}") or attribute(template, f"index_{axis}"), where)
               for axis in (1, 2)]
    wanted = {"input_net_transition": slew, "total_output_net_capacitance": load}
    if sorted(variables) != sorted(wanted):
        raise LibertyReadError(f"{where}: template variables {variables}")
    if len(matrix) != len(indices[0]) or any(len(row) != len(indices[1]) for row in matrix):
        raise LibertyReadError(f"{where}: the values are not {len(indices[0])} by {len(indices[1])}")
    for index in indices:
        if any(after <= before for before, after in zip(index, index[1:])):
            raise LibertyReadError(f"{where}: an index does not rise")
    (row, first), (column, second) = [interpolate(index, wanted[variable])
                                      for index, variable in zip(indices, variables)]

    def entry(down, right):
        return matrix[min(row + down, len(matrix) - 1)][min(column + right, len(matrix[0]) - 1)]

    return ((1 - first) * (1 - second) * entry(0, 0) + first * (1 - second) * entry(1, 0) +
            (1 - first) * second * entry(0, 1) + first * second * entry(1, 1))


def capacitance_scale(library):
    unit = attribute(library, "capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or unit[1].strip().lower() not in CAPACITANCE_UNITS:
        raise LibertyReadError(f"capacitive_load_unit {unit} is not in pF or fF")
    return printed_number(unit[0], "capacitive_load_unit")[0] * CAPACITANCE_UNITS[unit[1].strip().lower()]


def returning_delay(library, cell, output, load, where):
    """The earliest CLK-falling return of an output to the spacer: the least cell_fall over its CLK arcs."""
    found = []
    for timing in named(pin_group(cell, output), "timing"):
        if attribute(timing, "related_pin") == "CLK":
            found += [table_value(library, table, CLOCK_SLEW, load, where) for table in named(timing, "cell_fall")]
    if not found:
        raise LibertyReadError(f"{where}: no cell_fall from CLK")
    return min(found)


def liberty_holds(library):
    """hold_falling fall_constraint of pins D and D_N, the largest entry of each table."""
    scale, cell, holds = unit_scale(library), cell_group(library), {}
    for rail in ("D", "D_N"):
        where = f"{CELL} pin {rail} hold_falling fall_constraint"
        tables = constraint_tables(pin_group(cell, rail), "hold_falling", "fall_constraint")
        if len(tables) != 1:
            raise LibertyReadError(f"{where}: {len(tables)} tables")
        holds[rail] = max(value for value, _ in table_numbers(tables[0], where)) * scale
    return holds


def chain_slack(library, holds, captured):
    """Per rail of the chain's second flip-flop: the first one's CLK-falling return at the second one's
    pin load, less CHAIN_SKEW, less the second one's hold; and whether its sign agrees with the
    simulation (captured or not)."""
    scale, loads = unit_scale(library), capacitance_scale(library)
    cell = cell_group(library)
    found = {}
    for rail, output in (("D", "Q"), ("D_N", "Q_N")):
        where = f"{CELL} pin {output} from CLK"
        pin = pin_group(cell, rail)
        text = attribute(pin, "fall_capacitance") or attribute(pin, "capacitance")
        if not isinstance(text, str):
            raise LibertyReadError(f"{CELL} pin {rail}: no capacitance")
        load = printed_number(text, f"{CELL} pin {rail} capacitance")[0] * loads
        delay = returning_delay(library, cell, output, load, where) * scale
        slack = delay - CHAIN_SKEW - holds[rail]
        found[rail] = {"returning_delay": delay, "load": load, "hold": holds[rail], "slack": slack,
                       "captured": captured[rail], "agrees": (slack >= 0) == captured[rail]}
    return found


# VERDICTS
def late_verdict(outcomes, vdd):
    """The late-D copy: its normal cycles pass, the absent D leaves both outputs at the spacer, and a
    late D gives the spacer or the right value, never the wrong one. A late D may leave the right
    rail part of the way up; the other rail must stay under LOW_LEVEL."""
    problems, cycles = [], []
    normal = set(REFERENCE_CYCLES) | {ABSENT_CYCLE + 1}
    for outcome in outcomes:
        entry = {"cycle": outcome.cycle, "value": outcome.value, "result": outcome.result,
                 "arrival_before_rise": outcome.ahead, "delay": outcome.delay, "peak": outcome.peak}
        if outcome.cycle in normal:
            entry["kind"] = "normal"
            if not outcome.passed:
                problems.append(f"normal cycle {outcome.cycle}: {outcome.reason}")
        elif outcome.cycle == ABSENT_CYCLE:
            entry["kind"] = "absent"
            if outcome.result != "spacer":
                problems.append(f"cycle {outcome.cycle}, D at the spacer: the outputs are {outcome.result}")
        else:
            entry["kind"] = "late"
            if outcome.result == "wrong" or outcome.other_peak >= LOW_LEVEL * vdd:
                problems.append(f"late cycle {outcome.cycle}: the other rail reaches {outcome.other_peak:.3f} V "
                                f"with D arriving {1e3 * outcome.ahead:.0f} ps before CLK rises")
        cycles.append(entry)
    return {"passed": not problems, "problems": problems, "cycles": cycles}


def chain_verdict(outcomes, name):
    first = [outcome for outcome in outcomes if outcome.instance == name]
    second = [outcome for outcome in outcomes if outcome.instance != name]
    problems = [f"first flip-flop, cycle {outcome.cycle}: {outcome.reason}" for outcome in first if not outcome.passed]
    captured = {}
    for rail in ("D", "D_N"):
        mine = [outcome for outcome in second if outcome.rail == rail]
        if not mine:
            raise BenchError(f"the chain has no cycle of rail {rail}")
        captured[rail] = all(outcome.passed for outcome in mine)
    returns = {}
    for outcome in first:
        if outcome.returned is not None:
            returns[outcome.output] = min(returns.get(outcome.output, math.inf), outcome.returned)
    return {"skew": CHAIN_SKEW, "captured": captured, "problems": problems, "simulated_return": returns,
            "cycles": [{"cycle": outcome.cycle, "value": outcome.value, "result": outcome.result,
                        "reason": outcome.reason} for outcome in second]}


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, numpy.generic):
        return value.item()
    return value


# RESULTS OF ONE CORNER
def search_record(sweep, rail):
    found, passed_at, failed_at, points = sweep.found[rail]
    return {"figure": found.figure, "first_fail": found.failed, "non_monotone": found.non_monotone,
            "points": [{"offset": offset, "passed": passed, "parameter": parameter}
                       for offset, passed, parameter in sorted(points)]}


def copy_records(sweep):
    """Every copy of a sweep with what each of its cycles did, so that a wrong value is on record."""
    return [{"copy": copy.name, "label": copy.label, "parameter": copy.parameter,
             "cycles": [{"cycle": outcome.cycle, "rail": outcome.rail, "result": outcome.result,
                         "passed": outcome.passed, "reason": outcome.reason, "setup": outcome.setup,
                         "hold": outcome.hold, "delay": outcome.delay, "master_split": outcome.master_split}
                        for outcome in sweep.outcomes[copy.name]]}
            for copy in sweep.copies]


def conditions(corner, found, netlists):
    reference = found["reference"]
    arrivals = [outcome for outcome in found["late"] if outcome.cycle in REFERENCE_CYCLES]
    return {
        "criterion": "a cycle passes when the rail of the captured value rises through 90 % of VDD in the "
                     "following CLK-high phase (from the start of CLK's rising ramp to CLK's next 50 % fall), "
                     "the other rail stays below 10 % of VDD there, and CLK-to-output (CLK 50 % rise to output "
                     f"50 % rise) is at most {100 * DELAY_MARGIN:g} % over the reference delay; pulse-width, "
                     "period and setup copies also need M and M_N below 10 % of VDD at CLK's 50 % fall after the "
                     "high phase, and less than 10 % of VDD apart at the start of CLK's falling ramp",
        "reference": f"cycles 1 and 2 of the late-D copy: CLK high {LONG_HIGH:g} ns and low {LONG_LOW:g} ns, "
                     f"D arriving {1e3 * min(outcome.setup for outcome in arrivals):.0f} ps before CLK falls and "
                     f"returning {1e3 * min(outcome.hold for outcome in arrivals):.0f} ps after; Q "
                     f"{1e3 * reference['Q']:.1f} ps, Q_N {1e3 * reference['Q_N']:.1f} ps",
        "drive": f"D pair from an extracted {DRIVER_GATE} (B held at 0) through {DRIVER_BUFFER}, whose outputs "
                 f"carry only the flip-flop's D and D_N; the XOR's clock sets the data offset and its RZ sources "
                 f"follow that clock's edges by {1e3 * SOURCE_DELAY:g} ps",
        "load": f"{LOAD_GATES} {LOAD_CELL} inputs on Q and on Q_N; in the chain the first flip-flop drives the "
                "second one's D pair alone",
        "clock": f"CLK and driver clock slews {1e3 * CLOCK_SLEW:g} ps (20 to 80 %); times between 50 % points; "
                 f"every copy has its own VDD at {corner['vdd']:g} V; data {', '.join(map(str, SWEEP_VALUES))} in "
                 f"the setup, hold and low-time copies and {', '.join(map(str, HISTORY))} where the driver "
                 "is on CLK or D is centred on the falling edge, the first cycle a warm-up",
        "setup": f"CLK low for the least low time, {found['low_time']:.4g} ns, high "
                 f"{PULSE_PERIOD - found['low_time']:.4g} ns; the driver clock is CLK shifted, so D returns "
                 "late; a D that arrives after CLK falls is still captured while CLK is low, so the figure "
                 "holds for every low time at or above the least one",
        "hold": f"CLK high {LONG_HIGH:g} ns, low {HOLD_LOW:g} ns; the driver clock is CLK shifted, so D arrives "
                "early",
        "min_pulse_width_high": f"driver on CLK; CLK low for the rest of a {PULSE_PERIOD:g} ns period, and "
                                "for the least low time",
        "min_pulse_width_low": f"period {PULSE_PERIOD:g} ns, CLK high the rest; D from the setup sweep's safest "
                               "copy, so the least low time is the setup sweep's starting point",
        "min_period": f"CLK high {found['high_time']:.4g} ns and low {found['low_time']:.4g} ns together, driver on "
                      "CLK and D centred on the falling edge; "
                      + ("every copy passed, so the least period is their sum" if "period" not in found["sweeps"]
                         else "a copy failed, so the period was swept with one phase at its least and the other "
                              "taking the rest, each way round, driver on CLK"),
        "late_d": f"CLK high {LONG_HIGH:g} ns and low {LONG_LOW:g} ns; cycle {ABSENT_CYCLE} has no D, later cycles' "
                  f"driver clock rises {', '.join(f'{1e3 * ahead:.0f}' for ahead in LATE_AHEAD)} ps before CLK rises",
        "chain": f"second flip-flop's CLK {1e3 * CHAIN_SKEW:.0f} ps after the first one's, data 0, 1, 0, 1",
        "netlists": {cell: str(path) for cell, path in netlists.items()},
    }


def corner_result(corner, found, netlists):
    """The JSON record of one corner and the problems that fail the run. The chain's hold slack is taken
    from the Liberty in --check-liberty, once the Liberty holds this run's figures."""
    sweeps = found["sweeps"]
    result = {
        "generator": GENERATOR,
        "cell": CELL,
        "corner": {key: corner[key] for key in ("name", "process", "vdd", "temp")},
        "setup": {rail: {"rise": sweeps["setup"].found[rail][0].figure} for rail in ("D", "D_N")},
        "hold": {rail: {"fall": sweeps["hold"].found[rail][0].figure} for rail in ("D", "D_N")},
        "min_pulse_width": {"high": sweeps["high"].found[None][0].figure, "low": sweeps["low"].found[None][0].figure},
        "min_period": found["min_period"],
        "reference_delay": found["reference"],
        "searches": {"setup": {rail: search_record(sweeps["setup"], rail) for rail in ("D", "D_N")},
                     "hold": {rail: search_record(sweeps["hold"], rail) for rail in ("D", "D_N")},
                     "min_pulse_width_high": search_record(sweeps["high"], None),
                     "min_pulse_width_low": search_record(sweeps["low"], None)},
        "together": {"passed": "period" not in sweeps,
                     "copies": copy_records(found["together"])},
        "copies": {kind: copy_records(sweep) for kind, sweep in sweeps.items()},
        "late_d": late_verdict(found["late"], corner["vdd"]),
        "chain": chain_verdict(found["chain"], chain_copy().name),
        "conditions": conditions(corner, found, netlists),
    }
    if "period" in sweeps:
        result["searches"]["min_period"] = search_record(sweeps["period"], None)
    wrong = {kind: [record["label"] for record in records
                    if any(cycle["result"] == "wrong" and not cycle["reason"].startswith(NO_DATA)
                           for cycle in record["cycles"])]
             for kind, records in dict(result["copies"], together=result["together"]["copies"]).items()}
    result["wrong_values"] = {kind: labels for kind, labels in wrong.items() if labels}
    problems = [f"late D: {line}" for line in result["late_d"]["problems"]]
    problems += [f"chain: {line}" for line in result["chain"]["problems"]]
    for kind, records in result["searches"].items():
        for rail, record in (records.items() if "figure" not in records else [(None, records)]):
            if record["non_monotone"]:
                result.setdefault("non_monotone", []).append(
                    f"{kind}{' ' + rail if rail else ''}: passes at {', '.join(f'{value:.4f}' for value in record['non_monotone'])} "
                    f"ns below the first fail at {record['first_fail']:.4f} ns")
    result["chain"]["passed"] = not [line for line in problems if line.startswith("chain")]
    return plain(result), problems


def ps(value):
    return "none" if value is None else f"{1e3 * value:.1f} ps"


def relative(offset, edge, before=True):
    """An offset as a time before (or after) a CLK edge, e.g. '61.7 ps after CLK falls'."""
    earlier = (offset >= 0) == before
    return f"{ps(abs(offset))} {'before' if earlier else 'after'} CLK {edge}"


def report(result, problems, seconds):
    corner, given = result["corner"], result["conditions"]
    searches = result["searches"]
    lines = [f"{CELL} at {corner['name']} (mos_{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)",
             f"  netlists: {', '.join(given['netlists'].values())}"]
    lines += [f"  {key}: {given[key]}" for key in ("criterion", "drive", "load", "clock", "reference")]
    lines.append(f"  setup ({given['setup']}):")
    for rail in ("D", "D_N"):
        record = searches["setup"][rail]
        lines.append(f"    {rail} rise: setup {ps(record['figure'])}, the rail may leave the spacer until "
                     f"{relative(record['figure'], 'falls')} (first fail {ps(record['first_fail'])})")
    lines.append(f"  hold ({given['hold']}):")
    for rail in ("D", "D_N"):
        record = searches["hold"][rail]
        lines.append(f"    {rail} fall: hold {ps(record['figure'])}, the rail may return from "
                     f"{relative(record['figure'], 'falls', before=False)} (first fail {ps(record['first_fail'])})")
    for key, name in (("high", "min_pulse_width_high"), ("low", "min_pulse_width_low")):
        record = searches[name]
        lines.append(f"  least CLK {key} time {ps(record['figure'])} (first fail {ps(record['first_fail'])}; "
                     f"{given[name]})")
    swept = searches.get("min_period")
    lines.append(f"  least CLK period {ps(result['min_period'])}"
                 + (f" (first fail {ps(swept['first_fail'])})" if swept else "") + f" ({given['min_period']})")
    lines += [f"  non-monotone: {line}" for line in result.get("non_monotone", [])]
    lines += [f"  wrong value in a failing {kind} copy: {label}" for kind, labels in result["wrong_values"].items()
              for label in labels]
    late = result["late_d"]
    lines.append(f"  late D ({given['late_d']}): {'never a wrong value' if late['passed'] else 'FAILS'}")
    for entry in late["cycles"]:
        arrival = "" if entry["arrival_before_rise"] is None else \
            f", D {relative(entry['arrival_before_rise'], 'rises')}"
        delay = "" if entry["delay"] is None else f", CLK-to-output {ps(entry['delay'])}"
        lines.append(f"    cycle {entry['cycle']} ({entry['kind']}, value {entry['value']}{arrival}): "
                     f"{entry['result']}{delay}, highest output {entry['peak']:.2f} V")
    chain = result["chain"]
    returns = ", ".join(f"{output} {ps(value)}" for output, value in chain["simulated_return"].items())
    lines.append(f"  chain ({given['chain']}): second flip-flop captures D {'yes' if chain['captured']['D'] else 'no'}, "
                 f"D_N {'yes' if chain['captured']['D_N'] else 'no'}; the first one's outputs return {returns} after "
                 "CLK falls")
    lines.append(f"  ngspice: {len(seconds)} runs, {sum(seconds.values()):.1f} s, one thread each")
    lines += [f"  FAIL {line}" for line in problems]
    return "\n".join(lines)


# COMMAND
def corner_netlists(folder):
    paths = {cell: Path(folder) / f"{cell}.spice" for cell in BENCH_CELLS}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise BenchError(f"no such file: {', '.join(missing)}")
    return paths


def run_corner(corner, pool, args):
    """Runs one corner, writes its JSON when every figure was found, and returns the problems."""
    path = Path(args.out) / CELL / f"{corner['name']}.json"
    try:
        netlists = corner_netlists(args.netlists)
        runner = Runner(pool, Path(args.out) / CELL / corner["name"], corner, netlists)
        found = bench_corner(runner)
        result, problems = corner_result(corner, found, netlists)
    except (BenchError, measure.MeasureError, OSError) as error:
        path.unlink(missing_ok=True)
        return [f"{corner['name']}: {error}"]
    result["seconds"] = {name: round(value, 1) for name, value in sorted(runner.seconds.items())}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    print(report(result, problems, runner.seconds), flush=True)
    return [f"{corner['name']}: {line}" for line in problems]


def check_liberty(path, corner_names, out):
    """Lines, one per disagreement between the Liberty and the bench's JSON of its corner."""
    try:
        library = read_liberty(Path(path).read_text())
    except (OSError, LibertyReadError) as error:
        return [f"{path}: {error}"]
    name = library.names[0] if library.names else ""
    named = name[len("sabl_"):] if name.startswith("sabl_") else None
    if not corner_names:
        if named is None:
            return [f"{path}: library {name or '(unnamed)'} names no corner; give --corner"]
        corner_names = [named]
    if len(corner_names) != 1:
        return [f"{path}: one Liberty holds one corner, {len(corner_names)} given"]
    if named is not None and named != corner_names[0]:
        return [f"{path}: library {name} is not at corner {corner_names[0]}"]
    json_path = Path(out) / CELL / f"{corner_names[0]}.json"
    try:
        result = json.loads(json_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        return [f"{json_path}: {error}"]
    if result.get("cell") != CELL or result.get("corner", {}).get("name") != corner_names[0]:
        return [f"{json_path}: not the bench's results for {CELL} at {corner_names[0]}"]
    lines = []
    try:
        lines += liberty_disagreements(library, result)
    except BenchError as error:
        lines.append(str(error))
    try:
        captured = result["chain"]["captured"]
        for rail, entry in chain_slack(library, liberty_holds(library), captured).items():
            print(f"{path}: chain rail {rail}: Liberty return {ps(entry['returning_delay'])} at "
                  f"{1e3 * entry['load']:.2f} fF, less {ps(CHAIN_SKEW)}, less hold {ps(entry['hold'])}: slack "
                  f"{ps(entry['slack'])}; {'captured' if entry['captured'] else 'not captured'} in simulation")
            if not entry["agrees"]:
                lines.append(f"chain rail {rail}: {'' if entry['captured'] else 'not '}captured in simulation, but "
                             f"the Liberty's hold slack is {1e3 * entry['slack']:.1f} ps")
    except (BenchError, KeyError, TypeError) as error:
        lines.append(f"chain: no hold slack: {error}")
    return [f"{path}: {line}" for line in lines]


def main(argv=None):
    all_corners = corners()
    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"Setup, hold, least pulse widths, late D and a "
                                     f"two-flip-flop chain of {CELL} in ngspice")
    parser.add_argument("--corner", action="append", choices=sorted(all_corners))
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice for the flip-flop, "
                        f"{DRIVER_GATE}, {DRIVER_BUFFER} and {LOAD_CELL}")
    parser.add_argument("--out", default="build/flipflop")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once; default: the cores this process may use")
    parser.add_argument("--check-liberty", metavar="LIB", help="compare this Liberty's sabl_dff_1 constraints "
                        "with the bench's JSON instead of simulating")
    args = parser.parse_args(argv)
    if args.check_liberty:
        lines = check_liberty(args.check_liberty, args.corner, args.out)
        for line in lines:
            print(line)
        if not lines:
            print(f"{args.check_liberty}: {CELL} setup, hold, min_pulse_width, min_period and chain slack agree "
                  "with the bench")
        return 1 if lines else 0
    names = args.corner or list(all_corners)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool, \
            ThreadPoolExecutor(max_workers=len(names)) as corner_pool:
        futures = [corner_pool.submit(run_corner, all_corners[name], pool, args) for name in names]
        problems = [line for future in futures for line in future.result()]
    for line in problems:
        print(f"FAIL {line}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
