import math

import numpy

from sabl.characterise import deck


class MeasureError(Exception):
    pass


# WAVEFORMS
def read_data(path, vectors):
    """wrdata output written with one time scale: a header line, then time and one column a vector."""
    with open(path) as handle:
        names = handle.readline().split()
        try:
            rows = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    if len(names) != len(vectors) + 1 or rows.shape[1] != len(vectors) + 1 or len(rows) < 2:
        raise MeasureError(f"{path}: {len(names) - 1} columns named and {rows.shape[1] - 1} written, "
                           f"{len(vectors)} expected")
    if not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path}: a value that is not a number")
    time = rows[:, 0] * 1e9
    return time, {vector: rows[:, index + 1] for index, vector in enumerate(vectors)}


def crossing(time, values, level, rising, after):
    """First time after 'after' (ns) at which the waveform passes level in the given sense."""
    start = numpy.searchsorted(time, after)
    above = values[start:] > level
    steps = numpy.nonzero(above[1:] != above[:-1])[0]
    for step in steps:
        index = start + step
        if above[step + 1] == rising:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = values[index], values[index + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def value_at(time, values, when):
    return float(numpy.interp(when, time, values))


def integral(time, values, begin, end):
    """Trapezoid integral from begin to end (ns), with both ends interpolated; result in value x s."""
    inside = (time > begin) & (time < end)
    t = numpy.concatenate(([begin], time[inside], [end]))
    v = numpy.concatenate(([value_at(time, values, begin)], values[inside], [value_at(time, values, end)]))
    return float(numpy.trapezoid(v, t)) * 1e-9


# EDGES
def edge(time, output, vdd, edge_time, slew, rising, where):
    """Delay (50 % to 50 %) and 20 to 80 % transition of an output edge caused by an input edge."""
    begin = edge_time - deck.ramp(slew) / 2
    middle = crossing(time, output, 0.5 * vdd, rising, begin)
    if middle is None:
        raise MeasureError(f"{where}: the output does not {'rise' if rising else 'fall'} after {edge_time} ns")
    first, last = (deck.SLEW_LOW, deck.SLEW_HIGH) if rising else (deck.SLEW_HIGH, deck.SLEW_LOW)
    t_first = crossing(time, output, first * vdd, rising, begin)
    t_last = crossing(time, output, last * vdd, rising, t_first if t_first is not None else begin)
    if t_first is None or t_last is None:
        raise MeasureError(f"{where}: the output edge after {edge_time} ns does not reach its thresholds")
    return middle - edge_time, t_last - t_first


def supply_energy(time, current, vdd, begin, end):
    """Energy drawn from a supply source in pJ; ngspice counts a source's delivered current as negative."""
    return -vdd * integral(time, current, begin, end) * 1e12


def require_level(time, wave, when, high, vdd, where, what):
    level = value_at(time, wave, when)
    if (level < 0.9 * vdd) if high else (level > 0.1 * vdd):
        raise MeasureError(f"{where}: {what} is at {level:.3f} V at {when:.3f} ns")


# CYCLES
def cycle_figures(cycle, copy, time, waves, vdd, outputs, following):
    """Delays, transitions and energies (ns, pJ) of one measured cycle of an arcs copy; following is
    the 50 % time of the next cycle's first edge, or the end of the run."""
    where = f"copy {copy.name} ({copy.label}), cycle {cycle.index} ({cycle.label})"
    output = waves[f"v({copy.node(cycle.output)})"]
    current = waves[f"i(v{copy.node('vdd')})"]
    others = [waves[f"v({copy.node(other)})"] for other in outputs if other != cycle.output]
    clock_slew = deck.QUIET_SLEW if cycle.kind == "data" else copy.slew
    half = deck.ramp(clock_slew) / 2
    first, second = cycle.edge - half, cycle.second_edge - half
    last = min(following - deck.ramp(copy.slew) / 2, time[-1])
    load_energy = copy.load * vdd * vdd
    figures = {}
    if cycle.kind in ("clock", "data"):
        # An n-type output falls in evaluation and rises in precharge; a p-type output rises in
        # evaluation and falls in predischarge. The window in which it rises leaves out the load.
        evaluation = cycle.evaluation
        returned = "rise" if evaluation == "fall" else "fall"
        rises = evaluation == "rise"
        require_level(time, output, first, not rises, vdd, where, "the output before evaluation")
        figures[f"cell_{evaluation}"], figures[f"{evaluation}_transition"] = edge(
            time, output, vdd, cycle.arrival, copy.slew, rises, where)
        for other in others:
            window = other[(time > first) & (time < second)]
            if (numpy.max(window) > 0.5 * vdd) if rises else (numpy.min(window) < 0.5 * vdd):
                raise MeasureError(f"{where}: the other rail {'rose' if rises else 'fell'} too, "
                                   f"so the stage decided wrongly")
        require_level(time, output, second, rises, vdd, where, "the evaluated output")
        figures[f"{evaluation}_power"] = supply_energy(time, current, vdd, first, second) - \
            (load_energy if rises else 0.0)
        if cycle.kind == "clock" and not cycle.alone:
            figures[f"cell_{returned}"], figures[f"{returned}_transition"] = edge(
                time, output, vdd, cycle.second_edge, copy.slew, not rises, where)
            figures[f"{returned}_power"] = supply_energy(time, current, vdd, second, last) - \
                (0.0 if rises else load_energy)
        return figures
    # static: the related RO rail falls at the first edge and rises at the second
    rises_first = value_at(time, output, first) < 0.5 * vdd
    one, two = ("rise", "fall") if rises_first else ("fall", "rise")
    figures[f"cell_{one}"], figures[f"{one}_transition"] = edge(
        time, output, vdd, cycle.edge, copy.slew, rises_first, where)
    figures[f"cell_{two}"], figures[f"{two}_transition"] = edge(
        time, output, vdd, cycle.second_edge, copy.slew, not rises_first, where)
    figures[f"{one}_power"] = supply_energy(time, current, vdd, first, second) - \
        (load_energy if rises_first else 0.0)
    figures[f"{two}_power"] = supply_energy(time, current, vdd, second, last) - \
        (0.0 if rises_first else load_energy)
    return figures


def leakage_power(copy, time, waves, vdd, inputs, end=deck.STATES_END, window=deck.LEAKAGE_WINDOW):
    """Mean power in pW of every source of the copy over the last window ns before end."""
    begin = end - window
    if time[-1] < end:
        raise MeasureError(f"copy {copy.name} ({copy.label}): the run ends at {time[-1]:.3f} ns, before {end:g} ns")
    power = -vdd * integral(time, waves[f"i(v{copy.node('vdd')})"], begin, end)
    for port in inputs:
        level = copy.start[port]
        for _, new, _ in copy.edges.get(port, []):
            level = new
        power -= level * vdd * integral(time, waves[f"i(v{copy.node(port)})"], begin, end)
    return power / ((end - begin) * 1e-9) * 1e12


def pin_capacitance(copy, time, waves, vdd):
    """Charge over swing in pF for the pin's first move and its move back."""
    current = waves[f"i(v{copy.node(copy.related)})"]
    moves = copy.edges[copy.related]
    figures = {}
    for index, (when, level, slew) in enumerate(moves):
        begin = when - deck.ramp(slew) / 2
        end = moves[index + 1][0] - deck.ramp(moves[index + 1][2]) / 2 if index + 1 < len(moves) \
            else when + (moves[1][0] - moves[0][0])
        charge = -integral(time, current, begin, end)
        figures["rise" if level else "fall"] = abs(charge) / vdd * 1e12
    return figures


def finite(figures, where):
    for key, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{where}: {key} is not a number")
    return figures
