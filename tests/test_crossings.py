# ----------------------------------------------------------------------------
# test_crossings.py   crossings table on a known run folder
# ----------------------------------------------------------------------------

from pathlib import Path

from lacmix import crossings

CASE = Path(__file__).parent / "cases" / "crossings"
CORNERS = ["x_a", "x_b"]
FIGURES = [("ota_gm", "gm_ota_us", "uS"), ("ota_gm", "i_pd_vg_ua", "uA"), ("gain", "gain_db", "dB")]


def cells(text, bench, figure):
    line = next(line for line in text.splitlines() if line.startswith(f"| {bench} | {figure} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def run(root=CASE, figures=FIGURES):
    judged = crossings.rows(["rows.toml"], CASE)
    return crossings.table(root, CORNERS, judged, figures)


def test_rows_skip_seeded_statistics():
    judged = crossings.rows(["rows.toml"], CASE)
    assert [row["name"] for row in judged["gain", "gain_db"]] == ["conversion_gain"]


def test_figures_limits_and_marks():
    text, _ = run()
    assert cells(text, "ota_gm", "gm_ota_us")[2:] == ["uS", "ota_gm >= 500 and <= 1000", "600", "**450**"]
    assert cells(text, "ota_gm", "i_pd_vg_ua")[4:] == ["200", "none"]
    assert cells(text, "gain", "gain_db")[3:] == ["conversion_gain >= 6", "8.5", "failed"]
    assert "- ota_gm.gm_ota_us = 450 uS at x_b: ota_gm >= 500 and <= 1000 uS" in text
    assert "- gain at x_a: a note of the post script" in text
    assert "netlist: extracted lacmix_ota; schematic lacmix_bias" in text


def test_missing_figure_and_failed_run_are_problems():
    _, problems = run()
    assert "ota_gm at x_b: no i_pd_vg_ua" in problems
    assert any(problem.startswith("gain at x_b:") and "timestep too small" in problem.lower() for problem in problems)
    assert len(problems) == 2  # gain.rc's 1 (a missed row) is none


def test_clean_subset_has_no_problem():
    _, problems = crossings.table(CASE, ["x_a"], crossings.rows(["rows.toml"], CASE), FIGURES)
    assert problems == []


def test_missing_run_and_bad_status(tmp_path):
    (tmp_path / "gain" / "spec").mkdir(parents=True)
    (tmp_path / "gain.rc").write_text("2\n")
    text, problems = run(tmp_path, [("gain", "gain_db", "dB")])
    assert cells(text, "gain", "gain_db")[4:] == ["no run", "no run"]
    assert problems[0].endswith("gain.rc: signoff sim exited 2")
    assert "gain at x_a: 0 run folders, not one" in problems


def test_crossings_of_the_configuration():
    names = crossings.crossings()
    assert len(names) >= 8 and all(name.startswith("x_") for name in names)
