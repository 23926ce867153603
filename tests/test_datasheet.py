# ----------------------------------------------------------------------------
# test_datasheet.py   datasheet on synthetic runs with known answers
# ----------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lacmix import datasheet, measure
from lacmix.measure import MeasureError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SIGNOFF = CASES / "datasheet_signoff"
CORE = CASES / "datasheet_core_signoff"
RUNS = CASES / "datasheet_runs"


def generate(capsys, signoff, core, runs, out, *extra):
    code = datasheet.main(["--signoff", str(signoff), "--core", str(core), "--datasheet", str(runs), "--out", str(out),
                           *extra])
    return code, capsys.readouterr()


def characteristics(text):
    """{parameter: [conditions, min, typ, max, unit, limit, source]} of table 4.1."""
    part = text.split("### 4.1", 1)[1].split("###", 1)[0]
    found = {}
    for line in part.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Parameter", "---"):
            found[cells[0]] = cells[1:]
    return found


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    out = tmp_path_factory.mktemp("doc")
    code = datasheet.main(["--signoff", str(SIGNOFF), "--core", str(CORE), "--datasheet", str(RUNS), "--out", str(out)])
    return code, out, (out / "datasheet.md").read_text() if (out / "datasheet.md").is_file() else ""


# measurements

def test_p1db_by_interpolation():
    # 1 dB under 10.0 is 9.0, halfway between -10 dBm (9.2) and -8 dBm (8.8)
    p1, how = datasheet.p1db_dbm([-40, -30, -20, -10, -8], [10.0, 10.0, 9.9, 9.2, 8.8])
    assert p1 == pytest.approx(-9.0) and "-10" in how and "-8" in how
    assert datasheet.p1db_dbm([-8, -40, -10], [8.5, 10.0, 9.5])[0] == pytest.approx(-9.0)


def test_p1db_not_made_up_where_the_sweep_does_not_reach_it():
    p1, how = datasheet.p1db_dbm([-40, -20, -10, -6], [10.0, 9.8, None, 8.0])
    assert p1 is None and "unsettled" in how
    assert datasheet.p1db_dbm([-40, -20], [10.0, 9.5])[0] is None
    with pytest.raises(MeasureError):
        datasheet.p1db_dbm([-40, -20], [None, 9.5])


def test_product_slope():
    prf = [-35.0, -30.0, -25.0]
    third = [(p, 1.0, 10 ** ((3 * p + 40) / 20)) for p in prf]
    second = [(p, 1.0, 10 ** ((2 * p + 40) / 20)) for p in prf]
    assert datasheet.im3_slope(third) == pytest.approx(3.0)
    assert datasheet.im3_slope(second) == pytest.approx(2.0)
    assert datasheet.im3_slope(list(reversed(third))) == pytest.approx(3.0)


def test_loop_gain_gives_the_known_phase_margin():
    # T = 10 / (1 + j f / 100 kHz): |T| = 1 at sqrt(99) x 100 kHz
    frequency, loop = datasheet.loop_gain(SIGNOFF / "spec/cmloop/tt")
    pm, ugf, dc = measure.phase_margin(frequency, loop)
    assert pm == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.2)
    assert ugf == pytest.approx(1e5 * math.sqrt(99), rel=0.01) and dc == pytest.approx(20.0, abs=0.01)


def test_tags_come_from_cells_spice():
    assert datasheet.run_netlist(CASES / "datasheet_core") == ("extracted", "drawn core extracted")
    assert datasheet.run_netlist(SIGNOFF / "spec/bias_startup/tt")[0] == "extracted"
    with pytest.raises(datasheet.Missing, match="cells.spice"):
        datasheet.run_netlist(SIGNOFF / "spec/power")


def test_lef_pins_and_size():
    width, height, pins = datasheet.read_lef()
    assert (width, height) == (357.0, 276.5)
    assert pins["IFP"][0] == "OUTPUT" and pins["IFP"][3] == "left"
    assert pins["LOP"][0] == "INPUT" and pins["LOP"][3] == "bottom" and pins["LOP"][2] == "TopMetal1"
    assert pins["PD"][3] == "right" and pins["DP"][3] == "top"
    assert set(pins) == set(datasheet.PIN_USE)


