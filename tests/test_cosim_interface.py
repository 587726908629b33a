import os
import shutil
import subprocess

import numpy as np
import pytest

from measure import model
from measure.wave import crossings, read_wrdata

STUB = os.path.abspath("tests/cases/cosim_stub.sv")
STUB_DELAY = 500e-12
EDGES = (5e-9, 15e-9, 25e-9)

# The stub's delay comes back with the ADC and d_cosim delays and half the DAC edge, 7 ps in all, and the
# ADC sees the clock up to one time step (1 ps) late. A fixed 0.9 V threshold would move the figure by
# 4.5 ps at 1.98 V and 5.6 ps at 1.62 V, so 3 ps tells the two apart.
TOLERANCE = 3e-12


def run_stub(folder, vdd, vvp="stub.vvp"):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail("%s is not installed" % tool)
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "stub.vvp"), STUB], check=True)
    clock = ["0 0"]
    for edge in EDGES:
        clock += ["%gn 0" % ((edge - 50e-12) * 1e9), "%gn %g" % ((edge + 50e-12) * 1e9, vdd),
                  "%gn %g" % ((edge + 4.95e-9) * 1e9, vdd), "%gn 0" % ((edge + 5.05e-9) * 1e9)]
    deck = ["* d_cosim interface of the model, through a stub of known delay", ".param vdd=%g" % vdd,
            "vclock clock_source 0 pwl(%s)" % " ".join(clock), "rclock clock_source clk 500",
            "vselect1 select1 0 %g" % vdd, "vselect0 select0 0 0"]
    deck += model.interface_models(vdd, vvp)
    deck += ["aadc [clk select1 select0] [clk_digital select1_digital select0_digital] curkey_adc",
             "astub [clk_digital select1_digital select0_digital] [out_digital echo1_digital echo0_digital]"
             " curkey_cosim",
             "adac [out_digital echo1_digital echo0_digital] [out echo1 echo0] curkey_dac",
             "cout out 0 20f", "cecho1 echo1 0 20f", "cecho0 echo0 0 20f",
             ".control", "set num_threads=1", "tran %gp 30n 0 %gp" % (model.TIME_STEP * 1e12, model.TIME_STEP * 1e12), "set wr_singlescale", "set wr_vecnames",
             "wrdata stub.txt v(clk) v(out) v(echo1) v(echo0)", ".endc", ".end"]
    with open(os.path.join(folder, "stub.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_wrdata(os.path.join(folder, "stub.txt"))


def delays(waves, vdd):
    time = waves["time"]
    clock = crossings(time, waves["v(clk)"], vdd / 2, "rise")
    output = np.sort(np.concatenate([crossings(time, waves["v(out)"], vdd / 2, edge) for edge in ("rise", "fall")]))
    assert len(clock) == len(EDGES) and len(output) == len(EDGES)
    return output - clock


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_stub_delay_comes_back_within_three_picoseconds(tmp_path, vdd):
    waves = run_stub(str(tmp_path), vdd)
    measured = delays(waves, vdd)
    assert measured == pytest.approx(np.full(len(EDGES), STUB_DELAY + model.INTERFACE_DELAY), abs=TOLERANCE)


def test_vector_ports_map_from_their_highest_bit(tmp_path):
    waves = run_stub(str(tmp_path), 1.8)
    end = waves["time"] > 26e-9
    assert np.all(waves["v(echo1)"][end] > 1.7)
    assert np.all(waves["v(echo0)"][end] < 0.1)


def test_interface_has_no_default_left():
    lines = model.interface_models(1.8, "curkey_model.vvp")
    text = " ".join(lines)
    assert "in_low=0.9 in_high=0.9" in text
    assert "out_high=1.8" in text and "out_low=0" in text
    assert "t_rise=1e-11" in text and "t_fall=1e-11" in text
    assert "delay=1e-12" in text and "rise_delay=1e-12" in text


@pytest.mark.parametrize("vdd, vvp", [(0, "stub.vvp"), (1.8, ""), (1.8, "my stub.vvp"), (1.8, 'a"b.vvp')])
def test_interface_refuses_a_bad_supply_or_path(vdd, vvp):
    with pytest.raises(ValueError):
        model.interface_models(vdd, vvp)
