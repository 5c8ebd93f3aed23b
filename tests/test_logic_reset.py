import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic_reset  # noqa: E402


def test_count_read_from_the_log():
    log = "rst_n low: 3 unknown output bits at 448000\n27 checks\nunknown_outputs = 12\n"
    assert logic_reset.unknown_outputs(log) == 12
    assert logic_reset.unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("log", [
    "",
    "27 checks\n",
    "unknown_outputs = 1\nunknown_outputs = 0\n",
    "unknown_outputs = x\n",
    "unknown_outputs = -1\n",
    "unknown_outputs = 3 bits\n",
])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(RuntimeError):
        logic_reset.unknown_outputs(log)


def test_whole_bench_on_the_logic(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join("benches", "logic_reset.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "unknown_outputs = 0"
    assert float((tmp_path / "cpu_seconds.txt").read_text()) > 0


def test_bench_that_cannot_build_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join("benches", "logic_reset.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def reset_parameter(path, name):
    """A module's `parameter int NAME = VALUE` from its source; exactly one must be there."""
    with open(os.path.join(ROOT, path)) as handle:
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", handle.read())
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} definitions of {name}")
    return int(found[0])


def test_reset_kp_and_ki_are_the_models_choice():
    from model.loop import KI_TRACK, KP_DEFAULT
    for path in ("rtl/pundex_logic.sv", "rtl/pundex_regs.sv"):
        assert reset_parameter(path, "DefaultKp") == KP_DEFAULT, path
        assert reset_parameter(path, "DefaultKi") == KI_TRACK, path


def test_a_missing_parameter_fails():
    with pytest.raises(ValueError):
        reset_parameter("rtl/pundex_logic.sv", "DefaultKd")
