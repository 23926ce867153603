# ----------------------------------------------------------------------------
# test_twotone.py   intercepts and P1dB on known tones
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lacmix import twotone
from lacmix.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
FLO, F1, F2 = 2.450e9, 2.454e9, 2.455e9


def emf(prf):
    """One side's peak EMF of one tone of prf dBm available into 100 ohm (as lacmix_rfsrc)."""
    return math.sqrt(800 * 10 ** ((prf - 30) / 10)) / 2


def build(folder, prf=-30.0, iip3=2.0, a1=3.0, tone2=1, floor=(0.0, 0.0), tmax=10e-12, drift_mv=0.0, iip2=None):
    """A run folder as tb_twotone.sp leaves it, from a cubic of known intercept.

    The IF differential voltage is a1 x + a3 x^3 of x, the two IF tones (4 and 5 MHz) of one tone's
    differential EMF each, with a3 set so that the input intercept is `iip3` dBm; floor adds tones
    of these amplitudes at 3 and 6 MHz (the numerical floor); the pins carry half the EMF.
    """
    t = np.arange(0.5e-6, 1.5e-6 + 1e-15, 10e-12)
    a = 2 * emf(prf)
    a_ip3 = a * 10 ** ((iip3 - prf) / 20)
    a3 = -4.0 / 3.0 * a1 / a_ip3 ** 2
    x = a * np.cos(2 * np.pi * (F1 - FLO) * t) + tone2 * a * np.cos(2 * np.pi * (F2 - FLO) * t)
    vif = a1 * x + a3 * x ** 3
    if iip2 is not None:
        vif += a1 / (a * 10 ** ((iip2 - prf) / 20)) * x ** 2
    vif += floor[0] * np.cos(2 * np.pi * 3e6 * t + 0.3) + floor[1] * np.cos(2 * np.pi * 6e6 * t + 1.1)
    vif += 2e-3 * np.cos(2 * np.pi * 2 * FLO * t)  # the switching ripple that the IF pole passes
    rf = 0.25 * a * (np.cos(2 * np.pi * F1 * t) + tone2 * np.cos(2 * np.pi * F2 * t))
    cm = 0.35 + 1e-3 * drift_mv * (t - 0.5e-6) / 1e-6
    columns = {"v(rfp)": rf, "v(rfn)": -rf, "v(ifp)": cm + vif / 2, "v(ifn)": cm - vif / 2,
               "iprobe": np.full_like(t, -213e-6), "isup": np.full_like(t, -3.1e-3)}
    np.savetxt(folder / "tran.txt", np.column_stack([t, *columns.values()]), fmt="%.12e",
               header=" ".join(["time", *columns]), comments=" ")
    (folder / "run.log").write_text(
        f"flo_hz = {FLO}\nfrf1_hz = {F1}\nfrf2_hz = {F2}\nprf_dbm = {prf}\ntone2 = {tone2}\n"
        f"tmax_s = {tmax}\narf_v = {emf(prf)}\nvdd_v = 1\ntstop_s = 1.5e-6\nwindow_s = 1.0e-6\n")
    return a, a1, a3


