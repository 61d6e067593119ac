import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_delta_fault_applies_and_says_so():
    patch = os.path.join(ROOT, "tests", "faults", "delta_zero_mn1_side.patch")
    with open(patch) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", patch], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
