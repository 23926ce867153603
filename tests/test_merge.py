"""Known-answer tests of lacmix.merge: fingers joined into one device, nothing else changed."""

from pathlib import Path

import pytest

from lacmix import merge

CASES = Path(__file__).parent / "cases"


def test_fingers_in_either_orientation_join_with_summed_areas():
    text, fingers, devices = merge.merge((CASES / "extracted_fingers.spice").read_text())
    assert (fingers, devices) == (4, 2)
    lines = [line for line in text.splitlines() if "sg13_lv_nmos" in line]
    assert lines[0] == "X0 d g s VSS sg13_lv_nmos w=6e-06 l=0.13u ng=3 m=1 ad=3e-12 as=4e-12 pd=1.2e-05 ps=1.2e-05 pre_layout=0"
    assert lines[1].startswith("X3 s s s VSS sg13_lv_nmos w=2e-06 l=0.13u ng=1")
    # every other line stands as extracted
    assert "X4 d s cap_cmim l=10u w=10u" in text and "C0 d VSS 1.5f" in text


def test_a_device_with_ng_is_refused():
    with pytest.raises(merge.MergeError, match="ng or m"):
        merge.merge("X0 d g s b sg13_lv_nmos w=2u l=0.13u ng=2\n")
