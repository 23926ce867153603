# ----------------------------------------------------------------------------
# test_merge.py   finger joining and coupling grounding, known answers
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from lacmix import merge

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def test_fingers_in_either_orientation_join_with_summed_areas():
    text, fingers, devices = merge.merge((CASES / "extracted_fingers.spice").read_text())
    assert (fingers, devices) == (4, 2)
    lines = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert lines[0] == "X0 d g s VSS sg13_lv_nmos w=6e-06 l=0.13u ng=3 m=1 ad=3e-12 as=4e-12 pd=1.2e-05 ps=1.2e-05 pre_layout=0"
    # the shorted dummy stands as extracted
    assert lines[1] == "X3 s s s VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0"
    # every other line stands as extracted
    assert "X4 d s cap_cmim l=10u w=10u" in text and "C0 d VSS 1.5f" in text


def test_a_device_with_ng_is_refused():
    with pytest.raises(merge.MergeError, match="ng or m"):
        merge.merge("X0 d g s b sg13_lv_nmos w=2u l=0.13u ng=2\n")


def run_merge(tmp_path, case):
    target = tmp_path / "merged.spice"
    code = subprocess.run([sys.executable, "-m", "lacmix.merge", str(CASES / case), str(target)],
                          cwd=ROOT, capture_output=True, text=True)
    return code, target


def test_fingers_of_another_width_are_refused(tmp_path):
    # X2 is 3 um a finger beside 2 um for X0 and X1, which one ng device cannot hold.
    code, target = run_merge(tmp_path, "extracted_fingers_width.spice")
    assert code.returncode == 1
    assert "X0 and X2 stand in parallel (gate g, body VSS, between d and s) but differ in w: 2u against 3u" in code.stderr
    assert not target.exists()


def test_fingers_of_another_length_are_refused(tmp_path):
    # X1, drain and source exchanged (orientation, allowed), is 0.25 um long against 0.13 um.
    code, target = run_merge(tmp_path, "extracted_fingers_length.spice")
    assert code.returncode == 1
    assert "X0 and X1 stand in parallel (gate g, body VSS, between d and s) but differ in l: 0.13u against 0.25u" in code.stderr
    assert not target.exists()


@pytest.mark.parametrize("second, field", [
    ("X1 s g d b sg13_lv_pmos w=2u l=0.13u", "model"),
    ("X1 s g d b sg13_lv_nmos w=2u l=0.13u pre_layout=1", "pre_layout"),
    ("X1 s g d b sg13_lv_nmos w=2u l=0.13u", "pre_layout"),
    ("X1 s g d b sg13_lv_nmos w=2u l=0.13u pre_layout=0 nrd=1", "nrd"),
])
def test_fingers_that_differ_in_any_other_parameter_are_refused(second, field):
    first = "X0 d g s b sg13_lv_nmos w=2u l=0.13u pre_layout=0"
    with pytest.raises(merge.MergeError, match=f"X0 and X1 stand in parallel .* differ in {field}: "):
        merge.merge(f"{first}\n{second}\n")


def test_equal_values_written_otherwise_still_join():
    # 2u and 2e-6 are one width. Only junction terms differ, and those are summed.
    text, fingers, devices = merge.merge("X0 d g s b sg13_lv_nmos w=2u l=0.13u ad=1p\n"
                                         "X1 s g d b sg13_lv_nmos w=2e-6 l=130n ad=3p\n")
    assert (fingers, devices) == (2, 1) and "w=4e-06" in text and "ng=2" in text


def test_shorted_dummies_are_kept_as_drawn():
    # Two dummies on one net carry no channel current, so they are neither joined nor refused.
    text = ("X0 t t t VDD sg13_lv_pmos w=5u l=0.5u ng=1 m=1 ad=1p as=1p pd=1u ps=1u\n"
            "X1 t t t VDD sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1p as=1p pd=1u ps=1u\n")
    merged, fingers, devices = merge.merge(text)
    assert (fingers, devices) == (2, 2)
    assert merged == text


def test_small_couplings_move_to_vss_unless_they_join_two_ports():
    text = """.subckt cell A B VSS
X0 A n1 VSS rsil l=10u w=0.5u
C0 A B 0.2f
C1 A n1 0.3f
C2 n1 n2 0.5f
C3 n1 n2 0.25f
C4 A n2 2f
C5 n2 VSS 1f
.ends cell
"""
    out, moved, left = merge.ground_small_couplings(text, floor=1e-15)
    lines = out.splitlines()
    assert (moved, left) == (3, 0)
    # kept: two ports, 1 fF and over, already to VSS
    assert "C0 A B 0.2f" in lines and "C4 A n2 2f" in lines and "C5 n2 VSS 1f" in lines
    # moved: each end keeps its share
    assert "Cground0 A VSS 3e-16" in lines
    assert "Cground1 n1 VSS 1.05e-15" in lines
    assert "Cground2 n2 VSS 7.5e-16" in lines
    assert lines.index("Cground2 n2 VSS 7.5e-16") < lines.index(".ends cell")


def test_inert_devices_are_left_out_and_the_rest_kept():
    text = """.subckt cell A VDD VSS
X0 VDD VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 A A A VDD sg13_lv_pmos w=1u l=0.13u
X2 VSS VSS VSS rsil l=10u w=0.5u
X3 A A VSS rsil l=10u w=0.5u
C0 A VSS 6f
.ends cell
"""
    out, moved, left = merge.ground_small_couplings(text)
    assert (moved, left) == (0, 2)
    assert "X0 " not in out and "X2 " not in out
    assert "X1 A A A VDD sg13_lv_pmos w=1u l=0.13u" in out and "X3 A A VSS rsil l=10u w=0.5u" in out
