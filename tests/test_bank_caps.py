# Wiring capacitance table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import bank_caps  # noqa: E402
from merge_fingers import MergeError  # noqa: E402


def test_capacitance_to_every_other_net():
    print("summing the wiring capacitance of tank_p and sp0")
    total, grounded, _ = bank_caps.wiring(CASES / "bank_caps_extracted.spice", "cell")
    assert total["tank_p"] == pytest.approx(6.0e-15)
    assert total["sp0"] == pytest.approx(3.75e-15)
    assert total["sn0"] == pytest.approx(0.25e-15)
    assert grounded["tank_p"] == pytest.approx(4.5e-15)
    assert grounded["sp0"] == pytest.approx(2.0e-15)
    assert "sn0" not in grounded


def test_table_against_the_estimates():
    print("tabulating the extracted capacitance against the wire loads")
    rows = bank_caps.table(CASES / "bank_caps_extracted.spice",
                           CASES / "bank_caps_schematic.spice", "cell")
    assert rows[2] == "| tank_p | 6.00 | 4.50 | 10 | 0.60 |"
    assert rows[3] == "| sp0 | 3.75 | 2.00 | 3 | 1.25 |"
    assert rows[4] == "| vctrl | 0.00 | 0.00 | 8 | 0.00 |"


def test_a_net_missing_from_the_extraction_fails():
    print("tabulating a wire load on a net that the extraction lacks")
    with pytest.raises(MergeError, match="no net sx"):
        bank_caps.table(CASES / "bank_caps_extracted.spice",
                        CASES / "bank_caps_renamed.spice", "cell")


def test_garbled_wire_load_fails():
    print("reading a wire load whose name and net differ")
    with pytest.raises(MergeError, match="is not a wire load"):
        bank_caps.estimates(CASES / "bank_caps_garbled.spice", "cell")


def test_missing_extraction_fails(tmp_path):
    print("reading an extraction that is not there")
    with pytest.raises(MergeError, match="cannot read"):
        bank_caps.wiring(tmp_path / "none.spice", "cell")
