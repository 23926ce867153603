# ----------------------------------------------------------------------------
# test_post.py   post scripts on run folders of known tones
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
RECIPES = {name: recipe for name, recipe in json.loads((CASES / "post_gain.json").read_text()).items() if name != "about"}


def build(folder, r):
    """A run folder as tb_gain.sp leaves it: run.log with the echoed parameters and a linearized tran.txt."""
    t = np.arange(0.5e-6, 1.0e-6 + 1e-15, 50e-12)
    fif = r["frf"] - r["flo"]
    rf = 0.5 * r["rf_diff"] * np.sin(2 * np.pi * r["frf"] * t)
    iff = 0.5 * r["if_diff"] * np.sin(2 * np.pi * fif * t)
    cm = r["cm"] + 2e-3 * r["drift_mv"] * (t - 0.5e-6) / 500e-9
    columns = {"v(rfp)": rf, "v(rfn)": -rf, "v(ifp)": cm + iff, "v(ifn)": cm - iff, "vg": np.full_like(t, r["vg"]),
               "iprobe": np.full_like(t, -1e-6 * r["ibias_ua"]), "isup": np.full_like(t, -1e-3 * r["isup_ma"]),
               "igm": np.full_like(t, 0.8e-3),
               "ifamp_headroom": r["headroom"] + 0.02 * np.sin(2 * np.pi * fif * t)}
    rows = np.column_stack([t, *columns.values()])
    np.savetxt(folder / "tran.txt", rows, fmt="%.9e", header=" ".join(["time", *columns]), comments=" ")
    (folder / "run.log").write_text(f"frf_hz = {r['frf']}\nflo_hz = {r['flo']}\narf_v = {r['arf']}\nvdd_v = {r['vdd']}\ntstop_s = 1.0e-6\nwindow_s = 500e-9\n")


