# tavcodes tests

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "tavcodes.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import tavcodes  # noqa: E402

K_CASE = 0.0065
MV = 0.01


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.stderr = process.stderr
        self.figures = {}
        for line in process.stdout.splitlines():
            name, _, value = line.partition(" = ")
            self.figures[name] = float(value)

    def __getitem__(self, name):
        return self.figures[name]


def run(mode, case=None, path=None, env=None, cwd=ROOT, ratio=K_CASE):
    arguments = [sys.executable, str(SCRIPT)]
    if ratio is not None:
        arguments += ["--k", str(ratio)]
    arguments.append(mode)
    if case is not None:
        arguments.append(str(CASES / f"{case}.dat"))
    if path is not None:
        arguments.append(str(path))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    process = subprocess.run(arguments, capture_output=True, text=True, env=environment, cwd=cwd, timeout=60)
    return Result(process)


def failed(result, fragment):
    last = result.stderr.strip().splitlines()[-1]
    return result.code != 0 and last.startswith("tavcodes: error:") and fragment in last


def law(code, ratio=K_CASE):
    return tavcodes.V_CAL * (1.0 - ratio) ** (-code)


# Sweep

SWEEP_ENERGY_PJ = (3.3 * (10e-6 * 400e-9 + 1e-6 * 980e-9) + 1.2 * (1e-6 * 1500e-9 + 20e-6 * 1460e-9)) * 1e12


def test_sweep_worst_positive_first():
    result = run("sweep", "sweep_a")
    assert result.code == 0, result.stderr
    assert result["err_max_mv"] == pytest.approx(abs(law(46) - 3.3) * 1e3, abs=MV)
    assert result["err_1v8_mv"] == pytest.approx((law(-52) - 1.8) * 1e3, abs=MV)
    assert result["err_3v0_mv"] == pytest.approx((law(26) - 2.996) * 1e3, abs=MV)
    assert result["raw_1v6"] == 38
    assert result["raw_2v5"] == 111
    assert result["raw_3v3"] == 156
    assert result["e_conv_3v3_pj"] == pytest.approx(SWEEP_ENERGY_PJ, rel=1e-4)
    assert result["under_1v0"] == 1
    assert result["under_0v0"] == 1


def test_sweep_worst_negative_last():
    result = run("sweep", "sweep_b")
    assert result.code == 0, result.stderr
    assert result["err_max_mv"] == pytest.approx(abs(law(-74) - 1.6) * 1e3, abs=MV)
    assert law(-74) < 1.6
    assert result["err_1v8_mv"] == pytest.approx((law(-49) - 1.8) * 1e3, abs=MV)
    assert result["err_3v0_mv"] == pytest.approx((law(29) - 2.996) * 1e3, abs=MV)
    assert result["raw_3v3"] == 154


def test_sweep_ratio_from_command_line():
    # The same codes read through a 20 percent larger ratio
    result = run("sweep", "sweep_a", ratio=1.2 * K_CASE)
    assert result.code == 0, result.stderr
    assert result["err_3v0_mv"] == pytest.approx((law(26, 1.2 * K_CASE) - 2.996) * 1e3, abs=MV)
    assert result["err_1v8_mv"] == pytest.approx((law(-52, 1.2 * K_CASE) - 1.8) * 1e3, abs=MV)


def test_sweep_default_ratio_is_k_typ():
    result = run("sweep", "sweep_a", ratio=None)
    assert result.code == 0, result.stderr
    assert result["err_3v0_mv"] == pytest.approx((law(26, tavcodes.K_TYP) - 2.996) * 1e3, abs=MV)


@pytest.mark.parametrize("ratio", ["0", "-0.0065", "0.5", "k"])
def test_bad_ratio(ratio):
    arguments = [sys.executable, str(SCRIPT), "--k", ratio, "sweep", str(CASES / "sweep_a.dat")]
    process = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    assert process.returncode == 2
    assert process.stdout == ""


def test_sweep_ignores_valid_in_reset():
    glitch, clean = run("sweep", "sweep_reset_glitch"), run("sweep", "sweep_a")
    assert glitch.code == 0, glitch.stderr
    assert glitch.figures == clean.figures


