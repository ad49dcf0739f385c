import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from sabl import sizing
from sabl.characterise.function import Expression

ROOT = Path(__file__).resolve().parents[1]


def bench(cell, stem):
    path = ROOT / "cells" / cell / "sizing" / f"{stem}_bench.py"
    spec = importlib.util.spec_from_file_location(f"{stem}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


XOR = bench("sabl_xor2n_1", "xor2n")
BUFFER = bench("sabl_buf_1", "buf")


def wanted(module):
    return sizing.wanted_measurements(module.KINDS, module.COPIES, module.MAY_MISS)


def complete(module):
    names = {f"{kind}_{copy}_{cycle}" for copy, *_ in module.COPIES
             for cycle in sizing.REPORTED for kind in module.KINDS}
    return {name: 1e-10 for name in names}


def judged(module, values, returncode=0):
    sizing.judge("tt", returncode, values, wanted(module), "ngspice.out")


# HEADLINE FIGURES

@pytest.mark.parametrize("module", [XOR, BUFFER], ids=["xor", "buffer"])
def test_complete_run_passes(module):
    judged(module, complete(module))


@pytest.mark.parametrize("name", ["clk_ready_1", "clk_ready_2", "pre_ready_3", "slew_ready_4", "slew_late_2",
                                  "data_alate_1", "pre_chain_2", "charge_alate_4"])
def test_missing_xor_figure_fails(name):
    values = complete(XOR)
    del values[name]
    with pytest.raises(SystemExit, match=f"missing 1 measurements \\({name}\\)"):
        judged(XOR, values)


@pytest.mark.parametrize("name", ["clk_chain_2", "data_chain_4", "slew_chain_1"])
def test_xor_chain_copy_may_miss_its_delays(name):
    values = complete(XOR)
    del values[name]
    judged(XOR, values)


@pytest.mark.parametrize("name", ["delay_ready_1", "slew_ready_2", "pre_late_3", "wrong_late_4"])
def test_missing_buffer_figure_fails(name):
    values = complete(BUFFER)
    del values[name]
    with pytest.raises(SystemExit, match=name):
        judged(BUFFER, values)


@pytest.mark.parametrize("name", ["slew_alate_1", "slew_blate_2", "slew_chain_4"])
def test_named_late_fall_time_may_miss(name):
    values = complete(XOR)
    del values[name]
    judged(XOR, values)


def test_simulator_failure_fails():
    with pytest.raises(SystemExit, match="ngspice rc 1"):
        judged(XOR, complete(XOR), returncode=1)


# NGSPICE OUTPUT

def test_failed_measurement_line_is_not_read():
    text = ("clk_ready_1         =  3.017962e-10 targ=  3.326796e-09 trig=  3.025000e-09\n"
            "Error: measure  slew_chain_1  trig(TARG) : out of interval\n"
            "slew_ready_1 = failed\n")
    assert sizing.measurements(text) == {"clk_ready_1": 3.017962e-10}


def test_garbled_output_fails():
    values = complete(XOR)
    values.pop("clk_ready_1")
    values.update(sizing.measurements("clk_ready_1 = failed\n"))
    with pytest.raises(SystemExit, match="clk_ready_1"):
        judged(XOR, values)


# MAY-MISS ENTRIES

@pytest.mark.parametrize("may_miss", [{"ready2": ("slew",)}, {"chain": ("fall",)}], ids=["copy", "kind"])
def test_may_miss_entry_must_name_the_bench(may_miss):
    with pytest.raises(SystemExit, match="names no copy or kind"):
        sizing.wanted_measurements(XOR.KINDS, XOR.COPIES, may_miss)


XOR_P = bench("sabl_xor2p_1", "xor2p")
AND = bench("sabl_and2n_1", "and2n")
AND_CDL = (ROOT / "cells" / "sabl_and2n_1" / "sabl_and2n_1.cdl").read_text()


def branches(cell):
    with open(ROOT / "cells" / cell / "function.toml", "rb") as handle:
        return tomllib.load(handle)["branches"]


def level(pwl_line, time):
    numbers = [float(x.rstrip("p")) * (1e-12 if x.endswith("p") else 1.0)
               for x in re.search(r"pwl\((.*)\)", pwl_line).group(1).split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def measurement_line(name, value, targ):
    return f"{name:<20}=  {value:e} targ=  {targ:e} trig=  {targ - value:e}\n"


# P-TYPE XOR: RO INPUTS AND RISING RAIL

@pytest.mark.parametrize("cycle", list(sizing.REPORTED))
def test_ro_inputs_lower_one_rail_per_pair(cycle):
    vdd = 1.2
    lines = XOR_P.ro_copy_sources("late", 200e-12, 200e-12, 300e-12, vdd)
    rails = {line.split()[0][1:].removesuffix("_late"): line for line in lines if "pwl(" in line}
    a, b = sizing.SEQUENCE[cycle]
    middle = sizing.clock_rise(cycle) + 700e-12
    low = {name for name, line in rails.items() if level(line, middle) < 0.1 * vdd}
    assert low == {"an" if a else "a", "bn" if b else "b"}
    spacer = sizing.clock_fall(cycle) + sizing.INPUT_RETURN + 400e-12
    assert all(level(line, spacer) == pytest.approx(vdd) for line in rails.values())


@pytest.mark.parametrize("a, b", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_xor2p_rising_rail_follows_its_branches(a, b):
    low = {"A": a == 0, "A_N": a == 1, "B": b == 0, "B_N": b == 1}
    rails = {name: int(not is_low) for name, is_low in low.items()}
    rising = {rail for rail, text in branches("sabl_xor2p_1").items() if Expression(text, tuple(rails))(rails)}
    assert rising == {XOR_P.rising_rail(a, b).upper().replace("YN", "Y_N")}


def test_xor2p_deck_watches_the_quiet_rail_from_below():
    text = XOR_P.deck("tt")
    assert re.search(r"^\.meas tran hold_ready_1 max v\(yn_ready\)", text, re.M)
    assert re.search(r"^\.meas tran hold_ready_2 max v\(y_ready\)", text, re.M)
    assert re.search(r"^\.meas tran inner_ready_1 min ", text, re.M)
    assert not re.search(r"^Vclk clk ", text, re.M)
    assert len(re.findall(r"^Vclk_n clk_n 0 pulse\(\{vdd\} 0 ", text, re.M)) == 1


def test_xor2p_header_without_clock_fails():
    with pytest.raises(SystemExit, match="no single CLK source"):
        XOR_P.complement_clock(["* title", "Vload vload 0 {vdd}"])


def test_xor2p_complete_run_passes():
    sizing.judge("ss", 0, complete(XOR_P), sizing.wanted_measurements(XOR_P.KINDS, XOR_P.COPIES,
                                                                       XOR_P.MAY_MISS), "ngspice.out")


@pytest.mark.parametrize("name, fails", [("clk_ready_1", True), ("hold_chain_2", True), ("inner_late_3", True),
                                         ("slew_ready_4", True), ("clk_chain_2", False), ("slew_late_1", False)])
def test_xor2p_missing_figure(name, fails):
    values = complete(XOR_P)
    del values[name]
    wanted = sizing.wanted_measurements(XOR_P.KINDS, XOR_P.COPIES, XOR_P.MAY_MISS)
    if fails:
        with pytest.raises(SystemExit, match=name):
            sizing.judge("ss", 0, values, wanted, "ngspice.out")
    else:
        sizing.judge("ss", 0, values, wanted, "ngspice.out")


# CROSSINGS OUTSIDE THEIR PHASE

@pytest.mark.parametrize("offset, dropped", [(-1e-12, False), (1e-12, True)])
def test_crossing_past_the_end_of_its_phase_is_dropped(offset, dropped):
    cycle = 2
    end = sizing.clock_fall(cycle)
    text = (measurement_line(f"clk_late_{cycle}", 0.5e-9, end + offset)
            + measurement_line(f"pre_late_{cycle}", 0.3e-9, sizing.clock_rise(cycle + 1) + offset))
    expected = {f"clk_late_{cycle}", f"pre_late_{cycle}"} if dropped else set()
    assert sizing.late_crossings(text, sizing.COPIES) == expected


def test_crossing_of_a_late_cycle_is_not_read_as_this_one():
    text = measurement_line("clk_chain_2", 6.4e-9, sizing.clock_rise(2) + 6.4e-9)
    assert sizing.late_crossings(text, sizing.COPIES) == {"clk_chain_2"}


def test_simulate_drops_late_crossings_before_judging(tmp_path, monkeypatch):
    cycle = 2
    text = measurement_line(f"clk_late_{cycle}", 0.5e-9, sizing.clock_fall(cycle) + 1e-12)

    def run(command, cwd, env, capture_output, text_mode=None, **_):
        return type("Result", (), {"returncode": 0, "stdout": text, "stderr": ""})()

    monkeypatch.setattr(sizing.subprocess, "run", lambda *args, **kwargs: run(*args, **kwargs))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    assert sizing.simulate("tt", deck, tmp_path / "plain", {}, {f"clk_late_{cycle}"})
    with pytest.raises(SystemExit, match="missing 1 measurements"):
        sizing.simulate("tt", deck, tmp_path / "phases", {}, {f"clk_late_{cycle}"}, sizing.COPIES)


# AND-NAND: FALLING RAIL, Z-SIDE VARIANT

@pytest.mark.parametrize("a, b", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_and2n_falling_rail_follows_its_branches(a, b):
    rails = {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b}
    falling = {rail for rail, text in branches("sabl_and2n_1").items() if Expression(text, tuple(rails))(rails)}
    assert falling == {AND.falling_rail(a, b).upper().replace("YN", "Y_N")}


def devices(text):
    return {line.split()[0]: tuple(line.split()[1:4]) for line in text.splitlines() if line[:1] == "M"}


def test_z_side_moves_only_the_pass_gate_and_mnb_n():
    before, after = devices(AND_CDL), devices(AND.z_side(AND_CDL))
    assert {name for name in before if before[name] != after[name]} == {"MNP", "MNP_N", "MNB_N"}
    assert after["MNP"] == ("P", "A", "Z")
    assert after["MNP_N"] == ("P", "A_N", "Z")
    assert after["MNB_N"] == ("S", "B_N", "P")


@pytest.mark.parametrize("edit, message", [
    (("MNP S A P", "MNP P A Z"), "not drawn as the S-side pass gate"),
    (("MNB_N P B_N Z", "MNB_N Z B_N P"), "not drawn as the S-side pass gate"),
    (("MNB_N P B_N Z VSS", "* MNB_N"), "has no MNB_N"),
])
def test_z_side_refuses_another_schematic(edit, message):
    assert edit[0] in AND_CDL
    with pytest.raises(SystemExit, match=message):
        AND.z_side(AND_CDL.replace(edit[0], edit[1]))


def test_z_side_refuses_a_device_drawn_twice():
    line = next(line for line in AND_CDL.splitlines() if line.startswith("MNP "))
    with pytest.raises(SystemExit, match="not drawn as the S-side pass gate"):
        AND.z_side(AND_CDL + line + "\n")


def test_capacitance_copies_hold_clk_low():
    text = AND.deck("tt")
    lines = [line for line in text.splitlines() if line.startswith("Xcap_")]
    assert len(lines) == len(AND.capacitance_copies()) == 12
    assert all(line.split()[5] == "0" for line in lines)


# AND-NAND: NED AND INPUT CAPACITANCE

@pytest.mark.parametrize("energies", [[30.0, 29.7, 29.4, 29.9], [29.4, 29.9, 30.0, 29.7]])
def test_ned_takes_greatest_and_least_in_any_order(energies):
    assert AND.normalized_energy_deviation(energies) == pytest.approx(0.6 / 30.0)


@pytest.mark.parametrize("energies", [[], [30.0], [-1.0, -2.0]])
def test_ned_refuses_too_few_or_negative_energies(energies):
    with pytest.raises(SystemExit, match="NED needs"):
        AND.normalized_energy_deviation(energies)


def test_input_capacitance_is_charge_over_vdd():
    values = {AND.capacitance_tag("b", "spacer"): -0.9e-15}
    assert AND.input_capacitance(values, "b", "spacer", 1.2) == pytest.approx(0.75)


def test_input_capacitance_refuses_charge_returned():
    values = {AND.capacitance_tag("b", "spacer"): 0.1e-15}
    with pytest.raises(SystemExit, match="drew"):
        AND.input_capacitance(values, "b", "spacer", 1.2)


def test_and2n_missing_capacitance_fails():
    values = complete(AND)
    values.update({AND.capacitance_tag(rail, state): -1e-15 for rail, state in AND.capacitance_copies()})
    sizing.judge("tt", 0, values, AND.wanted(), "ngspice.out")
    del values["cin_bn_complement"]
    with pytest.raises(SystemExit, match="cin_bn_complement"):
        sizing.judge("tt", 0, values, AND.wanted(), "ngspice.out")


def test_sizing_runs_hold_ngspice_to_one_thread(tmp_path, monkeypatch):
    calls = []

    def run(command, cwd, env, capture_output, text):
        calls.append((Path(cwd) / ".spiceinit").read_text())
        return type("Result", (), {"returncode": 0, "stdout": "delay = 1e-10\n", "stderr": ""})()

    monkeypatch.setattr(sizing.subprocess, "run", run)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n")
    sizing.simulate("tt", deck, tmp_path / "run", {}, {"delay"})
    assert calls and calls[0].rstrip().endswith("set num_threads=1")


# GATE LENGTH OVERRIDE

DFF = bench("sabl_dff_1", "dff")
DFF_CDL = (ROOT / "cells" / "sabl_dff_1" / "sabl_dff_1.cdl").read_text()


def device_line(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_length_override_changes_only_the_named_gate():
    plain = sizing.spice_netlist(DFF_CDL, {})
    longer = sizing.spice_netlist(DFF_CDL, {}, {"MNW0": 2.0})
    assert re.search(r"\bw=0.30u l=2.0u\b", device_line(longer, "XMNW0"))
    changed = [(a, b) for a, b in zip(plain.splitlines(), longer.splitlines()) if a != b]
    assert [b.split()[0] for _, b in changed] == ["XMNW0"]


def test_width_and_length_override_on_one_device():
    line = device_line(sizing.spice_netlist(DFF_CDL, {"MPI": 0.45}, {"MPI": 0.5}), "XMPI")
    assert re.search(r"\bw=0.45u l=0.5u\b", line)


def test_netlist_without_lengths_is_unchanged():
    assert sizing.spice_netlist(AND_CDL, {"MNF": 0.6}) == sizing.spice_netlist(AND_CDL, {"MNF": 0.6}, {})


@pytest.mark.parametrize("widths, lengths, option", [({}, {"MNW9": 1.0}, "--length"), ({"MNW9": 1.0}, {}, "--set")])
def test_override_naming_no_device_fails(widths, lengths, option):
    with pytest.raises(SystemExit, match=f"{option} names no device in the schematic: MNW9"):
        sizing.spice_netlist(DFF_CDL, widths, lengths)


@pytest.mark.parametrize("item", ["MNW0", "MNW0=", "=1.5", "MNW0=long", "MNW0=0", "MNW0=-1"])
def test_garbled_length_override_fails(item):
    with pytest.raises(SystemExit, match="--length wants"):
        sizing.parse_overrides([item], "--length", "LENGTH_UM")


def test_length_overrides_parse():
    assert sizing.parse_overrides(["MNW0=1.5", "MNW1=2"], "--length", "LENGTH_UM") == {"MNW0": 1.5, "MNW1": 2.0}


# FLIP-FLOP: CAPTURE

@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("right, other, expected", [
    (0.91, 0.09, "right"), (0.89, 0.09, "partial"), (0.91, 0.11, "partial"),
    (0.09, 0.09, "spacer"), (0.09, 0.51, "wrong"), (0.95, 0.51, "wrong"), (0.49, 0.49, "partial"),
])
def test_capture_on_both_rails(value, right, other, expected):
    vdd = 1.0
    q, qn = (right, other) if value else (other, right)
    assert DFF.capture(value, q, qn, 2e-10, vdd) == expected


def test_capture_without_a_crossing_fails():
    with pytest.raises(SystemExit, match="no 50 % crossing"):
        DFF.capture(1, 1.2, 0.0, None, 1.2)


@pytest.mark.parametrize("m, n", [(0.08, 0.02), (0.02, 0.08)])
def test_master_level_takes_the_higher_rail(m, n):
    assert DFF.master_level({"mend_x_1": m, "nend_x_1": n}, "end", "x_1") == 0.08


@pytest.mark.parametrize("value, rail, quiet", [(1, "q", "qn"), (0, "qn", "q")])
def test_cycle_figures_read_the_value_rail(value, rail, quiet):
    cycle = DFF.VALUES.index(value, 1)
    tag = f"chosen_return50_{cycle}"
    values = {f"{kind}_{tag}": 0.0 for kind in DFF.KINDS}
    values.update({f"{rail}_{tag}": 1.1, f"{quiet}_{tag}": 0.004, f"clk_{tag}": 2.4e-10, f"charge_{tag}": -37e-15,
                   f"{'m' if value else 'n'}rise_{tag}": 1.05})
    figures = DFF.cycle_figures(values, "chosen_return50", cycle, 1.08)
    assert figures["result"] == "right"
    assert (figures["peak"], figures["quiet"], figures["decided"]) == (1.1, 0.004, 1.05)
    assert figures["energy"] == pytest.approx(37 * 1.08)


# FLIP-FLOP: MEASUREMENTS

def dff_complete(variants):
    return {name: 1e-10 for name in DFF.wanted(variants)}


def test_dff_complete_run_passes():
    sizing.judge("ss", 0, dff_complete(list(DFF.VARIANTS)), DFF.wanted(list(DFF.VARIANTS)), "ngspice.out")


@pytest.mark.parametrize("name", ["q_chosen_return50_1", "qn_extracted_arrive300_4", "mend_weak200_return0_2",
                                  "nhalf_inverter013_return150_3", "charge_bypass_arrive500_4",
                                  "mrise_bypass_before100_1"])
def test_dff_missing_figure_fails(name):
    variants = list(DFF.VARIANTS)
    values = dff_complete(variants)
    del values[name]
    with pytest.raises(SystemExit, match=f"missing 1 measurements \\({name}\\)"):
        sizing.judge("ss", 0, values, DFF.wanted(variants), "ngspice.out")


def test_dff_delay_may_miss():
    assert not any(name.startswith("clk_") for name in DFF.wanted(list(DFF.VARIANTS)))


def test_dff_garbled_output_fails():
    variants = ["chosen"]
    values = dff_complete(variants)
    del values["q_chosen_return0_2"]
    values.update(sizing.measurements("q_chosen_return0_2 = failed\n"))
    with pytest.raises(SystemExit, match="q_chosen_return0_2"):
        sizing.judge("tt", 0, values, DFF.wanted(variants), "ngspice.out")


@pytest.mark.parametrize("offset, dropped", [(-1e-12, False), (1e-12, True)])
def test_dff_delay_past_the_high_phase_is_dropped(offset, dropped):
    cycle = 2
    text = measurement_line(f"clk_weak100_return0_{cycle}", 1e-9, DFF.clock_fall(cycle + 1) + offset)
    assert DFF.late_delays(text) == ({f"clk_weak100_return0_{cycle}"} if dropped else set())


def test_dff_copies_per_variant():
    names = [DFF.copy_name(variant, timing) for variant, timing, *_ in DFF.copies(list(DFF.VARIANTS))]
    assert len(names) == len(set(names)) == 7 * len(DFF.TIMINGS) + len(DFF.BYPASS_TIMINGS)
    assert "bypass_arrive500" in names and "chosen_arrive500" not in names


# FLIP-FLOP: DECK

def dff_rails(text, copy):
    return {line.split()[0][1:].removesuffix(f"_{copy}"): line for line in text.splitlines()
            if line.startswith("V") and line.endswith(")") and f"_{copy} " in line and "pwl(" in line}


@pytest.mark.parametrize("timing", DFF.TIMINGS + DFF.BYPASS_TIMINGS, ids=lambda item: item[0])
def test_dff_valid_rail_crosses_half_at_its_times(timing):
    name, rise, fall = timing
    variant = "bypass" if timing in DFF.BYPASS_TIMINGS else "chosen"
    vdd = 1.08
    rails = dff_rails(DFF.deck("ss", [variant]), f"{variant}_{name}")
    assert set(rails) == {"d", "dn"}
    for cycle in DFF.REPORTED:
        edge = DFF.clock_fall(cycle)
        valid, spacer = ("d", "dn") if DFF.VALUES[cycle] else ("dn", "d")
        assert level(rails[valid], edge + rise) == pytest.approx(vdd / 2)
        assert level(rails[valid], edge + fall) == pytest.approx(vdd / 2)
        assert level(rails[valid], edge + (rise + fall) / 2) == pytest.approx(vdd)
        assert level(rails[spacer], edge + (rise + fall) / 2) == 0.0
        assert level(rails[valid], edge + fall + DFF.D_RAMP) == 0.0


def test_dff_clock_falls_and_rises_on_its_edges():
    text = DFF.deck("tt", ["chosen"])
    clocks = [line for line in text.splitlines() if line.startswith("Vclk ")]
    assert len(clocks) == 1
    v1, v2, delay, rise, fall, width, period = re.search(r"pulse\((.*)\)", clocks[0]).group(1).split()
    assert (v1, v2) == ("{vdd}", "0")
    seconds = {"n": 1e-9, "p": 1e-12}
    delay, edge, width, period = (float(x[:-1]) * seconds[x[-1]] for x in (delay, rise, width, period))
    assert delay + edge / 2 == pytest.approx(DFF.clock_fall(0))
    assert delay + edge + width + edge / 2 == pytest.approx(DFF.clock_rise(0))
    assert period == pytest.approx(DFF.PERIOD)


def test_dff_header_without_clock_fails():
    with pytest.raises(SystemExit, match="no single CLK source"):
        DFF.with_clock(["* title", "Vload vload 0 {vdd}"])


def test_dff_deck_watches_the_master_after_the_high_phase():
    text = DFF.deck("tt", ["chosen"])
    cycle = 1
    end = DFF.clock_fall(cycle + 1) - DFF.CLOCK_EDGE / 2
    assert re.search(rf"^\.meas tran mend_chosen_return0_{cycle} find v\(xchosen_return0\.m\) at={end * 1e9:.4f}n$",
                     text, re.M)
    assert re.search(rf"^\.meas tran clk_chosen_return0_{cycle} trig v\(clk\) .* targ v\(qn_chosen_return0\) ",
                     text, re.M)


# FLIP-FLOP: VARIANTS

def test_bypass_drops_the_inverters_and_feeds_d_to_the_master():
    before, after = devices(DFF_CDL), devices(DFF.bypass(DFF_CDL))
    assert set(before) - set(after) == set(DFF.INVERTERS)
    assert after["MPD"] == ("MS_N", "D", "MZ")
    assert after["MPD_N"] == ("MS", "D_N", "MZ")
    assert not any(node in ("DI", "DI_N") for nodes in after.values() for node in nodes)
    assert {name for name in after if after[name] != before[name]} == {"MPD", "MPD_N"}


@pytest.mark.parametrize("edit, message", [
    (("MPI DI D_N VDD", "MPI DI D VDD"), "not drawn as the input inverter"),
    (("MNI_N DI_N D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1", "* MNI_N"), "has no MNI_N"),
])
def test_bypass_refuses_another_schematic(edit, message):
    assert edit[0] in DFF_CDL
    with pytest.raises(SystemExit, match=message):
        DFF.bypass(DFF_CDL.replace(edit[0], edit[1]))


def test_bypass_refuses_an_inverter_drawn_twice():
    with pytest.raises(SystemExit, match="not drawn as the input inverter"):
        DFF.bypass(DFF_CDL + device_line(DFF_CDL, "MPI") + "\n")


@pytest.mark.parametrize("variant, device, length", [("weak013", "XMNW1", "0.13"), ("weak200", "XMNW0", "2.0"),
                                                     ("inverter050", "XMPI_N", "0.5"), ("chosen", "XMNW0", "1.50")])
def test_variant_gate_lengths(tmp_path, variant, device, length):
    text = DFF.variant_netlist(variant, DFF_CDL, {}, {}, tmp_path / "none.spice")
    assert re.search(rf"\bl={length}u\b", device_line(text, device))
    assert re.search(rf"^\.SUBCKT dff_{variant} D D_N CLK Q Q_N VDD VSS$", text, re.M)


def test_variant_keeps_its_own_length_over_the_option(tmp_path):
    text = DFF.variant_netlist("weak200", DFF_CDL, {}, {"MNW0": 1.0, "MPI": 0.8}, tmp_path / "none.spice")
    assert re.search(r"\bl=2.0u\b", device_line(text, "XMNW0"))
    assert re.search(r"\bl=0.8u\b", device_line(text, "XMPI"))


def test_bypass_variant_ignores_inverter_overrides(tmp_path):
    text = DFF.variant_netlist("bypass", DFF_CDL, {"MPI": 0.6, "MPD": 1.0}, {"MPI_N": 0.5}, tmp_path / "none.spice")
    assert "XMPI" not in text
    assert re.search(r"\bw=1.0u\b", device_line(text, "XMPD"))


def test_extracted_variant_needs_its_netlist(tmp_path):
    with pytest.raises(SystemExit, match="no extracted netlist"):
        DFF.variant_netlist("extracted", DFF_CDL, {}, {}, tmp_path / "sabl_dff_1.spice")


def test_extracted_variant_is_renamed(tmp_path):
    path = tmp_path / "sabl_dff_1.spice"
    path.write_text("* extracted\n.subckt sabl_dff_1 D D_N CLK Q Q_N VDD VSS\nX0 m clk VSS VSS sg13_lv_nmos\n.ends\n")
    text = DFF.variant_netlist("extracted", DFF_CDL, {}, {}, path)
    assert ".subckt dff_extracted D D_N CLK Q Q_N VDD VSS" in text


@pytest.mark.parametrize("text", ["* nothing\n", ".subckt sabl_dff_1 D\n.ends\n.SUBCKT sabl_dff_1 D\n.ends\n",
                                  ".subckt sabl_dff_10 D\n.ends\n"], ids=["none", "two", "other"])
def test_rename_wants_one_definition(text):
    with pytest.raises(SystemExit, match="definitions of sabl_dff_1, not one"):
        DFF.renamed(text, "dff_extracted")
