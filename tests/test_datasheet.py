"""lacmix.datasheet on synthetic run folders whose answers are known (tests/cases/datasheet_*, see their README)."""

import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lacmix import datasheet, measure
from lacmix.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIGNOFF, RUNS = CASES / "datasheet_signoff", CASES / "datasheet_runs"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lacmix.limits.toml").read_text())["spec"]}
OWN = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lacmix.toml").read_text())["spec"]}


def generate(capsys, signoff, runs, out, *extra):
    code = datasheet.main(["--signoff", str(signoff), "--datasheet", str(runs), "--out", str(out), *extra])
    return code, capsys.readouterr()


def table(text):
    """{(row name, corner): [value, limit, margin, tag, status]} of the datasheet's table."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 7 and cells[0] not in ("Row", "---"):
            found[(cells[0], cells[1].split(",")[0])] = cells[2:]
    return found


def number(cell):
    return float(cell.split()[0])


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    out = tmp_path_factory.mktemp("doc")
    code = datasheet.main(["--signoff", str(SIGNOFF), "--datasheet", str(RUNS), "--out", str(out)])
    return code, out, (out / "datasheet.md").read_text() if (out / "datasheet.md").is_file() else ""


def test_p1db_by_interpolation():
    # 1 dB under 10.0 is 9.0: between -10 dBm (9.2) and -8 dBm (8.8), halfway.
    p1, how = datasheet.p1db_dbm([-40, -30, -20, -10, -8], [10.0, 10.0, 9.9, 9.2, 8.8])
    assert p1 == pytest.approx(-9.0) and "-10" in how and "-8" in how
    p1, how = datasheet.p1db_dbm([-8, -40, -10], [8.5, 10.0, 9.5])  # order of the points does not matter
    assert p1 == pytest.approx(-9.0)
    assert datasheet.p1db_dbm([-40, -20, -10], [10.0, 9.5, 9.0])[0] == pytest.approx(-10.0)


def test_p1db_not_made_up_where_the_sweep_does_not_reach_it():
    p1, how = datasheet.p1db_dbm([-40, -20, -10, -6], [10.0, 9.8, None, 8.0])
    assert p1 is None and "unsettled" in how and "-20" in how
    p1, how = datasheet.p1db_dbm([-40, -20], [10.0, 9.5])
    assert p1 is None and "not reached" in how
    with pytest.raises(MeasureError):
        datasheet.p1db_dbm([-40, -20], [None, 9.5])


def test_tags_come_from_cells_spice():
    # a run of the assembled core: one extracted subcircuit
    assert datasheet.run_netlist(CASES / "datasheet_core") == ("extracted", "drawn core extracted")
    # a run from before the bias and the IF load were drawn: today a schematic run
    assert datasheet.run_netlist(SIGNOFF / "spec/gain/tt_frf_2454000000.0") == (
        "schematic", "lacmix_bias, lacmix_ifload on the schematic")
    tag, words = datasheet.run_netlist(SIGNOFF / "spec/compression/tt")  # the quad on its schematic
    assert tag == "schematic" and "lacmix_quad" in words
    tag, words = datasheet.run_netlist(SIGNOFF / "spec/bias_startup/tt")  # the bias cell alone
    assert tag == "schematic" and "lacmix_bias" in words
    with pytest.raises(datasheet.Missing, match="cells.spice"):
        datasheet.run_netlist(SIGNOFF / "spec/power/tt")


def test_deck_params_take_the_last_assignment():
    params = datasheet.deck_params(RUNS / "psweep/spec/gain/tt_frf_2454000000.0_prf_-20")
    assert params["prf"] == -20 and params["frf"] == 2.454e9 and params["lg"] == pytest.approx(1.7e-9)
    assert datasheet.spice_number("10p") == pytest.approx(1e-11) and datasheet.spice_number("1meg") == 1e6
    assert datasheet.spice_number("{frf-4e6}") is None


def test_loop_gain_gives_the_known_phase_margin():
    # T = 10 / (1 + j f / 100 kHz): |T| = 1 at sqrt(99) x 100 kHz, where the phase is -atan(sqrt(99)).
    frequency, loop = datasheet.loop_gain(SIGNOFF / "spec/cmloop/tt")
    pm, ugf, dc = measure.phase_margin(frequency, loop)
    assert pm == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.2)
    assert ugf == pytest.approx(1e5 * math.sqrt(99), rel=0.01) and dc == pytest.approx(20.0, abs=0.01)


def test_table_margins_and_tags(sheet):
    code, _, text = sheet
    assert code == 0
    rows = table(text)
    # conversion_gain: the worst of the three f_RF points at each corner, against the row's minimum.
    value, _, margin, tag, status = rows[("conversion_gain", "ss_cold")]
    assert number(value) == 5.5 and number(margin) == pytest.approx(5.5 - LIMITS["conversion_gain"]["min"], abs=0.01)
    assert tag == "schematic" and status == "unmet"
    assert number(rows[("conversion_gain", "tt")][2]) == pytest.approx(7.9 - LIMITS["conversion_gain"]["min"], abs=0.01)
    assert number(rows[("rf_match", "tt")][2]) == pytest.approx(LIMITS["rf_match"]["max"] + 7.5, abs=0.01)
    assert rows[("compression", "tt")][3] == "schematic"
    assert number(rows[("compression", "tt")][2]) == pytest.approx(LIMITS["compression"]["max"] - 0.25, abs=0.01)
    assert number(rows[("if_offset", "ss_cold")][2]) == pytest.approx(LIMITS["if_offset"]["max"] - 2.0, abs=0.01)
    # A row with a min and a max: the nearer side.
    fold = OWN["fold_tank"]
    assert number(rows[("fold_tank (project)", "tt")][2]) == pytest.approx(min(2.40 - fold["min"], fold["max"] - 2.40), abs=1e-3)
    assert rows[("bias_startup (project)", "tt")][3] == "schematic"
    # No value is filled in where the sign-off has none.
    assert rows[("conversion_gain", "ff_hot")][0] == "not measured" and rows[("conversion_gain", "ff_hot")][2] == ""
    # The model rows from each corner's fit.json, tagged model; the noise figure labelled an estimate.
    value, _, margin, tag, status = rows[("model_agreement", "ff_cold")]
    assert number(value) == 0.7 and number(margin) == pytest.approx(LIMITS["model_agreement"]["max"] - 0.7, abs=0.01)
    assert tag == "model" and status == "unmet"
    assert "estimate" in rows[("noise_figure (stretch)", "tt")][0] and rows[("noise_figure (stretch)", "tt")][4] == "met (stretch)"
    assert rows[("iip3 (stretch)", "tt")][4] == "unmet (stretch)"


def test_figures_and_their_runs(sheet):
    code, out, text = sheet
    assert code == 0
    first = text.splitlines()[0]
    assert first.startswith("*Generated by `python3 -m lacmix.datasheet") and str(SIGNOFF) in first and str(RUNS) in first
    assert "P1dB -9.00 dBm" in text and "-6 dBm (drift 2.5 mV)" in text  # the unsettled runs are named, not filled in
    assert "P1dB -10.00 dBm" in text  # the model's sweep
    assert "twotone_5p (step cap 5p" in text and "not used: twotone_2p" in text  # 2p gave no figure
    assert "IIP3 -10.00 dBm" in text and "34.0 dB over the one-tone floor run floor_5p" in text
    assert "3 of 4 seeds gave a value" in text and "sigma 2 mV" in text
    assert "Wake-up at ss_hot, the slowest corner" in text
    assert "tt 95.7 deg" in text
    pictures = sorted(out.glob("ds_*.png"))
    assert [p.name for p in pictures] == ["ds_band.png", "ds_cmloop.png", "ds_compression.png", "ds_offset.png",
                                          "ds_twotone.png", "ds_wakeup.png"]
    for picture in pictures:
        data = picture.read_bytes()
        assert len(data) < 150_000 and b"lacmix.datasheet" in data, picture.name
        assert f"({picture.name})" in text
    for name in datasheet.LAYOUT_PICTURES:
        assert name in text


@pytest.mark.parametrize("gone", ["signoff/spec/model/ss_hot/fit.json",
                                  "runs/psweep/spec/gain/tt_frf_2454000000.0_prf_-20/post.log",
                                  "signoff/spec/wakeup/ss_hot/wake.txt",
                                  "signoff/spec/cmloop/tt/ac_i.txt",
                                  "runs/model/spec/model/tt_sweep_1/model_band.csv",
                                  "runs/band/spec/gain/tt_frf_2420000000.0/run.log",
                                  "signoff/spec/values.csv"])
def test_a_missing_input_fails_naming_the_file(tmp_path, capsys, gone):
    shutil.copytree(SIGNOFF, tmp_path / "signoff")
    shutil.copytree(RUNS, tmp_path / "runs")
    (tmp_path / gone).unlink()
    code, printed = generate(capsys, tmp_path / "signoff", tmp_path / "runs", tmp_path / "out")
    assert code == 1
    assert str(tmp_path / gone) in printed.err
    assert not (tmp_path / "out").exists()


def test_a_missing_floor_run_fails(tmp_path, capsys):
    shutil.copytree(RUNS, tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs" / "floor_5p")
    code, printed = generate(capsys, SIGNOFF, tmp_path / "runs", tmp_path / "out")
    assert code == 1 and "floor_5p" in printed.err


def test_an_unparsed_line_fails(tmp_path, capsys):
    shutil.copytree(SIGNOFF, tmp_path / "signoff")
    log = tmp_path / "signoff/spec/offset/ss_cold_sample_2/post.log"
    log.write_text(log.read_text() + "error: offset: the deck printed no flo_hz\n")
    code, printed = generate(capsys, tmp_path / "signoff", RUNS, tmp_path / "out")
    assert code == 1 and f"{log}, line 5" in printed.err


def test_partial_writes_what_it_can_and_still_fails(tmp_path, capsys):
    shutil.copytree(SIGNOFF, tmp_path / "signoff")
    gone = tmp_path / "signoff/spec/model/tt/fit.json"
    gone.unlink()
    code, printed = generate(capsys, tmp_path / "signoff", RUNS, tmp_path / "out", "--partial")
    assert code == 1 and str(gone) in printed.err
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert text.startswith("*INCOMPLETE") and str(gone) in text
    assert table(text)[("model_agreement", "tt")][0] == "input missing"
    assert number(table(text)[("model_agreement", "ss_cold")][0]) == 0.3


def test_command_form():
    done = subprocess.run([sys.executable, "-m", "lacmix.datasheet", "--signoff", str(SIGNOFF), "--datasheet", "/nonexistent",
                           "--out", "/nonexistent/out"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "/nonexistent/psweep" in done.stderr and "nothing written" in done.stderr


def test_partial_draws_the_transistors_without_the_model(tmp_path, capsys):
    shutil.copytree(RUNS, tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs" / "model")
    code, printed = generate(capsys, SIGNOFF, tmp_path / "runs", tmp_path / "out", "--partial")
    assert code == 1 and str(tmp_path / "runs" / "model") in printed.err
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert "P1dB -9.00 dBm" in text and text.count("The model: not available") == 2 and "the model: not available" in text
    assert (tmp_path / "out" / "ds_compression.png").is_file() and (tmp_path / "out" / "ds_twotone.png").is_file()