def test_sweep_energy_from_first_start():
    # sweep_b repeats START inside the 3.3 V reading
    assert run("sweep", "sweep_b")["e_conv_3v3_pj"] == pytest.approx(SWEEP_ENERGY_PJ, rel=1e-4)


def test_sweep_counted_1v0_reading_passes():
    result = run("sweep", "sweep_fast_under")
    assert result.code == 0, result.stderr
    assert result["under_1v0"] == 0


@pytest.mark.parametrize("case, fragment", [
    ("sweep_wrap", "reads 5.29"),
    ("sweep_under_zero", "does not assert UNDER"),
    ("sweep_no_1v8", "of 1.8 V"),
    ("sweep_open", "never completes"),
])
def test_sweep_failures(case, fragment):
    assert failed(run("sweep", case), fragment)


def test_sweep_prints_figures_before_a_flag_failure():
    result = run("sweep", "sweep_wrap")
    assert result.code == 1
    assert result["under_1v0"] == 0


def selector_lines(result):
    return [line.rsplit("selector: ", 1)[1] for line in result.stderr.splitlines() if "selector: " in line]


def test_sweep_selector_per_reading():
    result = run("sweep", "sweep_a")
    assert result.code == 0, result.stderr
    assert selector_lines(result) == ["store"] * 3 + ["cal"] * 5


def test_sweep_selector_none_and_both():
    result = run("sweep", "sweep_selectors")
    assert result.code == 0, result.stderr
    assert selector_lines(result) == ["cal", "store", "none", "store", "cal", "both", "cal", "cal"]
    assert result.figures == run("sweep", "sweep_a").figures


def test_sweep_needs_selector_gates(tmp_path):
    text = (CASES / "sweep_a.dat").read_text().replace(" gs ", " gx ", 1)
    (tmp_path / "sweep.dat").write_text(text)
    assert failed(run("sweep", path=tmp_path / "sweep.dat"), "missing column gs")


# Long sweep

@pytest.mark.parametrize("case", ["sweep_long_rising", "sweep_long_falling"])
def test_sweep_long(case):
    result = run("sweep_long", case)
    assert result.code == 0, result.stderr
    assert result["readings_2v5"] == 5
    assert result["err_2v5_min_mv"] == pytest.approx((law(-2) - 2.5) * 1e3, abs=MV)
    assert result["err_2v5_max_mv"] == pytest.approx((law(3) - 2.5) * 1e3, abs=MV)
    assert result["vmax_sag_2v5_mv"] == pytest.approx(16.0, abs=MV)
    assert result["vmax_sag_mv"] == pytest.approx(30.0, abs=MV)
    assert result["err_3v0_mv"] == run("sweep", "sweep_a")["err_3v0_mv"]


def test_sweep_long_needs_vmax():
    assert failed(run("sweep_long", "sweep_a"), "missing column vmax")


# Drift

def test_drift():
    result = run("drift", "drift_a")
    assert result.code == 0, result.stderr
    assert result["err_stale_mv"] == pytest.approx((law(16) - 3.0) * 1e3, abs=MV)
    assert result["err_recal_mv"] == pytest.approx((law(28) - 3.0) * 1e3, abs=MV)
    assert result["raw_stale"] == 96
    assert result["raw_recal"] == 97
    assert result["n_cal_stale"] == 80
    assert result["n_cal_recal"] == 69
    assert result["vdd12_cal_v"] == pytest.approx(1.08, abs=1e-6)
    assert result["vdd12_read_v"] == pytest.approx(1.32, abs=1e-6)


def test_drift_default_ratio_is_k_typ():
    result = run("drift", "drift_a", ratio=None)
    assert result.code == 0, result.stderr
    assert result["err_recal_mv"] == pytest.approx((law(28, tavcodes.K_TYP) - 3.0) * 1e3, abs=MV)


