import json
import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from sabl import flipflop, sizing, verilog
from sabl.characterise.__main__ import CharacteriseError, corners
from sabl.flipflop import BenchError, Copy, LibertyReadError, Outcome

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = CASES / "flipflop_typ.lib"
BENCH = CASES / "flipflop_bench.json"
STUBS = CASES / "flipflop_cells.spice"
VDD = 1.2


# WAVEFORMS
def wave(time, edges, start=0.0):
    """Straight ramps (begin, end, new level) from the level before."""
    values = numpy.full_like(time, start)
    level = start
    for begin, end, new in edges:
        inside = (time >= begin) & (time <= end)
        values[inside] = level + (new - level) * (time[inside] - begin) / (end - begin)
        values[time > end] = new
        level = new
    return values


def pulse(middle_up, middle_down, top=VDD, width=0.04):
    return [(middle_up - width / 2, middle_up + width / 2, top), (middle_down - width / 2, middle_down + width / 2, 0.0)]


def small_copy(master=False):
    return Copy("c", "test", 0.8, 0.6, (0, 1), 0.5, 0.8, master=master)


def copy_waves(copy, delay=0.15, q_top=VDD, q_n_peak=0.0, setup=0.3, hold=0.2, master=0.0):
    """Cycle 1 of the test copy samples a 1: D rises 'setup' before CLK falls and falls 'hold' after;
    Q rises 'delay' after CLK rises, Q_N bumps to q_n_peak, M and M_N sit at 'master'."""
    time = numpy.arange(0.0, copy.end, 0.0005)
    sample, rise, end = copy.fall(1), copy.rise(1), copy.fall(2)
    bump = [(rise + 0.1, rise + 0.15, q_n_peak), (rise + 0.2, rise + 0.25, 0.0)] if q_n_peak else []
    return time, {
        "v(q_c)": wave(time, pulse(rise + delay, end + 0.1, q_top)),
        "v(q_n_c)": wave(time, bump),
        "v(d_c)": wave(time, pulse(sample - setup, sample + hold)),
        "v(d_n_c)": numpy.zeros_like(time),
        "v(xc.m)": numpy.full_like(time, master),
        "v(xc.m_n)": numpy.zeros_like(time),
    }


def judge_cycle(copy, reference=None, **shape):
    time, waves = copy_waves(copy, **shape)
    return flipflop.judge(time, waves, copy, flipflop.stages(copy)[0], 1, VDD, reference)


# ONE CYCLE
@pytest.mark.parametrize("q_top, q_n_peak, value, expected", [
    (0.901 * VDD, 0.0, 1, "right"),
    (0.899 * VDD, 0.0, 1, "partial"),
    (VDD, 0.099 * VDD, 1, "right"),
    (VDD, 0.101 * VDD, 1, "partial"),
    (VDD, 0.499 * VDD, 1, "partial"),
    (VDD, 0.501 * VDD, 1, "wrong"),
    (0.099 * VDD, 0.0, 1, "spacer"),
    (0.099 * VDD, 0.0, None, "spacer"),
    (0.101 * VDD, 0.0, None, "partial"),
    (0.501 * VDD, 0.0, None, "wrong"),
])
def test_output_levels_just_past_each_limit(q_top, q_n_peak, value, expected):
    time = numpy.arange(0.0, 2.0, 0.001)
    rails = {"Q": wave(time, [(0.5, 0.55, q_top)]), "Q_N": wave(time, [(0.6, 0.65, q_n_peak), (0.7, 0.75, 0.0)])}
    assert flipflop.levels(rails, time, value, 0.4, 1.5, VDD)[0] == expected


@pytest.mark.parametrize("value, right", [(1, "Q"), (0, "Q_N")])
def test_the_value_picks_the_right_rail(value, right):
    time = numpy.arange(0.0, 2.0, 0.001)
    rails = {"Q": numpy.zeros_like(time), "Q_N": numpy.zeros_like(time)}
    rails[right] = wave(time, [(0.5, 0.6, VDD)])
    result, middle = flipflop.levels(rails, time, value, 0.4, 1.5, VDD)
    assert result == "right" and middle == pytest.approx(0.55, abs=1e-3)
    assert flipflop.levels(rails, time, 1 - value, 0.4, 1.5, VDD)[0] == "wrong"


def test_a_rail_that_rises_after_the_high_phase_is_not_right():
    time = numpy.arange(0.0, 2.0, 0.001)
    rails = {"Q": wave(time, [(1.45, 1.6, VDD)]), "Q_N": numpy.zeros_like(time)}
    assert flipflop.levels(rails, time, 1, 0.4, 1.5, VDD)[0] == "partial"


@pytest.mark.parametrize("scale, passed", [(1.099, True), (1.101, False)])
def test_delay_just_past_ten_percent_over_the_reference(scale, passed):
    reference = {"Q": 0.15, "Q_N": 0.15}
    outcome = judge_cycle(small_copy(), reference, delay=scale * 0.15)
    assert outcome.result == "right"
    assert outcome.delay == pytest.approx(scale * 0.15, abs=2e-4)
    assert outcome.passed is passed


@pytest.mark.parametrize("left, passed", [(0.099 * VDD, True), (0.101 * VDD, False)])
def test_master_just_past_ten_percent_when_clk_falls(left, passed):
    outcome = judge_cycle(small_copy(master=True), master=left)
    assert outcome.master_left == pytest.approx(left)
    assert outcome.passed is passed


