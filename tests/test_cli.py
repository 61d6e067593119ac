import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases")
SPEC = Path("specs/column_buffer_v2.toml")


def kelsize(*args, env=None):
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = str(ROOT / "src")
    return subprocess.run(
        [sys.executable, "-m", "kelsize", *map(str, args)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def assert_error(result, words, code=1):
    assert result.returncode == code, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("kelsize: error:"), lines[0]
    assert words in lines[0], lines[0]


BAD = {
    "bad_garbled": "not valid TOML",
    "bad_missing_cell": "missing key 'cell'",
    "bad_missing_kit": "missing key 'kit'",
    "bad_missing_template": "missing key 'template'",
    "bad_missing_ports": "missing key 'ports'",
    "bad_missing_devices": "missing key 'devices'",
    "bad_missing_model": "missing key 'model'",
    "bad_missing_l": "missing key 'l'",
    "bad_missing_w": "missing key 'w'",
    "bad_unknown_model": "model 'nfet_nokit' is not a sky130_fd_pr__* subcircuit",
    "bad_kit": "kit 'nokit' not found",
    "bad_core_model": "model 'nfet_01v8' is not allowed outside group bias",
    "bad_core_short": "l = 0.15 is below 0.35",
    "bad_w_negative": "w = -4.0 must be a positive number",
    "bad_l_zero": "l = 0 must be a positive number",
    "bad_w_text": "w = '4u' is not a number",
    "bad_template_device": "is not in tests/cases/bad_template_device.toml",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_spec(case, tmp_path):
    out = tmp_path / "out"
    result = kelsize("size", CASES / f"{case}.toml", "--out", out)
    assert_error(result, BAD[case])
    assert not out.exists()


def overlay(tmp_path, case, replace=None):
    text = (ROOT / SPEC).read_text()
    extra = (ROOT / CASES / f"{case}.toml").read_text()
    if replace:
        lines = [line for line in extra.splitlines() if line.startswith(replace)]
        text = "\n".join(lines[0] if line.startswith(replace) else line for line in text.splitlines())
    else:
        text += "\n" + extra
    path = tmp_path / f"{case}.toml"
    path.write_text(text)
    return path


def test_unused_device(tmp_path):
    out = tmp_path / "out"
    result = kelsize("size", overlay(tmp_path, "bad_unused_device"), "--out", out)
    assert_error(result, "device MX1 is not used")
    assert not out.exists()


def test_ports_out_of_order(tmp_path):
    out = tmp_path / "out"
    result = kelsize("size", overlay(tmp_path, "bad_ports_order", replace="ports ="), "--out", out)
    assert_error(result, "differ from spec ports")
    assert not out.exists()


def test_missing_file(tmp_path):
    out = tmp_path / "out"
    result = kelsize("size", CASES / "absent.toml", "--out", out)
    assert_error(result, "no such file")
    assert not out.exists()


def test_pdk_root_unset(tmp_path):
    out = tmp_path / "out"
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = kelsize("size", SPEC, "--out", out, env=env)
    assert_error(result, "PDK_ROOT is not set")
    assert not out.exists()


@pytest.mark.parametrize("command", ["views"])
def test_pending_commands(command):
    result = kelsize(command)
    assert_error(result, f"'{command}' is not built yet", code=2)
    assert "signoff/pending" in result.stderr


def test_signoff_passes_exit_code(tmp_path):
    fake = tmp_path / "signoff"
    fake.write_text('#!/bin/sh\necho "fake signoff $*"\nexit 3\n')
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    result = kelsize("signoff", env=env)
    assert result.returncode == 3
    assert result.stdout.strip() == "fake signoff run signoff/column_buffer.toml"


def test_signoff_missing(tmp_path):
    result = kelsize("signoff", env=dict(os.environ, PATH=str(tmp_path)))
    assert_error(result, "signoff command is not on PATH")
