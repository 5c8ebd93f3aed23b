import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import detector_top  # noqa: E402


def test_offset_read_known_answer(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("offset_s 1.875E-13 bracket 1 base_s -7.462E-12\n")
    assert detector_top.read_offset(path) == pytest.approx((1.875e-13, -7.462e-12))
    path.write_text("offset_s -8.4375E-12 bracket 1 base_s 1.473E-12\n")
    assert detector_top.read_offset(path)[0] == pytest.approx(-8.4375e-12)


def test_offset_read_fails_on_a_bad_run(tmp_path):
    path = tmp_path / "offset.txt"
    # a bracket end without its own decision, an offset past the bracket, a garbled or missing line
    for text in ("offset_s 1.875E-13 bracket 0 base_s -7.462E-12\n", "offset_s 1.7E-11 bracket 1 base_s 0\n",
                 "offset_s bracket 1 base_s 0\n", "offset_s 1e-13 bracket 1\n", ""):
        path.write_text(text)
        with pytest.raises(detector_top.BenchError):
            detector_top.read_offset(path)
    with pytest.raises(detector_top.BenchError):
        detector_top.read_offset(tmp_path / "absent.txt")


def test_deck_carries_the_tops_drivers_and_loads():
    text = detector_top.deck("header.spice", "netlist.spice", "")
    assert "xref_stage ref_in ref vdd 0 ref_stage" in text and "div_dff wo=2" in text
    assert "cw_ref ref 0 11.4f" in text and "cw_fb fb 0 11.4f" in text
    assert text.count("repeat 8") == 1 and text.count("reset\n") == 3