def test_a_lef_pin_without_a_shape_fails(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text("MACRO x\n  SIZE 10.000 BY 10.000 ;\n  PIN A\n    DIRECTION INPUT ;\n  END A\nEND x\n")
    with pytest.raises(datasheet.Missing, match="pin A"):
        datasheet.read_lef(lef)


def test_side_of_a_pin():
    assert datasheet.side((0.0, 5.0, 1.0, 6.0), 10, 10) == "left"
    assert datasheet.side((9.0, 5.0, 10.0, 6.0), 10, 10) == "right"
    assert datasheet.side((4.0, 9.0, 5.0, 10.0), 10, 10) == "top"
    assert datasheet.side((4.0, 0.0, 5.0, 1.0), 10, 10) == "bottom"
    assert datasheet.side((4.0, 4.0, 5.0, 5.0), 10, 10) == "inside"


# the whole sheet

def test_six_numbered_sections(sheet):
    code, _, text = sheet
    assert code == 0
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## 1. Description", "## 2. Pins", "## 3. Operating conditions", "## 4. Electrical characteristics",
                        "## 5. Typical curves", "## 6. Layout and integration"]
    for line in text.splitlines():
        if line.startswith("| ") and line.split("|")[1].strip() in ("Pin", "Parameter", "Corner", "Condition", "Row"):
            before = text.split(line, 1)[0].rstrip().splitlines()[-1]
            assert before.endswith(".") or before.endswith(":"), line


def test_characteristics_min_typ_max(sheet):
    rows = characteristics(sheet[2])
    # gain: lowest 5.5 dB (ss_cold, 2.48 GHz), typical tt at 2.454 GHz 8.1, highest 8.3 (tt, 2.40)
    assert rows["Conversion voltage gain"][1:4] == ["5.5", "8.1", "8.3"]
    # P1dB: tt -9 dBm by interpolation, the other corners -6 dBm
    assert rows["Input P1dB"][1:4] == ["-9", "-9", "-6"]
    # supply current from the -30 dBm runs' isup: 1.5 to 3.5 mA, tt 2.5
    assert rows["Supply current"][1:4] == ["1.5", "2.5", "3.5"]
    # IIP2 over ten seeds 40..58 dBm: median 49
    assert rows["IIP2, 1 MHz beat"][1:4] == ["40", "49", "58"] and "10 mismatch seeds" in rows["IIP2, 1 MHz beat"][0]
    # one corner, a maximum: only the Max column
    assert rows["Power-down supply current"][1:4] == ["", "", "1"]
    assert rows["IF offset, sigma"][1:4] == ["", "", "2"]
    # the model's rows are tagged model; the noise figure an estimate
    assert rows["Model gain error"][6].startswith("model")
    assert rows["Noise figure, DSB (estimate) (stretch)"][1:4] == ["12", "12", "14"]
    assert rows["Core supply current, LO static"][1:4] == ["1.8", "2.7", "3.9"]
    assert rows["Core area"][2] == f"{357 * 276.5 / 1e6:.3g}"


def test_iip3_at_the_lowest_corner(sheet):
    text = sheet[2]
    rows = characteristics(text)
    # the model's iip3 row is lowest at ss_cold, so the second two-tone corner is ss_cold
    assert rows["IIP3, transistors, tt"][1:4] == ["2", "2", "2"]
    assert rows["IIP3, transistors, ss_cold"][1:4] == ["-1.5", "", "-1.5"]
    part = text.split("### 4.2", 1)[1].split("###", 1)[0]
    assert part.count("| 3.00 |") == 6 and "| 45.5 |" in part


def test_model_wake_up_beside_the_transistors(sheet):
    part = sheet[2].split("### 4.4", 1)[1].split("###", 1)[0]
    lines = {line.split("|")[1].strip(): [c.strip() for c in line.split("|")[2:-1]] for line in part.splitlines()
             if line.startswith("| ") and not line.startswith("| Corner")}
    assert lines["tt"][1:5] == ["0.160", "0.170", "1.06", "yes"]
    assert lines["ss_hot"][3:5] == ["1.30", "no"]
    assert lines["ff_cold"][3:5] == ["0.93", "yes"]


def test_supply_and_temperature(sheet):
    part = sheet[2].split("### 4.3", 1)[1].split("###", 1)[0]
    assert "| tt_0v9 | 0.9 | 27 | 7.6 |" in part and "| tt | 1 | 27 | 8.1 | sign-off run |" in part
    assert part.index("tt_0v9") < part.index("tt_cold") < part.index("| tt |") < part.index("tt_hot") < part.index("tt_1v1")


