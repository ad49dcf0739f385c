import importlib.util
from pathlib import Path

import pytest

from sabl import sizing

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
                                  "data_chain_1", "charge_alate_4"])
def test_missing_xor_figure_fails(name):
    values = complete(XOR)
    del values[name]
    with pytest.raises(SystemExit, match=f"missing 1 measurements \\({name}\\)"):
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
