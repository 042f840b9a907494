import ctypes
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "sloop_sar_cosim.so"
PERIOD = 100e-9
OUTPUTS = ["d5", "d4", "d3", "d2", "d1", "d0", "cmp_clk", "done"]
CLOCK = "pulse(0 1.8 50n 1n 1n 49n 100n)"

DECK = """\
SAR model in d_cosim, logic only
.model logic d_cosim simulation="{library}" delay=100p
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

vclk clk 0 {clock}
vrst rst_n 0 {reset}
ven en 0 pwl(0 0 1025n 0 1026n 1.8)
vpd pd 0 {pd}
vcmp cmp 0 {cmp}

ain [clk rst_n en pd cmp] [clk_d rst_n_d en_d pd_d cmp_d] to_digital
asar [clk_d rst_n_d en_d pd_d cmp_d] [d5_d d4_d d3_d d2_d d1_d d0_d cmp_clk_d done_d] logic
aout [d5_d d4_d d3_d d2_d d1_d d0_d cmp_clk_d done_d] [d5 d4 d3 d2 d1 d0 cmp_clk done] to_analog

.control
set num_threads=1
tran 0.1n {stop} 0 1n
{measures}
.endc
.end
"""


def simulate(library, folder, clock, reset, cmp, pd="0", stop=5.5e-6):
    measures = ["meas tran t_clk when v(clk)=0.9 rise=1",
                "meas tran t_en when v(en)=0.9 rise=1"]
    for name in OUTPUTS:
        measures += [f"meas tran {name}_min min v({name}) from=1n to={stop}",
                     f"meas tran {name}_max max v({name}) from=1n to={stop}",
                     f"meas tran {name}_end find v({name}) at={stop - 0.1e-6}"]
    measures += ["meas tran t_strobe when v(cmp_clk)=0.9 rise=1",
                 "meas tran t_done when v(done)=0.9 rise=1"]
    deck = folder / "cosim.sp"
    deck.write_text(DECK.format(library=library, clock=clock, reset=reset, cmp=cmp, pd=pd,
                                stop=stop, measures="\n".join(measures)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def high(figures, name):
    return figures[name] > 0.9


# BUILD

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    result = subprocess.run(["make", f"COSIM_DIR={folder}", str(folder / LIBRARY)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / LIBRARY


def test_build_makes_the_library(library):
    assert library.is_file()
    assert hasattr(ctypes.CDLL(str(library)), "Cosim_setup")

    # d_cosim binds pins by position, so the model must keep one vector each way
    headers = library.parent / "sloop_sar_cosim_obj_dir"
    assert re.findall(r"VL_DATA\(.*\)", (headers / "inputs.h").read_text()) == ["VL_DATA(8,pins_in,4,0)"]
    assert re.findall(r"VL_DATA\(.*\)", (headers / "outputs.h").read_text()) == ["VL_DATA(8,pins_out,7,0)"]
    assert re.findall(r"VL_DATA\(.*\)", (headers / "inouts.h").read_text()) == []


# RESET

@pytest.mark.parametrize("clock", ["0", CLOCK], ids=["clock_stopped", "clock_running"])
def test_outputs_hold_reset_values(library, tmp_path, clock):
    figures = simulate(library, tmp_path, clock, reset="0", cmp="1.8")
    assert figures["d5_min"] > 1.7
    for name in OUTPUTS[1:]:
        assert figures[f"{name}_max"] < 0.1, name


# CALIBRATION

@pytest.mark.parametrize("cmp, code", [("1.8", 0b111111), ("0", 0b000000)])
def test_search_edges_and_code(library, tmp_path, cmp, code):
    figures = simulate(library, tmp_path, CLOCK, reset="pwl(0 0 320n 0 321n 1.8)", cmp=cmp)
    start = figures["t_clk"]
    en_edge = math.floor((figures["t_en"] - start) / PERIOD)
    assert math.floor((figures["t_strobe"] - start) / PERIOD) - en_edge == 17
    assert math.floor((figures["t_done"] - start) / PERIOD) - en_edge == 39

    bits = [high(figures, f"d{index}_end") for index in range(6)]
    assert sum(bit << index for index, bit in enumerate(bits)) == code
    assert high(figures, "done_end")
    assert not high(figures, "cmp_clk_end")


# POWER-DOWN

def test_pd_in_the_wait_restarts_the_search(library, tmp_path):
    figures = simulate(library, tmp_path, CLOCK, reset="pwl(0 0 320n 0 321n 1.8)", cmp="1.8",
                       pd="pwl(0 0 1525n 0 1526n 1.8 2025n 1.8 2026n 0)", stop=6.5e-6)
    start = figures["t_clk"]
    pd_edge = math.floor((2025.5e-9 - start) / PERIOD)
    assert math.floor((figures["t_strobe"] - start) / PERIOD) - pd_edge == 17
    assert math.floor((figures["t_done"] - start) / PERIOD) - pd_edge == 39

    bits = [high(figures, f"d{index}_end") for index in range(6)]
    assert sum(bit << index for index, bit in enumerate(bits)) == 0b111111
    assert high(figures, "done_end")
