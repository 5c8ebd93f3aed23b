import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import floorplan  # noqa: E402
from floorplan import FloorplanError  # noqa: E402

# the kit's nominal values for metal2 to metal4 (sky130A.tech, extract section)
TECH = """
extract
 variants (),(orig),(si)
 defaultsidewall    allm2 metal2      50	0.3
 defaultareacap     allm2 metal2 17.5
 defaultperimeter   allm2 metal2 37.76
 defaultsidewall    allm3 metal3     74.0	0.40
 defaultareacap     allm3 metal3 12.37
 defaultperimeter   allm3 metal3 40.99
 defaultsidewall    allm4 metal4     94.0	0.57
 defaultareacap     allm4 metal4 8.42
 defaultperimeter   allm4 metal4 36.68
 variants (hrhc)
 defaultareacap     allm2 metal2 99
 defaultperimeter   allm2 metal2 99
 defaultsidewall    allm2 metal2 99 0.3
end
"""

LEF = """MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__inv_1
"""

BLOCK = """* a block
.subckt inv a y vdd vss wn=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 $ twice n
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends inv
.subckt blk a y vdd vss
xm1 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 mult=3 $ three
xi1 a b vdd vss inv wn=1
xi2 b y vdd vss inv
xr1 a y vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
xr2 a y vss sky130_fd_pr__res_xhigh_po_0p35 l=4336
xc1 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xc2 y vss sky130_fd_pr__cap_mim_m3_2 w=10 l=10
xk1 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1
cw y vss 2f
.ends blk
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def block_tally(tmp_path, text=BLOCK):
    subckts = floorplan.parse_subckts(text)
    cells = floorplan.lef_sizes(write(tmp_path, "cells.lef", LEF))
    return floorplan.tally(subckts, "blk", cells)


def test_known_block_area(tmp_path):
    devices = block_tally(tmp_path)
    # xm1: 3 x 2.27 x 2.1; inverters at wn 1 and 0.5: (2.27 + 1.27 + 1.27 + 0.77) x 1.25
    fets = 3 * 2.27 * 2.1 + (2.27 + 1.27 + 1.27 + 0.77) * 1.25
    assert devices.fets == 7
    assert devices.fet_area == pytest.approx(fets, rel=1e-9)
    # a short resistor straight, a long one snaked as the kit's generator draws it (32.72 x 111.08 um)
    assert devices.resistors == 2
    assert devices.res_area == pytest.approx(1.15 * 22.5 + 32.72 * 111.08, rel=1e-9)
    assert devices.cells == 1 and devices.cell_area == pytest.approx(1.38 * 2.72)
    # MIM: the two layers stack, so the larger layer counts
    assert devices.mim["capm"] == pytest.approx(2 * 30.5 * 30.5)
    assert devices.mim["capm2"] == pytest.approx(10.5 * 10.5)
    assert devices.mim_area == pytest.approx(2 * 30.5 * 30.5)
    footprint = fets + 1.15 * 22.5 + 32.72 * 111.08 + 1.38 * 2.72
    assert floorplan.estimated_area(devices, "dac") == pytest.approx(2 * footprint, rel=1e-9)
    assert floorplan.estimated_area(devices, "fast") == pytest.approx(3 * footprint, rel=1e-9)


def test_mim_larger_than_devices_sets_the_area(tmp_path):
    text = BLOCK.replace("w=30 l=30 m=2", "w=30 l=30 m=20")
    devices = block_tally(tmp_path, text)
    assert floorplan.estimated_area(devices, "dac") == pytest.approx(20 * 30.5 * 30.5)


def test_snake_outline_matches_the_kit_generator():
    # outlines that Magic's xhigh_po generator drew at W 0.35 (snake, no guard ring)
    assert floorplan.snake_outline(0.35, 4336) == pytest.approx((32.72, 111.08))
    assert floorplan.snake_outline(0.35, 1084) == pytest.approx((7.82, 111.08))
    assert floorplan.snake_outline(0.35, 542) == pytest.approx((3.67, 113.76))
    assert floorplan.snake_outline(0.35, 271) == pytest.approx((2.01, 95.69), abs=0.005)
    assert floorplan.resistor_area(0.69, 20.5) == pytest.approx(1.49 * 23.0)


def test_outline_rounds_the_height_up():
    assert floorplan.outline(1000.5, 20) == (20.0, 51.0)
    assert floorplan.outline(1000, 20) == (20.0, 50.0)


def test_known_net_length_and_load(tmp_path):
    per_um = floorplan.routes(floorplan.metal_caps(write(tmp_path, "kit.tech", TECH)))
    assert per_um["signal"] == pytest.approx(0.2723, abs=5e-4)
    assert per_um["bus"] == pytest.approx(0.3012, abs=5e-4)
    assert per_um["strap"] == pytest.approx(0.1155, abs=5e-4)
    # two pins: half-perimeter 10 + 6, and 5 um at each pin
    length = floorplan.net_length([(0, 0), (10, 6)])
    assert length == pytest.approx(26.0)
    assert length * per_um["signal"] == pytest.approx(7.08, abs=0.01)
    # the same in the other order
    assert floorplan.net_length([(10, 6), (0, 0)]) == pytest.approx(26.0)
    # four pins: 1.1 times the half-perimeter
    assert floorplan.net_length([(0, 0), (10, 0), (0, 20), (5, 5)]) == pytest.approx(1.1 * 30 + 20)


def test_rail_pin_is_reached_at_its_nearest_point():
    rail = ((4.0, 0.0), (4.0, 200.0))
    assert floorplan.net_length([(0.0, 50.0), (0.0, 60.0), rail]) == pytest.approx(4 + 10 + 15)
    # a point beyond the rail's end reaches the end
    assert floorplan.net_length([(0.0, 250.0), rail]) == pytest.approx(4 + 50 + 10)


def test_a_pair_takes_the_longer_length_in_either_order():
    for first, second in ((30.0, 40.0), (40.0, 30.0)):
        nets = [{"name": "ck", "length": first, "beside": None},
                {"name": "ckb", "length": second, "beside": "ck"}]
        floorplan.match_pairs(nets)
        assert [n["length"] for n in nets] == [40.0, 40.0]


def test_pair_with_a_missing_partner_fails():
    with pytest.raises(FloorplanError, match="beside"):
        floorplan.match_pairs([{"name": "dn", "length": 1.0, "beside": "up"}])


def test_orientation_of_a_pin():
    size = (206.0, 80.0)
    assert floorplan.orient((16.0, 19.0), size, "R90") == (61.0, 16.0)
    assert floorplan.orient((16.0, 19.0), size, "R270") == (19.0, 190.0)
    assert floorplan.orient((16.0, 19.0), size, "MX") == (16.0, 61.0)
    assert floorplan.oriented_size(size, "R90") == (80.0, 206.0)
    with pytest.raises(FloorplanError):
        floorplan.orient((0, 0), size, "R45")


def test_bus_names_expand():
    assert floorplan.expand("t0..t2, sd") == ["t0", "t1", "t2", "sd"]
    assert floorplan.expand("vring") == ["vring"]
    with pytest.raises(FloorplanError):
        floorplan.expand("t0..x3")


def test_drawn_block_outline_and_pins(tmp_path):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    cell.shapes(layout.layer(64, 20)).insert(db.Box(-1000, -2000, 99000, 48000))
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 40000, 90000, 44000))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("vring", db.Trans(db.Vector(1000, 41000))))
    path = str(tmp_path / "core.gds")
    layout.write(path)
    size, pins, rails = floorplan.drawn_block(path)
    assert size == pytest.approx((100.0, 50.0))
    assert pins["vring"] == pytest.approx((2.0, 43.0))
    (x0, y0), (x1, y1) = rails["vring"]
    assert (x0, y0, x1, y1) == pytest.approx((1.0, 42.0, 91.0, 46.0))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(FloorplanError, match="missing"):
        floorplan.drawn_block(str(tmp_path / "none.gds"))
    with pytest.raises(FloorplanError, match="no netlists"):
        floorplan.read_netlists(str(tmp_path))
    with pytest.raises(FloorplanError, match="LEF"):
        floorplan.lef_sizes(str(tmp_path / "none.lef"))
    with pytest.raises(FloorplanError, match="technology file"):
        floorplan.metal_caps(str(tmp_path / "none.tech"))
    with pytest.raises(FloorplanError, match="allm4"):
        floorplan.metal_caps(write(tmp_path, "short.tech", TECH.replace(" defaultareacap     allm4 metal4 8.42\n", "")))
    with pytest.raises(FloorplanError, match="not a number"):
        block_tally(tmp_path, BLOCK.replace("w=2 l=1", "w=two l=1"))
    with pytest.raises(FloorplanError, match="unknown model"):
        block_tally(tmp_path, BLOCK.replace("sky130_fd_sc_hd__inv_1\n", "mystery_cell\n"))
    with pytest.raises(FloorplanError, match="differ"):
        block_tally(tmp_path, BLOCK.replace("m=3 mult=3", "m=3 mult=2"))
    with pytest.raises(FloorplanError, match="no .ends"):
        floorplan.parse_subckts(".subckt a x\nxm1 x x x x sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(FloorplanError, match="unknown parameter"):
        block_tally(tmp_path, BLOCK.replace("w={wn}", "w={wp}"))


def test_check_top_finds_each_difference(tmp_path):
    nets = [{"name": "fb", "load": 5.79}, {"name": "t0..t1", "load": 4.8}]
    good = write(tmp_path, "good.spice", "cw_fb fb vgnd 5.8f $ 21 um\ncw_t0 t0 vgnd 4.8f\ncw_t1 t1 vgnd 4.8f\n")
    assert floorplan.check_top(nets, good) == []
    bad = write(tmp_path, "bad.spice", "cw_fb fb vgnd 11.6f\ncw_t0 t0 vgnd 4.8f\ncw_up up vgnd 1f\n")
    problems = floorplan.check_top(nets, bad)
    assert any(p.startswith("fb:") for p in problems)
    assert "t1: no cw_ line" in problems
    assert "up: not in the floorplan" in problems
    garbled = write(tmp_path, "garbled.spice", "cw_fb fb 5.8f\n")
    with pytest.raises(FloorplanError, match="cw_ line"):
        floorplan.check_top(nets, garbled)