def test_figures_tagged_and_small(sheet):
    code, out, text = sheet
    pictures = sorted(p.name for p in out.glob("ds_*.png"))
    assert pictures == ["ds_band.png", "ds_cmloop.png", "ds_compression.png", "ds_linearity.png", "ds_offset.png",
                        "ds_wakeup.png"]
    for name in pictures:
        data = (out / name).read_bytes()
        assert len(data) < datasheet.PNG_LIMIT and b"lacmix.datasheet" in data
        caption = text.split(f"({name})", 1)[1].split("\n\n", 2)[1]
        assert any(tag in caption for tag in ("extracted", "schematic", "model")), name
    assert "Transistors: P1dB -9 dBm, IIP3 2.00 dBm; model: P1dB -10 dBm, IIP3 1.00 dBm" in text
    assert "3 of 4 seeds gave a value, sigma 2 mV" in text


# failures

@pytest.mark.parametrize("gone", ["signoff/spec/model/ss_hot/fit.json",
                                  "runs/psweep/spec/gain/ff_hot_frf_2454000000.0_prf_-30/tran.txt",
                                  "runs/iip2/spec/twotone/tt_sample_3_tmax_10p/post.log",
                                  "runs/floor_tt/margin.txt",
                                  "runs/model/spec/model/tt_sweep_1/model_twotone.csv",
                                  "core/spec/values.csv"])
def test_a_missing_input_fails_naming_the_file(tmp_path, capsys, gone):
    shutil.copytree(SIGNOFF, tmp_path / "signoff")
    shutil.copytree(CORE, tmp_path / "core")
    shutil.copytree(RUNS, tmp_path / "runs")
    (tmp_path / gone).unlink()
    code, printed = generate(capsys, tmp_path / "signoff", tmp_path / "core", tmp_path / "runs", tmp_path / "out")
    assert code == 1
    assert str(tmp_path / gone) in printed.err
    assert not (tmp_path / "out").exists()


def test_two_levels_give_no_slope(tmp_path, capsys):
    shutil.copytree(RUNS, tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs/twotone_tt/spec/twotone/tt_prf_-25.0_tmax_10p")
    code, printed = generate(capsys, SIGNOFF, CORE, tmp_path / "runs", tmp_path / "out")
    assert code == 1 and "three are needed" in printed.err


def test_an_unparsed_line_fails(tmp_path, capsys):
    shutil.copytree(SIGNOFF, tmp_path / "signoff")
    log = tmp_path / "signoff/spec/offset/ss_cold_sample_2/post.log"
    log.write_text(log.read_text() + "error: offset: the deck printed no flo_hz\n")
    code, printed = generate(capsys, tmp_path / "signoff", CORE, RUNS, tmp_path / "out")
    assert code == 1 and f"{log}, line 5" in printed.err


def test_partial_writes_what_it_can_and_still_fails(tmp_path, capsys):
    shutil.copytree(RUNS, tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs" / "iip2")
    code, printed = generate(capsys, SIGNOFF, CORE, tmp_path / "runs", tmp_path / "out", "--partial")
    assert code == 1 and str(tmp_path / "runs" / "iip2") in printed.err
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert text.startswith("*INCOMPLETE") and "IIP2" not in characteristics(text)
    assert characteristics(text)["Input P1dB"][1:4] == ["-9", "-9", "-6"]


def test_command_form():
    done = subprocess.run([sys.executable, "-m", "lacmix.datasheet", "--signoff", str(SIGNOFF), "--core", str(CORE),
                           "--datasheet", "/nonexistent", "--out", "/nonexistent/out"], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 1 and "/nonexistent/psweep" in done.stderr and "nothing written" in done.stderr


def test_the_lowest_iip3_corner_in_either_order(tmp_path):
    shutil.copytree(SIGNOFF, tmp_path / "signoff")
    ctx = datasheet.Context(tmp_path / "signoff", CORE, RUNS, tmp_path / "out")
    assert datasheet.worst_iip3_corner(ctx) == "ss_cold"
    path = tmp_path / "signoff/spec/model/ss_hot/fit.json"
    path.write_text(path.read_text().replace('"iip3_dbm": 0.5', '"iip3_dbm": -2.5'))
    assert datasheet.worst_iip3_corner(ctx) == "ss_hot"
    fit, path = ctx.fit("ss_hot")
    assert datasheet.fit_figure(fit, "iip3_dbm", path) == -2.5
