# ----------------------------------------------------------------------------
# test_breakloop.py   loop cut and coupling sums, known answers
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from lacmix import breakloop, coupling

CASES = Path(__file__).parent / "cases"
TEXT = (CASES / "core_vg.spice").read_text()


def test_switch_side_moves_to_vgi_and_the_rest_stays():
    text, moved = breakloop.break_loop(TEXT)
    assert moved == 6
    lines = text.splitlines()
    assert lines[1].endswith(" IFN VGO VGI") and lines[1].startswith(".subckt lacmix_core_open ")
    assert "X0 na VGI VSS rsil l=71u w=0.5u" in lines
    assert "X4 VGI PDB nvg VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1" in lines
    assert "X8 VGO PDB VDD VDD sg13_lv_pmos w=4e-06 l=0.13u ng=1 m=1" in lines
    assert "C0 VGO VSS 10f" in lines
    assert ".ends lacmix_core_open" in lines
    # joined again, the copy is the netlist it came from
    rejoined = [line.replace("VGO", "VG").replace("VGI", "VG") for line in lines[2:-1]]
    assert rejoined == TEXT.splitlines()[2:-1]


def test_an_unknown_device_on_vg_is_refused():
    extra = TEXT.replace(".ends", "X99 VG a VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1\n.ends")
    with pytest.raises(breakloop.BreakError, match="in no side"):
        breakloop.break_loop(extra)


def test_a_missing_device_is_refused():
    with pytest.raises(breakloop.BreakError, match="expected 2"):
        breakloop.break_loop(TEXT.replace("X1 nb VG VSS", "X1 nb nc VSS"))


def test_coupling_sums():
    table = coupling.capacitances(TEXT)
    c, dd, cd = coupling.pair_figures(table, ("DP", "DN"), ("LOP", "LON"))
    assert c["DP", "LOP"] == pytest.approx(0.6e-15)
    assert dd == pytest.approx((0.6 - 0.2 - 0.25 + 0.5) * 1e-15)
    assert cd == pytest.approx((0.6 + 0.2 - 0.25 - 0.5) * 1e-15)
    c, dd, cd = coupling.pair_figures(table, ("SBP", "SBN"), ("IFP", "IFN"))
    assert (dd, cd) == (pytest.approx(2e-15), pytest.approx(0.0))


def test_coupling_area_from_the_lef():
    text = coupling.report(TEXT, "MACRO lacmix_core\n  SIZE 300.5 BY 200 ;\nEND lacmix_core\n")
    assert text.splitlines()[-1] == "core 300.50 um x 200.00 um = 0.0601 mm2"


def test_coupling_refuses_a_netlist_without_the_nets():
    with pytest.raises(coupling.CouplingError, match="LOP"):
        coupling.report(TEXT.replace("LOP", "XX"))
