# Finger merge tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402


def merged_devices(name):
    _, devices, elements = merge_fingers.read_netlist(CASES / name, "cell")
    return merge_fingers.merge(devices), elements


def by_name(devices):
    return {device["name"]: device for device in devices}


def value(device, key):
    return merge_fingers.spice_number(device["params"][key], key)


# Known fingers

def test_six_fingers_merge_with_averaged_diffusions():
    print("merging a 6-finger switch whose fingers alternate drain and source")
    devices, _ = merged_devices("merge_fingers_extracted.spice")
    switch = by_name(devices)["X4"]
    assert switch["nodes"] == ["d", "g", "s", "vss"]
    assert switch["params"]["m"] == "6"
    assert value(switch, "w") == pytest.approx(7e-6)
    assert value(switch, "l") == pytest.approx(0.13e-6)

    # The drain collects both outer stripes: (2 x 2.38 + 4 x 1.33) / 6
    assert value(switch, "ad") == pytest.approx(1.68e-12, rel=1e-6)
    assert value(switch, "as") == pytest.approx(1.33e-12, rel=1e-6)
    assert value(switch, "pd") == pytest.approx((2 * 14.68 + 4 * 7.38) / 6 * 1e-6, rel=1e-6)
    assert value(switch, "ps") == pytest.approx(7.38e-6, rel=1e-6)
    assert switch["params"]["pre_layout"] == "0"


def test_varactor_fingers_keep_rfmode():
    print("merging a 4-finger rfmode varactor with drain and source on one net")
    devices, _ = merged_devices("merge_fingers_extracted.spice")
    varactor = by_name(devices)["X2"]
    assert varactor["params"]["m"] == "4"
    assert varactor["params"]["rfmode"] == "1"
    total = value(varactor, "ad") + value(varactor, "as")
    assert total * 4 == pytest.approx((1.36 + 5.018 + 3 * 0.76) * 1e-12, rel=1e-6)


def test_capacitors_resistors_and_ties_are_kept(tmp_path):
    print("writing the merged netlist of the switch cell")
    output = tmp_path / "cell_merged.spice"
    merge_fingers.main(["merge_fingers.py", "cell", str(CASES / "merge_fingers_extracted.spice"),
                        str(CASES / "merge_fingers_schematic.spice"), str(output)])
    lines = output.read_text().splitlines()
    assert sum(line.startswith("Cw") for line in lines) == 7
    assert "Rfloat0 net_70_56_0_99 0 1e15" in lines
    assert sum(" cap_cmim " in line for line in lines) == 1
    assert sum(" rhigh " in line for line in lines) == 1
    assert sum(" sg13_lv_nmos " in line for line in lines) == 2
    assert lines[2] == ".subckt cell d g s vss gv vc top bot r1 r2"
    assert lines[-1] == ".ends cell"


# Devices that differ stay apart

def test_unequal_devices_are_not_merged():
    print("merging fingers that differ in length, gate net, model, rfmode or width")
    devices, _ = merged_devices("merge_fingers_unequal.spice")
    names = {device["name"]: device["params"]["m"] for device in devices}
    assert names == {"X0": "2", "X2": "1", "X3": "1", "X4": "1", "X5": "1", "X6": "1"}


def test_count_against_the_schematic_fails_clearly(tmp_path):
    print("merging fingers that leave more instances than the schematic has")
    with pytest.raises(MergeError, match=r"sg13_lv_nmos: 5 merged, 2 in the schematic"):
        merge_fingers.main(["merge_fingers.py", "cell",
                            str(CASES / "merge_fingers_unequal.spice"),
                            str(CASES / "merge_fingers_schematic.spice"),
                            str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()


# Bad inputs

def test_garbled_number_fails():
    print("reading a finger whose length is no SPICE number")
    with pytest.raises(MergeError, match=r"merge_fingers_garbled.spice:4: '0.13x'"):
        merge_fingers.read_netlist(CASES / "merge_fingers_garbled.spice", "cell")


def test_cut_netlist_fails():
    print("reading a netlist cut off in a capacitor line")
    with pytest.raises(MergeError, match=r"cannot read 'Cw0 d s'"):
        merge_fingers.read_netlist(CASES / "merge_fingers_cut.spice", "cell")


def test_missing_input_fails(tmp_path):
    print("reading an extraction that is not there")
    with pytest.raises(MergeError, match="cannot read"):
        merge_fingers.read_netlist(tmp_path / "none.spice", "cell")


def test_other_cell_fails():
    print("reading an extraction of another cell")
    with pytest.raises(MergeError, match="subcircuit 'cell', not vco_bank"):
        merge_fingers.read_netlist(CASES / "merge_fingers_extracted.spice", "vco_bank")