@pytest.mark.parametrize("split, passed", [(0.099 * VDD, True), (0.101 * VDD, False)])
@pytest.mark.parametrize("higher", ["v(xc.m)", "v(xc.m_n)"])
def test_master_rails_just_past_ten_percent_apart_before_clk_falls(split, passed, higher):
    # both rails sit under 10 % of VDD when CLK is half way down, as the falling clock leaves them
    copy = small_copy(master=True)
    time, waves = copy_waves(copy)
    before = copy.fall(2) - flipflop.deck.ramp(flipflop.CLOCK_SLEW) / 2
    waves[higher] = wave(time, [(before + 0.001, copy.fall(2), 0.0)], start=split)
    outcome = flipflop.judge(time, waves, copy, flipflop.stages(copy)[0], 1, VDD, None)
    assert outcome.master_left < 0.1 * VDD
    assert outcome.master_split == pytest.approx(split)
    assert outcome.passed is passed
    assert ("apart as CLK starts to fall" in outcome.reason) is not passed


def test_setup_and_hold_are_taken_from_clk_falling():
    outcome = judge_cycle(small_copy(), setup=0.123, hold=0.045)
    assert outcome.rail == "D" and outcome.output == "Q"
    assert outcome.setup == pytest.approx(0.123, abs=1e-3)
    assert outcome.hold == pytest.approx(0.045, abs=1e-3)
    assert outcome.ahead == pytest.approx(0.123 + 0.6, abs=1e-3)


def test_the_rail_that_must_stay_low_is_kept_apart():
    outcome = judge_cycle(small_copy(), q_n_peak=0.3)
    assert outcome.result == "partial"
    assert outcome.other_peak == pytest.approx(0.3) and outcome.peak == pytest.approx(VDD)


def test_a_d_that_never_arrives_fails_the_cycle():
    copy = small_copy()
    time, waves = copy_waves(copy)
    waves["v(d_c)"] = numpy.zeros_like(time)
    outcome = flipflop.judge(time, waves, copy, flipflop.stages(copy)[0], 1, VDD, None)
    assert not outcome.passed and outcome.reason.startswith(flipflop.NO_DATA)


# SEARCH
@pytest.mark.parametrize("order", [1, -1])
def test_a_pass_just_past_the_limit_is_the_figure(order):
    points = [(0.200, True), (0.100, True), (0.099, False), (0.000, False)][::order]
    found = flipflop.boundary(points, "setup D")
    assert (found.figure, found.failed, found.non_monotone) == (0.100, 0.099, [])


@pytest.mark.parametrize("order", [1, -1])
def test_a_negative_figure_in_both_orders(order):
    points = [(-0.030, True), (-0.045, True), (-0.046, False), (-0.2, False)][::order]
    assert flipflop.boundary(points, "setup D").figure == -0.045


@pytest.mark.parametrize("points, message", [
    ([(0.3, False), (0.2, False), (0.1, False)], "no offset"),
    ([(0.3, True), (0.2, True), (0.1, True)], "holds no boundary"),
    ([(0.3, False), (0.2, True), (0.1, False)], "safest offset"),
    ([], "no points"),
    ([(0.3, True), (math.nan, False)], "not an offset"),
    ([(0.3, True), (None, False)], "not an offset"),
    ([(0.3, True), (0.2, "fail")], "not an offset"),
])
def test_a_search_that_never_resolves_fails(points, message):
    with pytest.raises(BenchError, match=message):
        flipflop.boundary(points, "hold D")


@pytest.mark.parametrize("order", [1, -1])
def test_a_pass_after_a_fail_is_reported(order):
    points = [(0.4, True), (0.3, True), (0.2, False), (0.1, True), (0.0, False)][::order]
    found = flipflop.boundary(points, "high")
    assert (found.figure, found.failed, found.non_monotone) == (0.3, 0.2, [0.1])


def test_refinement_spreads_inside_the_bracket():
    assert flipflop.refinement([0.2, 0.3], [(0.3, 0.2)], count=4) == [0.22, 0.24, 0.26, 0.28]


@pytest.mark.parametrize("order", [1, -1])
def test_rails_in_different_steps_share_one_span(order):
    found = flipflop.refinement([0.1, 0.2, 0.3], [(0.2, 0.1), (0.3, 0.2)][::order], count=3)
    assert found == pytest.approx([0.15, 0.25])
    assert flipflop.refinement([], [], count=4) == []


def outcome(copy_name, rail_value, setup, passed, reason=""):
    found = Outcome(copy_name, 1, rail_value, "right" if passed else "spacer", setup=setup, hold=setup)
    found.passed, found.reason = passed, reason
    return found


