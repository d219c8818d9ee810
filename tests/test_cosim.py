import subprocess

import numpy as np
import pytest

from pendant_ramp import bench, measure
from pendant_ramp.bench import Corner, Run
from pendant_ramp.measure import MeasurementError

CLOCKS = 12


def corner_in(folder):
    return Corner(name="tt", vdd=3.3, dvdd=1.2, header=folder / "none", netlist=folder / "none", folder=folder)


def test_sequencer_runs_in_a_folder_with_capitals(tmp_path):
    if not bench.SEQUENCER.exists():
        pytest.fail(f"{bench.SEQUENCER} is missing: run make rtl first")
    folder = tmp_path / "Run_Folder_With_Capitals"
    folder.mkdir()
    stop = bench.RESET_S + CLOCKS * bench.CLOCK_NS * 1e-9
    lines = [
        "sequencer alone through d_cosim",
        *Run("cosim", 0.74, periods=0).logic(corner_in(folder)),
        "vdecision decision 0 0",
        f".tran 5n {stop:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata cosim.txt v(seq_init) v(seq_step)",
        ".endc",
        ".end",
    ]
    (folder / "cosim.sp").write_text("\n".join(lines) + "\n")

    # a hang here is the fault being tested, so it must fail, not wait
    result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    columns = measure.read_wrdata(folder / "cosim.txt", ["v(seq_init)", "v(seq_step)"])
    time = columns["time"]
    step_on = measure.rising_edges(time, columns["v(seq_step)"], 0.6)
    init_off = measure.rising_edges(time, -columns["v(seq_init)"], -0.6)
    assert len(step_on) == 1 and len(init_off) == 1

    # the oscillator rises half a clock after zero; the sequencer waits two clocks for its pd synchroniser,
    # init ends and step starts on the sixth rising edge after reset, and the outputs leave the logic half
    # a clock after their edge
    clock = bench.CLOCK_NS * 1e-9
    release = bench.RESET_S * 0.8 + 1e-9
    first_edge = (np.ceil(release / clock - 0.5) + 0.5) * clock
    # the crossing at half of dvdd comes half an edge later, plus the drive network's delay
    expected = first_edge + 5.5 * clock + 0.5 * bench.EDGE_NS * 1e-9 + 0.69 * bench.DRIVE_OHMS * bench.DRIVE_FARADS
    assert abs(init_off[0] - expected) < 5e-9
    assert abs(step_on[0] - expected) < 5e-9

def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.sequencer_library(tmp_path, tmp_path / "none.vvp")


def test_garbled_sequencer_fails(tmp_path):
    source = tmp_path / "garbled.vvp"
    source.write_text("module sequencer;\nendmodule\n")
    with pytest.raises(MeasurementError):
        bench.sequencer_library(tmp_path, source)


def test_library_name_is_lower_case_and_relative(tmp_path):
    folder = tmp_path / "Mixed_Case"
    folder.mkdir()
    name = bench.sequencer_library(folder)
    assert name == name.lower() and "/" not in name
    assert (folder / name).read_bytes() == bench.SEQUENCER.read_bytes()


def test_strobe_time_known_answer():
    # first rising edge after the reset release at 0.475 us, strobe leaves 522.5 clocks later
    assert bench.strobe_time(0) == pytest.approx(99.75e-6, abs=1e-12)
    assert bench.strobe_time(3) - bench.strobe_time(0) == pytest.approx(3 * bench.PERIOD_S, abs=1e-12)


def test_probe_ends_between_strobe_and_precharge():
    clock = bench.CLOCK_NS * 1e-9
    for periods in (1, 2):
        job = Run("probe", 0.74, periods=periods, probe=True)
        strobe = bench.strobe_time(periods - 1)
        assert strobe + 20e-9 < job.stop_time() < strobe + clock - 20e-9
    assert Run("loop", 0.74, periods=1).stop_time() > bench.strobe_time(0) + 4 * clock