def run(*args):
    done = subprocess.run([sys.executable, "-m", "lacmix.twotone", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("note"):
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return done, values


def test_a_cubic_of_known_intercept(tmp_path):
    a, a1, a3 = build(tmp_path, prf=-30.0, iip3=2.0)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    # A cubic gives third-order products of 3/4 a3 A^3 and fundamentals of a1 A + 9/4 a3 A^3.
    assert values["im3_lo_v"] == pytest.approx(0.75 * abs(a3) * a ** 3, rel=1e-4)
    assert values["im3_hi_v"] == pytest.approx(0.75 * abs(a3) * a ** 3, rel=1e-4)
    assert values["fund_lo_v"] == pytest.approx(a1 * a + 2.25 * a3 * a ** 3, rel=1e-4)
    assert values["vin_lo_v"] == pytest.approx(a / 2, rel=1e-4)
    assert values["vin_hi_v"] == pytest.approx(a / 2, rel=1e-4)
    # The extrapolation reads the intercept less half the fundamental's compression (0.008 dB here).
    assert values["iip3_dbm"] == pytest.approx(2.0, abs=0.02)
    assert values["prf_dbm"] == -30.0
    assert abs(values["cm_drift_mv"]) < 1e-6 and values["ibias_ua"] == pytest.approx(213.0)
    assert "floor_lo_v" not in values


def test_a_square_law_of_known_second_order_intercept(tmp_path):
    build(tmp_path, prf=-30.0, iip3=30.0, iip2=25.0)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["iip2_dbm"] == pytest.approx(25.0, abs=0.01)


def test_the_larger_product_sets_the_intercept():
    # 6 MHz product 6 dB over the 3 MHz one: the intercept is read from the 5 MHz tone and it.
    assert twotone.iip3_dbm(-30.0, 1.0, 1.0, 1e-3, 2e-3) == pytest.approx(-30.0 + (60.0 - 6.0206) / 2, abs=1e-3)
    assert twotone.iip3_dbm(-30.0, 0.5, 1.0, 1e-3, 1e-4) == pytest.approx(-30.0 + 53.9794 / 2, abs=1e-3)


def test_the_floor_run_prints_the_product_bins(tmp_path):
    build(tmp_path, tone2=0, floor=(2e-7, 5e-7))
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["floor_lo_v"] == pytest.approx(2e-7, rel=2e-3)
    assert values["floor_hi_v"] == pytest.approx(5e-7, rel=2e-3)
    assert "iip3_dbm" not in values and "im3_lo_v" not in values


@pytest.mark.parametrize("floor, passes", [((5e-7, 1e-6), True), ((5e-7, 4e-6), False)])
def test_products_against_the_floor(tmp_path, floor, passes):
    (two := tmp_path / "two").mkdir()
    (one := tmp_path / "one").mkdir()
    a, _, a3 = build(two, iip3=2.0)
    build(one, tone2=0, floor=floor)
    product = 0.75 * abs(a3) * a ** 3
    expect = min(20 * math.log10(product / floor[0]), 20 * math.log10(product / floor[1]))
    done, values = run(two, one)
    assert values["im3_above_floor_db"] == pytest.approx(expect, abs=0.01)
    assert (expect >= 30) == passes
    assert done.returncode == (0 if passes else 1), done.stderr


def test_a_floor_at_another_step_cap_is_refused(tmp_path):
    (two := tmp_path / "two").mkdir()
    (one := tmp_path / "one").mkdir()
    build(two)
    build(one, tone2=0, tmax=5e-12)
    done, values = run(two, one)
    assert done.returncode == 1 and "tmax_s" in done.stderr
    assert "im3_above_floor_db" not in values


def test_an_unsettled_run_gives_no_intercept(tmp_path):
    build(tmp_path, drift_mv=3.0)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "iip3_dbm" not in values and "note:" in done.stdout
    assert values["cm_drift_mv"] == pytest.approx(1.5, rel=1e-2)  # half the ramp between the halves' means


def test_missing_data_is_an_error(tmp_path):
    build(tmp_path)
    (tmp_path / "tran.txt").unlink()
    done, values = run(tmp_path)
    assert done.returncode == 1 and "no such file" in done.stderr
    assert not values


def test_a_window_of_broken_periods_is_an_error(tmp_path):
    build(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("frf2_hz = 2455000000.0", "frf2_hz = 2455300000.0"))
    done, values = run(tmp_path)
    assert done.returncode == 1 and "whole number" in done.stderr
    assert "iip3_dbm" not in values


def read_case(name):
    lines = (CASES / name).read_text().splitlines()
    expect = float(next(line for line in lines if line.startswith("# expect")).split("=")[1])
    rows = np.array([line.split() for line in lines if line and not line.startswith("#")][1:], float)
    return rows[:, 0], rows[:, 1], expect


def test_p1db_of_a_known_sweep():
    powers, gains, expect = read_case("twotone_p1db.txt")
    assert twotone.p1db_dbm(powers, gains) == pytest.approx(expect, abs=1e-9)
    # The order of the points does not matter.
    assert twotone.p1db_dbm(powers[::-1], gains[::-1]) == pytest.approx(expect, abs=1e-9)


def test_p1db_of_a_cubic():
    # One tone through a1 x - k x^3: gain 20 log10(1 - 3/4 k/a1 A^2), 1 dB down at A^2 = (1 - 10^-0.05) 4/3 a1/k.
    k_over_a1 = 2.0
    powers = np.arange(-40.0, -4.99, 0.25)
    amplitude = 2 * np.array([emf(p) for p in powers])
    gains = 20 * np.log10(1 - 0.75 * k_over_a1 * amplitude ** 2)
    a_1db = math.sqrt((1 - 10 ** -0.05) * 4 / 3 / k_over_a1)
    # Power of the 1 dB point: invert emf(): A = 2 emf(P) = sqrt(800 P_W), P_W = A^2 / 800.
    expect = 10 * math.log10(a_1db ** 2 / 800) + 30
    assert twotone.p1db_dbm(powers, gains) == pytest.approx(expect, abs=0.01)


def test_p1db_above_the_sweep_is_an_error():
    with pytest.raises(MeasureError, match="above the sweep"):
        twotone.p1db_dbm([-40, -30, -20], [10.0, 9.9, 9.5])


def write_point(directory, prf, gain_avail, gain=None, frf=2.454e9, arf=None, corner="tt"):
    folder = directory / "spec" / "gain" / f"{corner}_frf_{frf}_prf_{prf}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt\n.param frf={frf}\n.param frf=2.454e9\n.param prf=-40\n"
                                   f"tran 10p 1.0u 0.5u 10p\n.param frf={frf}\n.param prf={prf}\n.end\n")
    (folder / "run.log").write_text(f"frf_hz = {frf}\narf_v = {emf(prf) if arf is None else arf}\n")
    lines = ["cm_drift_mv = 0.01", "ibias_ua = 213", f"gain_avail_db = {gain_avail}"]
    lines += [f"gain_db = {gain}"] if gain is not None else ["note: the IF common mode drifts 2 mV across the window, over 1.0 mV: no figure"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_the_p1db_command_reads_a_sweep(tmp_path):
    powers, gains, expect = read_case("twotone_p1db.txt")
    for p, g in zip(powers, gains):
        write_point(tmp_path, p, g, gain=g - 0.3 if p < -5 else None)
    done, values = run("--p1db", tmp_path)
    assert done.returncode == 0, done.stderr
    # unsettled points give no pin-referred gain: no p1db_dbm, only the available gain's point
    assert values["p1db_avail_dbm"] == pytest.approx(expect, abs=1e-6)
    assert "p1db_dbm" not in values and "note:" in done.stdout
    assert done.stdout.count("drifts 2 mV") == 3


def test_the_p1db_command_reads_each_corner(tmp_path):
    powers, gains, expect = read_case("twotone_p1db.txt")
    for p, g in zip(powers, gains):
        write_point(tmp_path, p, g, gain=g, corner="ss_cold")
        write_point(tmp_path, p, g + 1.0, gain=g + 1.0, corner="tt")
    done, values = run("--p1db", tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["p1db_dbm_ss_cold"] == pytest.approx(expect, abs=1e-6)
    assert values["p1db_dbm_tt"] == pytest.approx(expect, abs=1e-6)
    assert "p1db_dbm" not in values


def test_the_p1db_command_checks_the_source_that_ran(tmp_path):
    write_point(tmp_path, -40, 10.0, gain=9.7)
    write_point(tmp_path, -10, 8.0, gain=7.7, arf=emf(-40))  # --at prf did not reach the source
    done, values = run("--p1db", tmp_path)
    assert done.returncode == 1 and "EMF" in done.stderr
    assert "p1db_dbm" not in values


def test_the_p1db_command_needs_each_post_log(tmp_path):
    write_point(tmp_path, -40, 10.0, gain=9.7)
    write_point(tmp_path, -10, 8.0, gain=7.7)
    next((tmp_path / "spec" / "gain").glob("*prf_-10*")).joinpath("post.log").unlink()
    done, values = run("--p1db", tmp_path)
    assert done.returncode == 1 and "post.log" in done.stderr