def test_each_rail_searches_its_own_cycles():
    copies = [Copy(f"s{index}", "", 1.0, 0.4, (0, 1, 0), 0.3, 1.0, parameter=0.1 * index) for index in range(4)]
    outcomes = {
        "s0": [outcome("s0", 1, -0.10, False), outcome("s0", 0, -0.11, False)],
        "s1": [outcome("s1", 1, 0.00, True), outcome("s1", 0, -0.01, False)],
        "s2": [outcome("s2", 1, 0.10, True), outcome("s2", 0, 0.09, True)],
        "s3": [outcome("s3", 1, 0.20, True), outcome("s3", 0, 0.19, True)],
    }
    found = flipflop.search("setup", copies, outcomes)
    assert found["D"][0].figure == 0.00 and found["D"][1:3] == (0.1, 0.0)
    assert found["D_N"][0].figure == 0.09 and found["D_N"][1:3] == (0.2, 0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_safe_cycle_of_a_rail_sets_its_offset(order):
    copies = [Copy("s0", "", 1.0, 0.4, (0, 1, 0, 1), 0.3, 1.0)]
    found = [outcome("s0", 1, 0.12, True), outcome("s0", 0, 0.1, True), outcome("s0", 1, 0.11, False)][::order]
    assert flipflop.rail_points(copies, {"s0": found}, "D", "setup") == [(0.11, False, 0.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_the_reference_is_the_slower_cycle_of_each_output(order):
    found = [Outcome("late", 1, 1, "right", delay=0.150), Outcome("late", 3, 1, "right", delay=0.152),
             Outcome("late", 2, 0, "right", delay=0.149)][::order]
    for entry in found:
        entry.passed = True
    assert flipflop.delays(found, "reference") == {"Q": 0.152, "Q_N": 0.149}
    assert flipflop.scaled((1.0, 2.0), {"Q": 0.152, "Q_N": 0.149}) == (0.152, 0.304)
    found[0].passed, found[0].reason = False, "partial"
    with pytest.raises(BenchError, match="partial"):
        flipflop.delays(found, "reference")
    with pytest.raises(BenchError, match="no delay of Q_N"):
        flipflop.delays([entry for entry in found if entry.value == 1 and entry.passed], "reference")


@pytest.mark.parametrize("order", [1, -1])
def test_a_clock_time_passes_only_when_each_of_its_copies_passes(order):
    copies = flipflop.sweep_copies("period", [1.3, 1.4], 0.15, least=(0.9, 0.3))
    assert [copy.name for copy in copies] == ["period0high", "period0low", "period1high", "period1low"]
    passing = {"period0high": True, "period0low": False, "period1high": True, "period1low": True}
    outcomes = {name: [outcome(name, 1, None, passed)] for name, passed in passing.items()}
    found = flipflop.search("period", copies[::order], outcomes)[None]
    assert (found[0].figure, found[0].failed) == (1.4, 1.3)


@pytest.mark.parametrize("high, low", [(1.2011, 0.8), (0.8, 1.2011)])
def test_a_period_under_both_least_times_together_fails(high, low):
    # PULSE_PERIOD is 2 ns
    with pytest.raises(BenchError, match="the least high and low times together, 2.001 ns, are over the 2 ns"):
        flipflop.check_phases(high, low)
    flipflop.check_phases(high - 0.0011, low)


def test_a_high_time_runs_with_a_long_and_with_the_least_low_phase():
    long_low, least = flipflop.sweep_copies("high", [0.9], 0.15, low_time=0.3)
    assert (long_low.high, long_low.low, least.high, least.low) == (0.9, pytest.approx(1.1), 0.9, 0.3)
    assert all(copy.own_clock and copy.values == flipflop.HISTORY and copy.parameter == 0.9
               for copy in (long_low, least))
    with pytest.raises(BenchError, match="needs the least low time"):
        flipflop.sweep_copies("high", [0.9], 0.15)


def test_a_period_copy_holds_one_phase_at_its_least():
    high, low = flipflop.sweep_copies("period", [1.5], 0.15, least=(0.9, 0.3))
    assert (high.high, high.low, low.high, low.low) == (0.9, pytest.approx(0.6), pytest.approx(1.2), 0.3)
    assert high.own_clock and low.own_clock and high.master and high.values == flipflop.HISTORY
    with pytest.raises(BenchError, match="needs the least high and low times"):
        flipflop.sweep_copies("period", [1.5], 0.15)


def test_driver_on_clk_rises_and_falls_with_clk():
    copy = flipflop.own_clock_copy("c", 0.9, 0.4, 0.9)
    assert copy.driver_rise(2) == pytest.approx(copy.rise(1))
    assert copy.driver_rise(2) + copy.driver_high_of(2) == pytest.approx(copy.fall(2))
    flipflop.check_timing(copy)


class DoneRunner:
    """Stands in for the runner: every deck comes back at once, its copies judged by passing()."""
    corner = {"vdd": VDD}

    def __init__(self):
        self.decks = []

    def submit(self, name, copies):
        from concurrent.futures import Future
        self.decks.append((name, [copy.name for copy in copies]))
        done = Future()
        done.set_result(copies)
        return done


def stand_in_judged(passing):
    def judged(copies, given, vdd, reference):
        found = {}
        for copy in given:
            entry = Outcome(copy.name, 1, 1, "right")
            entry.passed = passing(copy)
            found[copy.name] = [entry]
        return found
    return judged


def test_both_least_times_passing_together_give_the_least_period(monkeypatch):
    monkeypatch.setattr(flipflop, "judged", stand_in_judged(lambda copy: True))
    runner = DoneRunner()
    period, together, swept = flipflop.least_period(runner, 0.9, 0.3, {"Q": 0.2, "Q_N": 0.2})
    assert (period, swept) == (1.2, None)
    assert runner.decks == [("together", ["together", "togethercentred"])]
    assert [(copy.high, copy.low) for copy in together.copies] == [(0.9, 0.3), (0.9, 0.3)]
    # the centred driver rises 0.5 ns before CLK falls and falls 0.1 ns after it
    centred = together.copies[1]
    assert centred.driver_rise(2) == pytest.approx(centred.fall(2) - 0.5)
    assert centred.driver_rise(2) + centred.driver_high_of(2) == pytest.approx(centred.fall(2) + 0.1)


@pytest.mark.parametrize("failing", ["together", "togethercentred"])
def test_a_failing_copy_at_both_least_times_sweeps_the_period(monkeypatch, failing):
    # a clock passes from 1.4 ns on; either copy at both least times fails alone
    monkeypatch.setattr(flipflop, "judged", stand_in_judged(
        lambda copy: copy.name != failing and copy.high + copy.low >= 1.4 - 1e-9))
    runner = DoneRunner()
    period, together, swept = flipflop.least_period(runner, 0.9, 0.3, {"Q": 0.2, "Q_N": 0.2})
    assert [name for name, _ in runner.decks] == ["together", "period_coarse", "period_fine"]
    # coarse 1.32, 1.44, 1.62 and 1.8 ns; the refinement puts four copies from 1.32 to 1.44
    assert period == pytest.approx(1.416) and swept.found[None][0].failed == pytest.approx(1.392)


def test_a_period_that_never_passes_fails(monkeypatch):
    monkeypatch.setattr(flipflop, "judged", stand_in_judged(lambda copy: copy.high + copy.low >= 2.0))
    with pytest.raises(BenchError, match="period: no offset from 1.2000 to 1.8000 ns passes"):
        flipflop.least_period(DoneRunner(), 0.9, 0.3, {"Q": 0.2, "Q_N": 0.2})


def test_a_rail_without_an_offset_fails():
    copies = [Copy("s0", "", 1.0, 0.4, (0, 1, 0), 0.3, 1.0)]
    with pytest.raises(BenchError, match="no setup of rail D"):
        flipflop.rail_points(copies, {"s0": [outcome("s0", 1, None, False)]}, "D", "setup")


def test_a_failing_driver_next_to_the_boundary_fails_the_search():
    copies = [Copy(f"low{index}", "", 1.0, 0.1 * index + 0.2, (0, 1, 0), 0.3, 1.0, parameter=0.1 * index + 0.2)
              for index in range(3)]
    outcomes = {"low0": [outcome("low0", 1, None, False)],
                "low1": [outcome("low1", 1, None, False, f"{flipflop.NO_DATA}: D rail D never left the spacer")],
                "low2": [outcome("low2", 1, None, True)]}
    with pytest.raises(BenchError, match="the driver, not the flip-flop"):
        flipflop.search("low", copies, outcomes)


# DECK
@pytest.fixture
def stubs(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    return {cell: STUBS for cell in flipflop.BENCH_CELLS}


def test_every_copy_has_its_own_supply_clock_and_driver(stubs):
    corner = corners()["typ_1p20V_25C"]
    copies = flipflop.sweep_copies("setup", [0.5, 0.6], 0.15, 0.3)
    text, vectors = flipflop.bench_deck(corner, stubs, copies)
    for copy in copies:
        name = copy.name
        assert f"Vvdd_{name} vdd_{name} 0 1.2" in text
        assert f"Xgate_{name} a_{name} a_n_{name} 0 zero_{name} driver_{name} ro_{name} ro_n_{name} vdd_{name} 0 " \
               "sabl_xor2n_1" in text
        assert f"X{name} d_{name} d_n_{name} clk_{name} q_{name} q_n_{name} vdd_{name} 0 sabl_dff_1" in text
        assert text.count(f"q_{name} vdd_{name} 0 sg13g2_inv_1") == flipflop.LOAD_GATES
        assert f"v(x{name}.m)" in vectors and f"v(x{name}.m_n)" in vectors
    assert "mos_tt" in text and ".temp 25" in text


def test_the_chain_loads_only_its_second_flip_flop(stubs):
    corner = corners()["slow_1p08V_125C"]
    text, vectors = flipflop.bench_deck(corner, stubs, [flipflop.chain_copy()])
    assert "Xchainb q_chain q_n_chain clk2_chain q_chainb q_n_chainb vdd_chain 0 sabl_dff_1" in text
    assert " q_chain vdd_chain 0 sg13g2_inv_1" not in text
    assert text.count(" q_chainb vdd_chain 0 sg13g2_inv_1") == flipflop.LOAD_GATES
    assert len(vectors) == len(set(vectors))


@pytest.mark.parametrize("shift, fails", [(-0.001, True), (0.001, False)])
def test_a_driver_phase_just_past_its_limit(shift, fails):
    # period 1.4 ns: the driver clock's low time is DRIVER_PHASE plus the shift
    copy = Copy("c", "", 0.8, 0.6, (0, 1, 0), 0.5, 1.4 - flipflop.DRIVER_PHASE - shift)
    if fails:
        with pytest.raises(BenchError, match="driver clock phase"):
            flipflop.check_timing(copy)
    else:
        flipflop.check_timing(copy)


@pytest.mark.parametrize("shift, fails", [(-0.001, True), (0.001, False)])
def test_a_clock_phase_just_past_its_ramp(shift, fails):
    copy = Copy("c", "", flipflop.deck.ramp(flipflop.CLOCK_SLEW) + shift, 1.0, (0, 1, 0), 0.5, 0.54)
    if fails:
        with pytest.raises(BenchError, match="clock phase"):
            flipflop.check_timing(copy)
    else:
        flipflop.check_timing(copy)


def test_a_missing_netlist_fails(stubs, tmp_path):
    corner = corners()["typ_1p20V_25C"]
    with pytest.raises(BenchError, match="no such file"):
        flipflop.bench_deck(corner, dict(stubs, sabl_dff_1=tmp_path / "none.spice"), [flipflop.chain_copy()])
    other = tmp_path / "other.spice"
    other.write_text(".subckt sabl_dff_2 D D_N CLK Q Q_N VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="no .subckt sabl_dff_1"):
        flipflop.bench_deck(corner, dict(stubs, sabl_dff_1=other), [flipflop.chain_copy()])


def test_the_least_low_time_copy_is_the_setup_sweeps_safest():
    unit = 0.154
    low = flipflop.Sweep("low")
    copies = flipflop.sweep_copies("low", [0.2, 0.25], unit)
    low.add(copies, {copy.name: [] for copy in copies})
    low.found = {None: (flipflop.Boundary(0.25, 0.2, []), 0.25, 0.2, [])}
    least, (known, outcomes) = flipflop.least_low_copy(low, unit)
    again = flipflop.sweep_copies("setup", [flipflop.SETUP_AHEAD[-1] * unit], unit, least)[0]
    assert least == 0.25 and list(outcomes) == ["low1"]
    assert (known[0].lead, known[0].high, known[0].driver_high) == (again.lead, again.high, again.driver_high)


# LIBERTY
def library(text=None):
    return flipflop.read_liberty(text if text is not None else LIBERTY.read_text())


def variant(old, new):
    text = LIBERTY.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def bench():
    return json.loads(BENCH.read_text())


SETUP_D_RISE = 'timing_type : setup_falling;\n        rise_constraint (scalar) {\n          values ("-0.0617");'


def test_a_liberty_equal_to_the_bench_passes():
    assert flipflop.liberty_disagreements(library(), bench()) == []


def test_a_setup_2_ps_under_the_bench_fails():
    lines = flipflop.liberty_disagreements(library(variant(SETUP_D_RISE, SETUP_D_RISE.replace("-0.0617", "-0.0637"))),
                                           bench())
    assert len(lines) == 1 and "pin D setup_falling rise_constraint" in lines[0] and "under" in lines[0]


@pytest.mark.parametrize("printed, fails", [("-0.0607", False), ("-0.0606", True)])
def test_a_setup_over_the_bench_by_1_ps_and_just_past(printed, fails):
    lines = flipflop.liberty_disagreements(library(variant(SETUP_D_RISE, SETUP_D_RISE.replace("-0.0617", printed))),
                                           bench())
    assert bool(lines) is fails


@pytest.mark.parametrize("printed, bench_figure, fails", [
    ("0.0300", 0.03004, False), ("0.0300", 0.03006, True),
    ("0.0311", 0.03006, False), ("0.0312", 0.03006, True),
    ("3.0e-2", 0.0304, False), ("3.0e-2", 0.0306, True),
])
def test_printed_rounding_is_half_the_last_digit(printed, bench_figure, fails):
    value = flipflop.printed_number(printed, "test")
    assert (flipflop.compare("test", value, bench_figure) is not None) is fails


def test_a_missing_hold_fails():
    text = variant('''      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0263");
        }
        fall_constraint (scalar) {
          values ("0.0274");
        }
      }
''', "")
    lines = flipflop.liberty_disagreements(library(text), bench())
    assert [line.split(":")[0] for line in lines] == ["sabl_dff_1 pin D_N hold_falling fall_constraint",
                                                       "sabl_dff_1 pin D_N hold_falling rise_constraint"]


@pytest.mark.parametrize("old, new", [
    ('values ("0.0263");\n        }\n      }\n    }\n    pin (D_N)', 'values ("0.02x3");\n        }\n      }\n    }\n    pin (D_N)'),
    ("min_pulse_width_low : 0.2404;", "min_pulse_width_low : low;"),
    ("min_pulse_width_low : 0.2404;", ""),
    ("min_period : 0.5812;", ""),
    ("min_period : 0.5812;", "min_period : 0.5802;"),
    ('values ("-0.064");\n        }\n      }\n      timing () {\n        related_pin : "CLK";\n        '
     'timing_type : hold_falling;\n        rise_constraint (scalar) {\n          values ("0.0274");',
     'values ("-0.064, ");\n        }\n      }\n      timing () {\n        related_pin : "CLK";\n        '
     'timing_type : hold_falling;\n        rise_constraint (scalar) {\n          values ("0.0274");'),
])
def test_a_garbled_or_missing_entry_fails(old, new):
    lines = flipflop.liberty_disagreements(library(variant(old, new)), bench())
    assert len(lines) == 1


def test_a_bench_result_without_a_figure_fails():
    result = bench()
    del result["hold"]["D_N"]
    lines = flipflop.liberty_disagreements(library(), result)
    assert len(lines) == 2 and all("hold.D_N.fall" in line for line in lines)


def test_time_units_scale_the_constraints():
    text = LIBERTY.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    for figure in ("-0.0617", "-0.064", "0.0274", "0.0263", "0.2743", "0.2404", "0.5812"):
        text = text.replace(f'"{figure}"', f'"{float(figure) * 1e3:g}"').replace(f": {figure};",
                                                                                   f": {float(figure) * 1e3:g};")
    assert flipflop.liberty_disagreements(library(text), bench()) == []
    with pytest.raises(LibertyReadError, match="time_unit"):
        flipflop.liberty_disagreements(library(text.replace('"1ps"', '"1us"')), bench())


@pytest.mark.parametrize("text", ["library (x) {\n  cell (sabl_dff_1) {\n", "cell (sabl_dff_1) { }",
                                  "library (x) { a : 1; } }", "library (x) { a b; }"])
def test_unreadable_liberty_text_fails(text):
    with pytest.raises(LibertyReadError):
        flipflop.read_liberty(text)


def test_a_liberty_without_the_flip_flop_fails():
    text = LIBERTY.read_text().replace("cell (sabl_dff_1)", "cell (sabl_buf_1)")
    with pytest.raises(LibertyReadError, match="0 cell groups named sabl_dff_1"):
        flipflop.liberty_disagreements(library(text), bench())


# CHAIN
def group(kind, names, attributes=(), groups=()):
    made = verilog.Group(kind, list(names))
    made.attributes = dict(attributes)
    made.groups = list(groups)
    return made


def test_delay_tables_interpolate_as_timing_analysis_does():
    found = library()
    timing = flipflop.named(flipflop.pin_group(flipflop.cell_group(found), "Q"), "timing")[1]
    table = flipflop.named(timing, "cell_fall")[0]
    assert flipflop.table_value(found, table, 0.05, 0.002, "Q") == pytest.approx(0.094 + 0.005 * 2 / 3)
    # past the last slew, along the last segment
    assert flipflop.table_value(found, table, 0.20, 0.001, "Q") == pytest.approx(0.100 + 0.006 * 0.08 / 0.07)


def test_a_template_may_name_the_load_first():
    template = group("lu_table_template", ["loads_first"], [
        ("variable_1", "total_output_net_capacitance"), ("variable_2", "input_net_transition"),
        ("index_1", ["0.001, 0.0025"]), ("index_2", ["0.02, 0.05"])])
    table = group("cell_fall", ["loads_first"], [("values", ["0.1, 0.2", "0.3, 0.4"])])
    found = group("library", ["test"], groups=[template])
    assert flipflop.table_value(found, table, 0.02, 0.0025, "test") == pytest.approx(0.3)
    assert flipflop.table_value(found, table, 0.05, 0.001, "test") == pytest.approx(0.2)
    assert flipflop.table_value(found, table, 0.035, 0.00175, "test") == pytest.approx(0.25)
    table.attributes = {"values": ["0.1, 0.2", "0.3"]}
    with pytest.raises(LibertyReadError, match="not 2 by 2"):
        flipflop.table_value(found, table, 0.02, 0.0025, "test")


def test_the_chain_slack_takes_the_earliest_return_at_the_pin_load():
    found = flipflop.chain_slack(library(), {"D": 0.0263, "D_N": 0.0274}, {"D": False, "D_N": False})
    assert found["D"]["returning_delay"] == pytest.approx(0.094 + 0.005 * 2 / 3)
    assert found["D"]["slack"] == pytest.approx(0.094 + 0.005 * 2 / 3 - 0.2 - 0.0263)
    assert found["D_N"]["slack"] == pytest.approx(0.095 + 0.005 * 2 / 3 - 0.2 - 0.0274)
    assert all(entry["agrees"] for entry in found.values())


@pytest.mark.parametrize("order", [1, -1])
def test_the_earliest_clk_arc_and_the_largest_hold_entry_count(order):
    found = library()
    cell = flipflop.cell_group(found)
    pin = flipflop.pin_group(cell, "Q")
    early = group("timing", [], [("related_pin", "CLK")], [group("cell_fall", ["scalar"], [("values", ["0.05"])])])
    pin.groups = [pin.groups[0], early, pin.groups[1]][::order]
    assert flipflop.returning_delay(found, cell, "Q", 0.002, "Q") == pytest.approx(0.05)
    hold = flipflop.constraint_tables(flipflop.pin_group(cell, "D"), "hold_falling", "fall_constraint")[0]
    entries = "0.0263, 0.031" if order == 1 else "0.031, 0.0263"
    hold.names, hold.attributes = ["table"], {"values": [entries]}
    assert flipflop.liberty_holds(found)["D"] == pytest.approx(0.031)


@pytest.mark.parametrize("captured", [{"D": True, "D_N": False}, {"D": False, "D_N": True}])
def test_a_chain_that_captures_against_a_negative_slack_disagrees(captured):
    found = flipflop.chain_slack(library(), {"D": 0.0263, "D_N": 0.0274}, captured)
    assert [rail for rail, entry in found.items() if not entry["agrees"]] == [rail for rail in captured
                                                                             if captured[rail]]


@pytest.mark.parametrize("hold, agrees", [(-0.1027, True), (-0.1026, False)])
def test_the_slack_sign_just_past_zero(hold, agrees):
    # Q returns 97.33 ps after CLK falls at the pin load, so a hold of -102.67 ps leaves no slack
    found = flipflop.chain_slack(library(), {"D": hold, "D_N": 0.0274}, {"D": True, "D_N": False})
    assert found["D"]["agrees"] is agrees


# VERDICTS
def late_outcomes(changes):
    """Cycles 1 to 9 of the late-D copy as the bench expects them, with some results, or (result, the
    other rail's peak), changed."""
    found = []
    for cycle in range(1, 10):
        value = None if cycle == flipflop.ABSENT_CYCLE else cycle % 2
        result, other = changes.get(cycle, ("spacer" if value is None else "right", 0.0))
        entry = Outcome("late", cycle, value, result, ahead=0.1, peak=0.0, other_peak=other, delay=0.15,
                        setup=0.3, hold=0.33)
        entry.passed = result == "right"
        found.append(entry)
    return found


@pytest.mark.parametrize("changes, passed", [
    ({}, True),
    ({7: ("spacer", 0.0)}, True),
    ({7: ("partial", 0.099 * VDD)}, True),
    ({7: ("partial", 0.101 * VDD)}, False),
    ({7: ("wrong", 0.6)}, False),
    ({flipflop.ABSENT_CYCLE: ("partial", 0.2)}, False),
    ({flipflop.ABSENT_CYCLE: ("wrong", 0.7)}, False),
    ({2: ("spacer", 0.0)}, False),
    ({4: ("partial", 0.0)}, False),
])
def test_late_d_never_gives_a_wrong_value(changes, passed):
    assert flipflop.late_verdict(late_outcomes(changes), VDD)["passed"] is passed


@pytest.mark.parametrize("order", [1, -1])
def test_the_chain_reports_each_rail_of_the_second_flip_flop(order):
    found = [Outcome("chain", 1, 1, "right", returned=0.096), Outcome("chain", 2, 0, "right", returned=0.095),
             Outcome("chain", 3, 1, "right", returned=0.097), Outcome("chainb", 2, 1, "right"),
             Outcome("chainb", 3, 0, "spacer")][::order]
    for entry in found:
        entry.passed = entry.result == "right"
    verdict = flipflop.chain_verdict(found, "chain")
    assert verdict["captured"] == {"D": True, "D_N": False}
    assert verdict["simulated_return"] == {"Q": 0.096, "Q_N": 0.095}
    assert verdict["problems"] == []


# RESULTS
def found_figures(second_captures=False):
    def sweep(kind, rails, figure, failed):
        # measured offsets come out of numpy, as in a run
        figure, failed = numpy.float64(figure), numpy.float64(failed)
        entry = flipflop.Sweep(kind)
        copies = [Copy(f"{kind}{index}", f"{kind} copy {index}", 0.8, 0.6, (0, 1, 0), 0.5, 0.8) for index in (0, 1)]
        # a wrong value is listed, unless the driver gave the cycle no D
        failing = Outcome(copies[1].name, 1, 1, "wrong" if kind in ("low", "high") else "partial")
        failing.reason = f"{flipflop.NO_DATA}: D rail D never left the spacer" if kind == "high" else "wrong"
        entry.add(copies, {copies[0].name: [Outcome(copies[0].name, 1, 1, "right")], copies[1].name: [failing]})
        entry.found = {rail: (flipflop.Boundary(figure, failed, [failed - 0.01]), 0.1, 0.09,
                              [(figure, True, 0.1), (failed, False, 0.09), (failed - 0.01, True, 0.08)])
                       for rail in rails}
        return entry

    chain = [Outcome("chain", cycle, cycle % 2, "right", delay=0.12, returned=0.096) for cycle in (1, 2, 3)]
    chain += [Outcome("chainb", cycle, (cycle - 1) % 2, "right" if second_captures else "spacer") for cycle in (2, 3)]
    for entry in chain:
        entry.passed = entry.result == "right"
    together = flipflop.Sweep("together")
    both = flipflop.together_copies(0.2743, 0.2404)
    together.add(both, {copy.name: [Outcome(copy.name, 1, 1, "right")] for copy in both})
    return {"reference": {"Q": 0.154, "Q_N": 0.154}, "low_time": 0.24, "high_time": 0.2743, "min_period": 0.5147,
            "together": together, "late": late_outcomes({}), "chain": chain,
            "sweeps": {"setup": sweep("setup", ("D", "D_N"), -0.0617, -0.0757),
                       "hold": sweep("hold", ("D", "D_N"), 0.0263, 0.017),
                       "high": sweep("high", (None,), 0.2743, 0.262), "low": sweep("low", (None,), 0.2404, 0.2297)}}


def test_the_corner_result_carries_every_figure_and_leaves_the_slack_to_the_liberty_check():
    corner = corners()["typ_1p20V_25C"]
    result, problems = flipflop.corner_result(corner, found_figures(), {"sabl_dff_1": STUBS})
    assert problems == []
    assert json.loads(json.dumps(result)) == result
    assert result["generator"] == "python -m sabl.flipflop" and result["cell"] == "sabl_dff_1"
    assert result["corner"] == {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
    assert result["setup"] == {"D": {"rise": -0.0617}, "D_N": {"rise": -0.0617}}
    assert result["hold"]["D"] == {"fall": 0.0263} and result["min_pulse_width"] == {"high": 0.2743, "low": 0.2404}
    assert result["min_period"] == 0.5147 and result["together"]["passed"] and "min_period" not in result["searches"]
    assert "slack" not in result["chain"] and result["chain"]["captured"] == {"D": False, "D_N": False}
    assert len(result["non_monotone"]) == 6 and result["late_d"]["passed"]
    assert {"criterion", "setup", "hold", "chain", "netlists"} <= set(result["conditions"])
    assert result["wrong_values"] == {"low": ["low copy 1"]}
    assert [cycle["result"] for cycle in result["copies"]["hold"][1]["cycles"]] == ["partial"]
    text = flipflop.report(result, problems, {"late": 1.0})
    assert "D rise: setup -61.7 ps, the rail may leave the spacer until 61.7 ps after CLK falls" in text
    assert "wrong value in a failing low copy: low copy 1" in text
    assert "DISAGREES" not in text
    assert "least CLK period 514.7 ps (CLK high 0.2743 ns and low 0.24 ns together" in text


def test_the_liberty_check_gives_the_chain_slack_of_each_rail(tmp_path, capsys):
    (tmp_path / "sabl_dff_1").mkdir()
    shutil.copy(BENCH, tmp_path / "sabl_dff_1" / "typ_1p20V_25C.json")
    assert flipflop.check_liberty(LIBERTY, None, tmp_path) == []
    out = capsys.readouterr().out
    assert "chain rail D: Liberty return" in out and "chain rail D_N: Liberty return" in out
    assert flipflop.check_liberty(tmp_path / "none.lib", None, tmp_path)[0].startswith(str(tmp_path / "none.lib"))
    captured = json.loads(BENCH.read_text())
    captured["chain"]["captured"] = {"D": True, "D_N": True}
    (tmp_path / "sabl_dff_1" / "typ_1p20V_25C.json").write_text(json.dumps(captured))
    lines = flipflop.check_liberty(LIBERTY, None, tmp_path)
    assert [line.split(": ")[1].split(" captured")[0] for line in lines] == ["chain rail D", "chain rail D_N"]


def test_a_swept_period_is_reported_with_its_first_fail():
    corner = corners()["slow_1p08V_125C"]
    found = found_figures()
    period = flipflop.Sweep("period")
    copies = flipflop.sweep_copies("period", [0.5147, 0.6], 0.154, least=(0.2743, 0.2404))
    period.add(copies, {copy.name: [Outcome(copy.name, 1, 1, "right" if copy.parameter > 0.55 else "wrong")]
                        for copy in copies})
    points = [(0.6, True, 0.6), (0.5147, False, 0.5147)]
    period.found = {None: (flipflop.Boundary(0.6, 0.5147, []), 0.6, 0.5147, points)}
    found["sweeps"]["period"], found["min_period"] = period, 0.6
    result, problems = flipflop.corner_result(corner, found, {"sabl_dff_1": STUBS})
    assert problems == [] and result["min_period"] == 0.6 and not result["together"]["passed"]
    assert result["searches"]["min_period"]["first_fail"] == 0.5147
    assert result["wrong_values"]["period"] == ["CLK high 0.2743 ns, low 0.2404 ns; driver on CLK",
                                                 "CLK high 0.2743 ns, low 0.2404 ns; driver on CLK"]
    text = flipflop.report(result, problems, {"late": 1.0})
    assert "least CLK period 600.0 ps (first fail 514.7 ps) (CLK high" in text and "a copy failed" in text


# COMMAND
def test_a_constraint_given_twice_is_refused():
    text = LIBERTY.read_text()
    doubled = text.replace("min_pulse_width_high :", "min_pulse_width_high : 0.9;\n      min_pulse_width_high :", 1)
    assert doubled != text
    lines = flipflop.liberty_disagreements(flipflop.read_liberty(doubled), json.loads(BENCH.read_text()))
    assert lines == ["sabl_dff_1 pin CLK min_pulse_width_high: pin (CLK): min_pulse_width_high given more than once"]


def test_check_liberty_exits_on_a_disagreement(tmp_path, capsys):
    (tmp_path / "sabl_dff_1").mkdir()
    shutil.copy(BENCH, tmp_path / "sabl_dff_1" / "typ_1p20V_25C.json")
    assert flipflop.main(["--check-liberty", str(LIBERTY), "--out", str(tmp_path)]) == 0
    under = tmp_path / "under.lib"
    under.write_text(variant(SETUP_D_RISE, SETUP_D_RISE.replace("-0.0617", "-0.0637")))
    assert flipflop.main(["--check-liberty", str(under), "--out", str(tmp_path)]) == 1
    assert "pin D setup_falling rise_constraint" in capsys.readouterr().out
    optimistic = tmp_path / "optimistic.lib"
    optimistic.write_text(LIBERTY.read_text().replace('"0.094, 0.099, 0.109"', '"0.394, 0.399, 0.409"'))
    assert flipflop.main(["--check-liberty", str(optimistic), "--out", str(tmp_path)]) == 1
    assert "chain rail D: not captured in simulation" in capsys.readouterr().out
    assert flipflop.main(["--check-liberty", str(LIBERTY), "--out", str(tmp_path / "none")]) == 1
    assert flipflop.main(["--check-liberty", str(LIBERTY), "--corner", "slow_1p08V_125C", "--out",
                          str(tmp_path)]) == 1
    assert "is not at corner slow_1p08V_125C" in capsys.readouterr().out


def test_a_failing_run_writes_no_figures(tmp_path, monkeypatch, stubs):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in flipflop.BENCH_CELLS:
        shutil.copy(STUBS, netlists / f"{cell}.spice")
    stale = tmp_path / "out" / "sabl_dff_1" / "typ_1p20V_25C.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")

    def failing(workdir, text):
        raise CharacteriseError(f"{workdir}: ngspice exit 1")

    monkeypatch.setattr(flipflop, "simulate", failing)
    status = flipflop.main(["--corner", "typ_1p20V_25C", "--netlists", str(netlists), "--out", str(tmp_path / "out"),
                            "--jobs", "1"])
    assert status == 1 and not stale.exists()


# SIMULATION
def test_simulation_setup_figure_against_single_copy_decks(tmp_path):
    """The bench's setup figure on rail D at typ with CLK low 0.3 ns, on the schematic netlist, against
    two single-copy decks placed 5 ps past the refined step on either side of it. About 25 s of
    ngspice on two cores; pick it with -k simulation."""
    netlists = {cell: tmp_path / f"{cell}.spice" for cell in flipflop.BENCH_CELLS}
    netlists[flipflop.CELL].write_text(sizing.cell_netlist(flipflop.CELL, {}))
    for cell in flipflop.BENCH_CELLS[1:]:
        shutil.copy(ROOT / "build" / "extracted" / f"{cell}.spice", netlists[cell])
    corner = corners()["typ_1p20V_25C"]
    low_time = 0.3
    with ThreadPoolExecutor(max_workers=2) as pool:
        runner = flipflop.Runner(pool, tmp_path / "runs", corner, netlists)
        # the late-D copy's first three cycles, which give the bench its reference delays
        first = flipflop.late_copy()
        first.values, first.lead, first.driver_high = first.values[:3], first.lead[:3], first.driver_high[:3]
        reference = flipflop.reference_delays(
            flipflop.judged(runner.submit("reference", [first]).result(), [first], corner["vdd"], None)[first.name])
        sweep = flipflop.run_sweep(runner, "setup", flipflop.scaled(flipflop.SETUP_AHEAD, reference), reference,
                                   low_time)
        found, passed_at, failed_at, _ = sweep.found["D"]
        margin = abs(passed_at - failed_at) + 0.005
        decks = {name: flipflop.setup_copy(name, ahead, low_time, ahead)
                 for name, ahead in (("early", passed_at + margin), ("late", passed_at - margin))}
        runs = {name: runner.submit(f"single_{name}", [copy]) for name, copy in decks.items()}
        judged = {name: flipflop.judged(run.result(), [decks[name]], corner["vdd"], reference)[name]
                  for name, run in runs.items()}
    rail = {name: [outcome for outcome in found_outcomes if outcome.rail == "D"]
            for name, found_outcomes in judged.items()}
    assert all(outcome.passed for outcome in rail["early"])
    assert not any(outcome.passed for outcome in rail["late"])
    assert min(outcome.setup for outcome in rail["early"]) == pytest.approx(found.figure + margin, abs=0.002)
    assert min(outcome.setup for outcome in rail["late"]) == pytest.approx(found.figure - margin, abs=0.002)
