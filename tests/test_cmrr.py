"""Known answers for the cmrr bench's ratio, on an ideal channel."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL = os.path.join(ROOT, "tests", "cases", "cmrr_ideal_channel.inc")
RATIO = os.path.join(ROOT, "benches", "cmrr.inc")
FIGURE = re.compile(r"^cmrr_db\s*=\s*(\S+)\s*$", re.M)


def run_ratio(tmp_path, common_gain, offset=0.0):
    """The bench's stimulus and ratio on the ideal channel; its cmrr_db lines."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "cmrr_ideal.sp"
    deck.write_text("\n".join([
        "Ideal channel through the cmrr ratio",
        f".param common_gain = {common_gain}",
        f".param offset = {offset}",
        f".include {CHANNEL}",
        f".include {RATIO}",
        ".end",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return [float(value) for value in FIGURE.findall(result.stdout)]


def test_known_ratio(tmp_path):
    # 100 V/V against 1 mV/V is 100 dB
    assert run_ratio(tmp_path, 1e-3) == [pytest.approx(100.0, abs=0.01)]


def test_common_gain_doubled(tmp_path):
    # twice the common-mode gain is 6.02 dB less
    assert run_ratio(tmp_path, 2e-3) == [pytest.approx(93.98, abs=0.01)]


def test_common_gain_sign(tmp_path):
    # an inverted common-mode gain has the same magnitude
    assert run_ratio(tmp_path, -1e-3) == [pytest.approx(100.0, abs=0.01)]


def test_railed_output_gives_no_figure(tmp_path):
    # OUT 0.9 V from VREF is the railed solution, which has no ratio
    assert run_ratio(tmp_path, 1e-3, offset=0.9) == []