@pytest.mark.parametrize("case, fragment", [
    ("drift_late_recal", "one reading with RECAL low after the calibration, found 2"),
    ("drift_swapped", "before the one with RECAL low"),
    ("drift_open", "never completes"),
    ("drift_no_cal_sample", "never sampled VCAL"),
    ("drift_no_move", "VDD12 moved by +0 mV"),
    ("drift_no_recal", "missing column recal"),
    ("sweep_a", "missing column vdd12"),
])
def test_drift_failures(case, fragment):
    assert failed(run("drift", case), fragment)


def test_drift_prints_figures_before_a_sequence_failure():
    result = run("drift", "drift_no_cal_sample")
    assert result.code == 1
    assert result["err_recal_mv"] == pytest.approx((law(28) - 3.0) * 1e3, abs=MV)


# Wake

def test_wake():
    result = run("wake", "wake_a")
    assert result.code == 0, result.stderr
    assert result["t_first_code_us"] == pytest.approx(5.15, abs=1e-4)
    assert result["t_conv_3v3_us"] == pytest.approx(1.15, abs=1e-4)
    assert result["v_first_v"] == pytest.approx(law(43), abs=1e-4)


@pytest.mark.parametrize("case, fragment", [
    ("wake_wrong_code", "not within 100 mV"),
    ("wake_early_step", "before the calibration sample ended"),
    ("wake_no_valid", "VALID never rises"),
])
def test_wake_failures(case, fragment):
    assert failed(run("wake", case), fragment)


# Core benches

def test_point():
    result = run("point", "point_a")
    assert result.code == 0, result.stderr
    assert result["n_cal"] == 25
    assert result["n_3v0"] == 56
    assert result["err_3v0_mv"] == pytest.approx((law(56 - 25) - 3.0) * 1e3, abs=MV)


def test_point_needs_calibration_first():
    assert failed(run("point", "point_swapped"), "expected cal then store")


def test_point_stopped_after_the_loss():
    result = run("point", "point_stopped")
    assert result.code == 0, result.stderr
    assert result["n_cal"] == 25
    assert result["n_3v0"] == 56


def test_point_stopped_before_win_is_read():
    assert failed(run("point", "point_stopped_early"), "before win is read")


def race_answer(vin=1.8, v_end=1.25):
    step = 0
    while vin * (1 - K_CASE) ** (step + 1) >= v_end:
        step += 1
    return step, vin * (1 - K_CASE) ** (step + 1)


@pytest.mark.parametrize("case", ["race_a", "race_b"])
def test_race(case):
    result = run("race", case)
    raw, v_end = race_answer()
    assert result.code == 0, result.stderr
    assert result["raw_1v8"] == raw
    assert result["v_end_v"] == pytest.approx(v_end, abs=1e-4)
    assert result["win_setup_ns"] == pytest.approx(0.35, abs=1e-4)
    assert result["win_hold_ns"] == pytest.approx(0.45, abs=1e-4)


def test_race_rail_ramp_from_zero():
    # Signals a microvolt above a rail that is still at 0 V read low
    ramp, small = run("race", "race_ramp"), run("race", "race_small")
    assert ramp.code == 0, ramp.stderr
    assert ramp.figures == small.figures


def test_race_threshold_follows_rail():
    # WIN reaches 0.62 V at the losing tick, under half of a 1.32 V rail
    result = run("race", "race_glitch")
    assert result.code == 0, result.stderr
    assert result["raw_1v8"] == race_answer()[0]


def stepped(v):
    for edge, ratio in ((3.15, 0.0072), (2.75, 0.0068), (2.25, 0.0065), (1.8, 0.0062)):
        if v > edge:
            return ratio
    return 0.0060


def discharge_levels(ratio, v_end):
    levels = []
    vs = 3.3
    while True:
        vs *= 1 - ratio(vs)
        levels.append(vs)
        if vs < v_end:
            return np.array(levels)


