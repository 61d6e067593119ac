import json
from pathlib import Path

import pytest

from kelsize.cli import main

ROOT = Path(__file__).resolve().parents[1]
SPEC = "specs/column_buffer_v3_hand.toml"
CORE_MODELS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}


@pytest.fixture(scope="module")
def v3(tmp_path_factory):
    out = tmp_path_factory.mktemp("v3")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert main(["size", SPEC, "--out", str(out)]) == 0
    table = json.loads((out / "sizes.json").read_text())
    devices = {}
    for entry in table["devices"]:
        devices.setdefault(entry["device"], []).append(entry)
    return table, devices


def pins(devices, name):
    return devices[name][0]["pins"]


def test_ports_and_core_devices(v3):
    table, devices = v3
    assert table["ports"] == ["VDD", "VSS", "VDDB", "VSSB", "INP", "INN", "OUT"]
    for entries in devices.values():
        for entry in entries:
            if entry["group"] == "core":
                assert entry["model"] in CORE_MODELS
                assert entry["l"] >= 0.35


def test_input_pairs_keep_their_bodies_on_the_rails(v3):
    _, devices = v3
    for name in ("M1", "M2"):
        assert pins(devices, name)["b"] == "VSS"
    for name in ("M3", "M4"):
        assert pins(devices, name)["b"] == "VDD"


def test_tail_is_handed_over_through_the_switch(v3):
    _, devices = v3
    assert pins(devices, "MSW") == {"d": "ns", "g": "vgn", "s": "tp", "b": "VDD"}
    assert pins(devices, "MB6")["g"] == pins(devices, "MSD")["d"] == "ns"
    # the copy put back into ny and nz is the same device as the n tail's
    assert (devices["MSC"][0]["w"], devices["MSC"][0]["l"]) == (devices["MB6"][0]["w"], devices["MB6"][0]["l"])
    assert {pins(devices, "MSI1")["d"], pins(devices, "MSI2")["d"]} == {"ny", "nz"}


def test_node_one_diodes_copy_the_output_pair(v3):
    _, devices = v3
    assert pins(devices, "MPD")["g"] == pins(devices, "MPD")["d"] == pins(devices, "MP1")["g"] == "g1p"
    assert pins(devices, "MND")["g"] == pins(devices, "MND")["d"] == pins(devices, "MN2")["g"] == "g1n"
    # each diode is capped by a bias copy in series
    assert pins(devices, "MPC")["d"] == "xpd" and pins(devices, "MNC")["d"] == "xnd"


def test_slow_path_hold_follows_the_class_b_detectors(v3):
    _, devices = v3
    # pfet holds open on the detectors that rise, nfet holds on those that fall
    assert {pins(devices, name)["g"] for name in ("MHP", "MHP2")} == {"zn", "zp"}
    assert {pins(devices, name)["g"] for name in ("MHN", "MHN2")} == {"znb", "zpb"}
    # each detector copies a node of the class-B drive against a reference-unit bias device
    detectors = {"zn": ("MHD1", "kn", "MHS1"), "zp": ("MHD3", "dp", "MHS3"),
                 "znb": ("MHD4", "gn", "MHS4"), "zpb": ("MHD2", "gp", "MHS2")}
    for node, (copy, drive, bias) in detectors.items():
        assert pins(devices, copy)["d"] == pins(devices, bias)["d"] == node
        assert pins(devices, copy)["g"] == drive
        assert pins(devices, bias)["g"] in ("nb", "pb")
    # the sense copies sit on the summing diodes, one unit each against units of the same size
    for copy, reference in (("MSP", "M12"), ("MSN", "M10")):
        assert pins(devices, copy)["g"] == pins(devices, reference)["g"]
        assert (devices[copy][0]["w"], devices[copy][0]["l"]) == (devices[reference][0]["w"], devices[reference][0]["l"])


def test_no_lone_inner_net(v3):
    table, devices = v3
    seen = {}
    for entries in devices.values():
        for entry in entries:
            for net in entry["pins"].values():
                seen[net] = seen.get(net, 0) + 1
    lone = sorted(net for net, count in seen.items() if count == 1 and net not in table["ports"])
    assert lone == []


def test_class_b_gates_sit_on_diodes_with_no_lockout(v3):
    _, devices = v3
    # the drive tapers: each class-B gate is a diode node of its own chain
    assert pins(devices, "MN1")["g"] == pins(devices, "MD1")["g"] == pins(devices, "MD1")["d"] == "gn"
    assert pins(devices, "MP2")["g"] == pins(devices, "MDP2")["g"] == pins(devices, "MDP2")["d"] == "dp"
    assert pins(devices, "MA2")["g"] == pins(devices, "MD2")["g"] == pins(devices, "MD2")["d"] == "gp"
    assert not any(name.startswith(("ML", "MI1", "MI2", "MF1N", "MF1P", "MF2N", "MF2P")) for name in devices)
    # class-B sources stay on their own pins, bodies on the boosters
    assert (pins(devices, "MN1")["s"], pins(devices, "MN1")["b"]) == ("VSSB", "bn")
    assert (pins(devices, "MP2")["s"], pins(devices, "MP2")["b"]) == ("VDDB", "bp")


def test_comparators_leave_one_unit_of_delta_on_each_side(v3):
    _, devices = v3
    count = {name: len(devices[name]) for name in ("MC1", "MC2", "MC3", "MC4", "MZ", "MZD")}
    # pull-down: two units of nw against three of nz; pull-up: two of nzp against three of ny
    assert (count["MC1"], count["MC2"]) == (2, 3)
    assert (count["MC3"], count["MC4"]) == (2, 3)
    assert count["MZ"] == count["MZD"] == 2
    assert pins(devices, "MC3")["g"] == "nzp" and pins(devices, "MC4")["g"] == "ny"


# The planted faults of the v3 class-B path (tests/cases/v3_faults) are patches of the
# specification, applied here to a copy; their runs are in doc/v3.rst. Each must still apply
# and give the device counts it names, or its run would test nothing.
FAULTS = {
    "delta_zero_mn1_side": lambda d: len(d["MC1"]) == len(d["MC2"]) == 3,
    "delta_zero_mp2_side": lambda d: len(d["MC3"]) == len(d["MC4"]) == 3,
    "quarter_mn1": lambda d: len(d["MN1"]) == 1 and d["MN1"][0]["w"] == pytest.approx(7.5 / 4),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_patches_apply_to_a_copy(tmp_path, fault, v3):
    import shutil
    import subprocess

    patch_file = ROOT / "tests" / "cases" / "v3_faults" / f"{fault}.patch"
    assert patch_file.read_text().startswith("Deliberate test bug")
    (tmp_path / "specs").mkdir()
    shutil.copy(ROOT / SPEC, tmp_path / SPEC)
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch_file)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    with pytest.MonkeyPatch.context() as mp:
        mp.chdir(ROOT)
        assert main(["size", str(tmp_path / SPEC), "--out", str(tmp_path / "out")]) == 0
    devices = {}
    for entry in json.loads((tmp_path / "out" / "sizes.json").read_text())["devices"]:
        devices.setdefault(entry["device"], []).append(entry)
    assert FAULTS[fault](devices)
    # the design itself is untouched
    _, clean = v3
    assert not FAULTS[fault](clean)