def post(bench, folder):
    done = subprocess.run([sys.executable, "-m", "lacmix.post", bench, str(folder)], cwd=ROOT, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return done, values


@pytest.mark.parametrize("name", sorted(RECIPES))
def test_gain_and_power_from_known_tones(tmp_path, name):
    recipe = RECIPES[name]
    build(tmp_path, recipe)
    for bench in ("gain", "power"):
        done, values = post(bench, tmp_path)
        assert done.returncode == 0, done.stderr
        for key, value in recipe["expect"].items():
            if key in values or bench == "gain" and key != "p_active_mw" or bench == "power" and key == "p_active_mw":
                assert values[key] == pytest.approx(value, rel=2e-3, abs=1e-4), key
        for key in recipe.get("absent", []):
            assert key not in values
        if recipe.get("absent"):
            assert "note:" in done.stdout


def test_missing_data_is_an_error_not_a_figure(tmp_path):
    build(tmp_path, RECIPES["settled"])
    (tmp_path / "tran.txt").unlink()
    done, values = post("gain", tmp_path)
    assert done.returncode == 1
    assert "gain_db" not in values
    assert "no such file" in done.stderr


def test_a_missing_parameter_is_an_error(tmp_path):
    build(tmp_path, RECIPES["settled"])
    (tmp_path / "run.log").write_text("flo_hz = 2.45e9\n")
    done, values = post("gain", tmp_path)
    assert done.returncode == 1 and not values
    assert "frf_hz" in done.stderr


def test_an_unknown_bench_is_a_usage_error(tmp_path):
    done, _ = post("nobench", tmp_path)
    assert done.returncode == 2


WAKE = {name: recipe for name, recipe in json.loads((CASES / "post_wakeup.json").read_text()).items() if name != "about"}
RELEASE, T_END, T_SETTLE, LIVE = 100e-9, 4.1e-6, 0.26e-6, 100e-9


def build_wakeup(folder, r, t_end=T_END):
    """A run folder as tb_wakeup.sp leaves it: run.log, live.txt (the live reference) and wake.txt (the released run)."""
    t = np.arange(0.0, t_end + 1e-15, 100e-12)
    rise = np.where(t >= RELEASE, 1.0 - np.exp(-np.clip(t - RELEASE, 0, None) / (1e-9 * r["tau_ns"])), 0.0)
    last = np.clip(t - (t_end - 0.5e-6), 0, None) / 0.5e-6
    cm = r["cm_final"] * rise + 1e-3 * r["final_drift_mv"] * last
    columns = {"v(ifp)": cm, "v(ifn)": cm, "iprobe": -1e-6 * r["ib_final_ua"] * rise}
    np.savetxt(folder / "wake.txt", np.column_stack([t, *columns.values()]), fmt="%.9e", header=" ".join(["time", *columns]), comments=" ")
    tl = np.arange(T_SETTLE, T_SETTLE + LIVE + 1e-15, 100e-12)
    cml = r["live_cm"] + 1e-3 * r["live_drift_mv"] * (tl - T_SETTLE) / LIVE
    live = {"v(ifp)": cml, "v(ifn)": cml, "iprobe": np.full_like(tl, -1e-6 * r["live_ib_ua"])}
    np.savetxt(folder / "live.txt", np.column_stack([tl, *live.values()]), fmt="%.9e", header=" ".join(["time", *live]), comments=" ")
    (folder / "run.log").write_text(f"flo_hz = 2.45E+09\ntsettle_s = {T_SETTLE}\ntlive_s = {T_SETTLE + LIVE}\n"
                                    f"live_window_s = 100e-9\nt_release_s = 100e-9\n")


@pytest.mark.parametrize("name", sorted(WAKE))
def test_wakeup_from_known_rises(tmp_path, name):
    recipe = WAKE[name]
    build_wakeup(tmp_path, recipe)
    done, values = post("wakeup", tmp_path)
    assert done.returncode == 0, done.stderr
    for key, value in recipe["expect"].items():
        assert values[key] == pytest.approx(value, abs=1e-3), key
    for key in recipe.get("absent", []):
        assert key not in values
    if "says" in recipe:
        assert recipe["says"] in done.stdout


def test_a_wakeup_run_under_4_us_after_the_release_is_an_error(tmp_path):
    build_wakeup(tmp_path, WAKE["woke"], t_end=4.0e-6)
    done, values = post("wakeup", tmp_path)
    assert done.returncode == 1 and "t_wake_us" not in values
    assert "under 4 us" in done.stderr


def build_compression(folder, headroom_small, headroom_large):
    """Both runs of tb_compression.sp: the -40 dBm run kept from 0.27 us, the -14 dBm run from 0.5 us,
    the IF tone 1 dB lower at -14 dBm; each run's tail headroom a 10 mV sine about its mean."""
    frf, flo = 2.454e9, 2.450e9
    runs = (("tran_small.txt", 0.27e-6, 0.0120, headroom_small), ("tran_large.txt", 0.5e-6, 0.0120 * 10 ** (-1 / 20), headroom_large))
    for file, start, if_diff, headroom in runs:
        t = np.arange(start, start + 500e-9 + 1e-15, 50e-12)
        rf = 0.5 * 0.0040 * np.sin(2 * np.pi * frf * t)
        iff = 0.5 * if_diff * np.sin(2 * np.pi * (frf - flo) * t)
        columns = {"v(rfp)": rf, "v(rfn)": -rf, "v(ifp)": 0.17 + iff, "v(ifn)": 0.17 - iff, "iprobe": np.full_like(t, -2e-4),
                   "ifamp_headroom": headroom + 0.01 * np.sin(2 * np.pi * 2 * flo * t)}
        np.savetxt(folder / file, np.column_stack([t, *columns.values()]), fmt="%.9e", header=" ".join(["time", *columns]), comments=" ")
    (folder / "run.log").write_text(f"frf_hz = {frf}\nflo_hz = {flo}\ntstop_small_s = 7.7e-07\ntstop_large_s = 1e-06\nwindow_s = 500e-9\n")


@pytest.mark.parametrize("small, large", [(0.15, 0.12), (0.12, 0.15)])
def test_compression_headroom_is_the_least_of_both_runs(tmp_path, small, large):
    build_compression(tmp_path, small, large)
    done, values = post("compression", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["if_amp_headroom_small_v"] == pytest.approx(small - 0.01, abs=2e-4)
    assert values["if_amp_headroom_large_v"] == pytest.approx(large - 0.01, abs=2e-4)
    assert values["if_amp_headroom_v"] == pytest.approx(0.11, abs=2e-4)


def test_compression_reads_each_run_after_its_own_settling(tmp_path):
    """The gain drop of the two runs, each read over the window after its own settling."""
    frf, flo = 2.454e9, 2.450e9
    build_compression(tmp_path, 0.15, 0.12)
    done, values = post("compression", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["gain_drop_db"] == pytest.approx(1.0, abs=1e-3)
    (tmp_path / "run.log").write_text(f"frf_hz = {frf}\nflo_hz = {flo}\ntstop_s = 1e-06\nwindow_s = 500e-9\n")
    done, values = post("compression", tmp_path)
    assert done.returncode == 1 and "tstop_small_s" in done.stderr