def test_discharge_stepped():
    result = run("discharge", "discharge_stepped")
    assert result.code == 0, result.stderr
    levels = discharge_levels(stepped, 1.25)
    fitted = (levels >= 1.6) & (levels <= 3.3)
    slope = np.polyfit(np.flatnonzero(fitted), np.log(levels[fitted]), 1)[0]
    expected = {"k_3v3": 0.0072, "k_3v0": 0.0068, "k_2v5": 0.0065, "k_2v0": 0.0062, "k_1v6": 0.0060}
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=1e-4), name
    assert result["k_spread"] == pytest.approx(0.0072 / 0.0060 - 1, rel=1e-4)
    assert result["lsb_3v3_mv"] == pytest.approx(0.0072 * 3300, rel=1e-4)
    assert result["k_fit"] == pytest.approx(1 - math.exp(slope), rel=1e-4)
    assert result["raw_3v3"] == len(levels) - 1


def test_discharge_flat():
    result = run("discharge", "discharge_flat")
    assert result.code == 0, result.stderr
    for name in ("k_3v3", "k_3v0", "k_2v5", "k_2v0", "k_1v6", "k_fit"):
        assert result[name] == pytest.approx(K_CASE, rel=1e-4), name
    assert abs(result["k_spread"]) < 1e-6


def test_discharge_ticks_on_to_the_end():
    flat = run("discharge", "discharge_flat")
    result = run("discharge", "discharge_ticks_on")
    assert result.code == 0, result.stderr
    assert result["k_fit"] == pytest.approx(K_CASE, rel=1e-4)
    assert result["raw_3v3"] == flat["raw_3v3"]


def test_discharge_1v6_from_wider_band():
    result = run("discharge", "discharge_high_end")
    assert result.code == 0, result.stderr
    assert result["k_1v6"] == pytest.approx(0.0060, rel=1e-4)


def test_discharge_without_1v6_step():
    assert failed(run("discharge", "discharge_no_1v6"), "5 percent of 1.6 V")


def test_wrong_bench_for_trace():
    assert failed(run("point", "race_a"), "expected two conversions")
    assert failed(run("discharge", "race_a"), "3 percent of 3.3 V")


# Broken inputs

@pytest.mark.parametrize("case, fragment", [
    ("nonexistent", "no such file"),
    ("empty", "empty file"),
    ("header_only", "truncated"),
    ("no_header", "no column names"),
    ("short_row", "truncated, the last row has 6 of 9"),
    ("no_line_end", "truncated"),
    ("race_cut", "never completes"),
    ("text_value", "garbled, line 41 holds '1.2x'"),
    ("nan_value", "garbled, line 41 holds nan"),
    ("extra_value", "garbled, line 41 has 10 values"),
    ("time_back", "time runs backwards"),
    ("time_repeat", "time repeats"),
    ("no_win", "missing column win"),
    ("twice_named", "appears twice"),
])
def test_broken_input(case, fragment):
    assert failed(run("race", case), fragment)


def test_missing_sweep_columns():
    assert failed(run("sweep", "race_a"), "missing column vstore_src")


# Command line

def test_default_file_in_signoff_dir(tmp_path):
    shutil.copy(CASES / "race_a.dat", tmp_path / "race.dat")
    result = run("race", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.code == 0, result.stderr
    assert result["raw_1v8"] == race_answer()[0]


def test_no_file_and_no_signoff_dir():
    assert failed(run("race"), "SIGNOFF_DIR is not set")


def test_unknown_mode():
    assert run("nokit", "race_a").code != 0


# Real ngspice output

def test_ngspice_wrdata(tmp_path):
    shutil.copy(CASES / "wrdata_race.sp", tmp_path)
    process = subprocess.run(["ngspice", "-b", "wrdata_race.sp"], cwd=tmp_path, capture_output=True,
                             text=True, timeout=120)
    assert process.returncode == 0, process.stderr
    result = run("race", path=tmp_path / "race.dat")
    assert result.code == 0, result.stderr
    assert result["raw_1v8"] == 18
    assert result["v_end_v"] == pytest.approx(1.8 * math.exp(-142.525 / 100), abs=1e-4)
    assert result["win_setup_ns"] == pytest.approx(2.45, abs=1e-3)
    assert result["win_hold_ns"] == pytest.approx(2.55, abs=1e-3)
