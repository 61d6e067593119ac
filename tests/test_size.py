import json
import re
from pathlib import Path

import pytest

from kelsize import netlist
from kelsize.netlist import device_of
from kelsize.cli import main
from kelsize.spec import SpecError, load

ROOT = Path(__file__).resolve().parents[1]
SPEC = "specs/column_buffer_v2.toml"
PORTS = ["VDD", "VSS", "VDDB", "VSSB", "INP", "INN", "OUT"]
CORE_MODELS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}


def instance_lines(text):
    lines = [line for _, line in netlist.logical_lines(text)]
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "column_buffer"])
    end = next(i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends"))
    return lines[start], [line for line in lines[start + 1:end] if line.lower().startswith("x")]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("size")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert main(["size", SPEC, "--out", str(out)]) == 0
        spec = load(SPEC)
    text = (out / "column_buffer.spice").read_text()
    table = json.loads((out / "sizes.json").read_text())
    return spec, text, table


def test_ports_in_order(built):
    _, text, table = built
    header, _ = instance_lines(text)
    assert header.split()[2:] == PORTS
    assert table["ports"] == PORTS


def test_core_devices_are_lvt(built):
    spec, text, _ = built
    _, lines = instance_lines(text)
    assert lines
    for line in lines:
        words = line.split()
        model = next(word for word in reversed(words) if "=" not in word)
        if "fet_" not in model:
            continue
        if spec.devices[device_of(words[0][1:], spec.devices)].group != "bias":
            assert model in CORE_MODELS, line


def test_lengths_and_no_multiplier(built):
    _, text, _ = built
    _, lines = instance_lines(text)
    for line in lines:
        params = dict(word.split("=", 1) for word in line.split() if "=" in word)
        assert float(params["l"]) >= 0.35, line
        assert "m" not in {key.lower() for key in params}, line
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_sizes_agree_with_netlist(built):
    spec, text, table = built
    _, lines = instance_lines(text)
    assert table["cell"] == "column_buffer"
    assert [device["name"] for device in table["devices"]] == [line.split()[0][1:] for line in lines]
    assert {device["device"] for device in table["devices"]} == set(spec.devices)
    for name, device in spec.devices.items():
        copies = [entry for entry in table["devices"] if entry["device"] == name]
        assert len(copies) == device.count, name

    for device, line in zip(table["devices"], lines):
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        assert device["model"] == nodes[-1]
        assert list(device["pins"].values()) == nodes[:-1]
        assert device["l"] == float(params["l"])
        if "res_" in device["model"]:
            assert list(device["pins"]) == ["r0", "r1", "sub"]
            assert device["w"] == float(re.search(r"(\d+)p(\d+)$", device["model"]).group().replace("p", "."))
        else:
            assert list(device["pins"]) == ["d", "g", "s", "b"]
            assert device["w"] == float(params["w"])
        assert device["fingers"] == spec.devices[device["device"]].fingers
        assert device["group"] == spec.devices[device["device"]].group


def test_multiplier_is_rejected():
    text = (
        ".subckt column_buffer A B\n"
        "XM1 A B B B sky130_fd_pr__nfet_01v8_lvt w=4 l=2\n"
        "XM2 A B B B sky130_fd_pr__nfet_01v8_lvt w=4 l=2\n"
        "+ m=2\n"
        ".ends column_buffer\n"
    )
    with pytest.raises(SpecError, match="m=2"):
        netlist.parse(text, "column_buffer")


def test_stray_line_is_rejected():
    text = ".subckt column_buffer A B\nM1 A B B B nch w=4 l=2\n.ends\n"
    with pytest.raises(SpecError, match="unexpected line"):
        netlist.parse(text, "column_buffer")


def test_count_repeats_the_instance(tmp_path):
    spec_file = tmp_path / "count.toml"
    template = tmp_path / "count.spice.j2"
    template.write_text('.subckt column_buffer A B\n{{ inst("M1", "A B B B") }}\n.ends column_buffer\n')
    spec_file.write_text(
        f'cell = "column_buffer"\nkit = "sky130A"\ntemplate = "{template}"\nports = ["A", "B"]\n'
        '[devices.M1]\nmodel = "nfet_01v8_lvt"\nw = 1\nl = 1\ncount = 3\n'
    )
    files = netlist.build(load(spec_file))
    lines = [line for line in files["column_buffer.spice"].splitlines() if line.startswith("X")]
    assert [line.split()[0] for line in lines] == ["XM1", "XM1_2", "XM1_3"]
    table = json.loads(files["sizes.json"])
    assert [entry["device"] for entry in table["devices"]] == ["M1"] * 3


def test_default_out_is_named_after_the_spec_file(tmp_path, monkeypatch):
    # the cell is column_buffer in both spec files, so only the file name tells the folders apart
    template = tmp_path / "pair.spice.j2"
    template.write_text('.subckt column_buffer A B\n{{ inst("M1", "A B B B") }}\n.ends column_buffer\n')
    (tmp_path / "specs").mkdir()
    (tmp_path / "specs" / "column_buffer_v2.toml").write_text(
        f'cell = "column_buffer"\nkit = "sky130A"\ntemplate = "{template}"\nports = ["A", "B"]\n'
        '[devices.M1]\nmodel = "nfet_01v8_lvt"\nw = 1\nl = 1\n'
    )
    monkeypatch.chdir(tmp_path)
    assert main(["size", "specs/column_buffer_v2.toml"]) == 0
    assert (tmp_path / "build" / "column_buffer_v2" / "column_buffer.spice").is_file()
    assert (tmp_path / "build" / "column_buffer_v2" / "sizes.json").is_file()
    assert not (tmp_path / "build" / "column_buffer").exists()
