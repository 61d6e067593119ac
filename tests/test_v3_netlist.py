import json
from pathlib import Path

import pytest

from kelsize.cli import main

ROOT = Path(__file__).resolve().parents[1]
SPEC = "specs/column_buffer_v3.toml"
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


def test_slow_path_hold_follows_the_class_b_chains(v3):
    _, devices = v3
    gates = {pins(devices, name)["g"] for name in ("MHP", "MHP2", "MHN", "MHN2")}
    assert gates == {"kp", "dn", "kn", "dp"}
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
