import os

import numpy as np
import pytest

from model import params as model_params
from model import supply
from model.loop import NO_SLEW, SlewGear, fine_shift, lock_codes, period_table, run, LoopError

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def tt():
    return model_params.load(os.path.join(CASES, "params_tt_027C_1v80.toml"))


def test_corner_vdd():
    assert supply.corner_vdd("ss_105C_1v71") == pytest.approx(1.71)
    assert supply.corner_vdd("ff_n40C_1v89_rchigh") == pytest.approx(1.89)
    for garbled in ("tt_027C", "", None):
        with pytest.raises(supply.SupplyError):
            supply.corner_vdd(garbled)


def test_frequency_shift():
    # 1 % per 100 mV over 5 % of 1.8 V (90 mV) is 0.9 %, down when the supply falls
    assert supply.frequency_shift(1.0, 1.8, -1) == pytest.approx(-0.009)
    assert supply.frequency_shift(2.6, 1.8, 1) == pytest.approx(0.0234)
    with pytest.raises(supply.SupplyError):
        supply.frequency_shift(-1.0, 1.8, 1)


def test_lock_drops():
    w = supply.WINDOW
    alternate = np.arange(8 * w) % 2
    assert supply.lock_drops(alternate) == []
    # four windows one way clear lock at the fourth's end, three do not; 49 ups of 64 is beyond 16
    assert supply.lock_drops(np.r_[np.ones(4 * w, int), alternate]) == [4 * w - 1]
    assert supply.lock_drops(np.r_[np.zeros(3 * w, int), alternate]) == []
    beyond = np.r_[np.ones(49, int), np.zeros(15, int)]
    assert supply.lock_drops(np.tile(beyond, 4)) == [4 * w - 1]
    assert supply.lock_drops(np.tile(np.r_[np.ones(48, int), np.zeros(16, int)], 4)) == []
    assert supply.lock_drops(alternate, rail_cycle=10) == [10]
    for garbled in (np.ones(10, int), np.full(2 * w, 2), np.ones((2, w), int)):
        with pytest.raises(supply.SupplyError):
            supply.lock_drops(garbled)


def test_lockdet_rises_after_two_balanced_windows():
    w = supply.WINDOW
    alternate = np.arange(w) % 2
    one_way = np.ones(w, int)
    assert supply.lockdet(np.r_[alternate, alternate]) == (True, [])
    assert supply.lockdet(np.r_[alternate, one_way, alternate]) == (False, [])
    # from lock: 20 ups of 64 is off balance for the rise but within 16 for the loss
    lean = np.r_[np.ones(20, int), np.zeros(44, int)]
    assert supply.lockdet(np.tile(lean, 6), locked=True) == (True, [])
    assert supply.lockdet(np.tile(lean, 6)) == (False, [])
    # a rail drops lock for good
    assert supply.lockdet(np.tile(alternate, 6), locked=True, rail_cycle=70) == (False, [70])


def test_sensitivities_for():
    given = ["1.0", "tt_027C_1v80=2.6"]
    assert supply.sensitivities_for("tt_027C_1v80", given) == [1.0, 2.6]
    assert supply.sensitivities_for("ss_105C_1v71", given) == [1.0]
    assert supply.sensitivities_for("ss_105C_1v71", ["tt_027C_1v80=2.6"]) == []


def test_run_guard_bits_and_ratio_scaling(tt):
    # the step is 2**(ki + 2 - fine) quarter LSBs: ki 2 over 2**1 is ki 1 in whole LSBs, to the bit,
    # and the gear off is the default
    band, word = lock_codes(tt, 16)
    table = period_table(tt, band, 0.3e6)[None, :]
    plain = run(table, 16, 1e-12, 1.2e-12, 0.0, 1, word, 300, keep_sd=False)
    halved = run(table, 16, 1e-12, 1.2e-12, 0.0, 2, word, 300, keep_sd=False, fine=1, slew=NO_SLEW)
    assert np.array_equal(plain.skew, halved.skew) and np.array_equal(plain.word, halved.word)
    assert not plain.gear.any()
    # at N = 8 the ratio's quarter steps: 20 MHz off, the decisions run one way and the word moves a
    # quarter as fast as with whole steps (4 LSB against 1 a cycle at ki 2)
    band8, word8 = lock_codes(tt, 8)
    table8 = period_table(tt, band8, 20e6)[None, :]
    whole = run(table8, 8, 1e-12, 1e-12, 0.0, 2, word8, 100, keep_sd=False)
    quarter = run(table8, 8, 1e-12, 1e-12, 0.0, 2, word8, 100, keep_sd=False, fine=fine_shift(8))
    assert int(whole.word[0, 0]) - int(whole.word[0, -1]) == pytest.approx(4 * 97, abs=8)
    assert int(quarter.word[0, 0]) - int(quarter.word[0, -1]) == pytest.approx(97, abs=4)
    assert fine_shift(8) == 2 and fine_shift(12) == 1 and fine_shift(16) == 0
    with pytest.raises(LoopError):
        run(table[:, :100], 16, 1e-12, 1e-12, 0.0, 0, word, 10)
    with pytest.raises(LoopError):
        run(table, 16, 1e-12, 1e-12, 0.0, 0, word, 10, fine=3)


def test_slew_gear_follows_a_ramp(tt):
    # 0.51 % down over 10 us at N = 16 (tt's measured 0.565 % per 100 mV), noiseless: the integral
    # alone falls far behind, the gear follows and leaves once the ramp has passed
    band, word = lock_codes(tt, 16)
    table = period_table(tt, band)
    end = table / (1 + supply.frequency_shift(0.565, 1.8, -1))
    schedule = np.r_[np.zeros(200), np.linspace(0, 1, 500), np.ones(800)]
    steps = dict(slew_dtp=(tt.dtp(7, True), tt.dtp(7, False)))
    alone = run(table[None, :], 16, tt.dtp(1, True), tt.dtp(1, False), 0.0, 0, word, 1500, keep_sd=False,
                tables_end=end[None, :], ramp_schedule=schedule, slew=NO_SLEW)
    geared = run(table[None, :], 16, tt.dtp(1, True), tt.dtp(1, False), 0.0, 0, word, 1500, keep_sd=False,
                 tables_end=end[None, :], ramp_schedule=schedule, slew=SlewGear(), **steps)
    gears = geared.gear
    assert np.max(np.abs(alone.skew)) > 1e-9
    assert np.max(np.abs(geared.skew)) < 100e-12
    assert not gears[0, :200].any() and gears[0, 200:700].mean() > 0.5
    with pytest.raises(LoopError):
        run(table[None, :], 16, 1e-12, 1e-12, 0.0, 0, word, 10, slew=SlewGear())


def test_the_logic_slew_gear_as_built():
    # model/supply.py's shipped gear follows pundex_logic's SlewKi default
    import re
    text = open(os.path.join(os.path.dirname(__file__), "..", "rtl", "pundex_logic.sv")).read()
    found = re.search(r"parameter int SlewKi = (\d+)", text)
    assert found and int(found.group(1)) == supply.LOGIC_SLEW_KI


def test_slew_gear_entry_and_exit():
    # pundex_loop_control's rule on one member: 24 decisions one way enter at N = 16 (16 at N = 8 and 9,
    # fine 2), each decision the other way taking two back; a 64-cycle window 16 beyond half keeps it,
    # one within 4 of half ends it
    gear = SlewGear()

    def feed(decisions, fine, state=None):
        state = state or gear.start(1)
        ins = [bool(gear.advance(state, np.array([bool(d)]), fine)[0]) for d in decisions]
        return ins, state

    ins, _ = feed([1, 0] * 5 + [1] * 23 + [0], 0)
    assert not any(ins)
    ins, state = feed([0] + [1] * 30, 0)
    assert ins.index(True) == 24          # the 24th up
    ins8, _ = feed([0] + [0, 1] * 3 + [1] * 20, 2)
    assert ins8.index(True) == 6 + 15     # 16 ups, the first of them before the run
    # 16 down, one up (two back), then 8 more reach 22, 10 more 24
    ins, _ = feed([0] * 16 + [1] + [0] * 9, 0)
    assert not any(ins)
    ins, _ = feed([0] * 16 + [1] + [0] * 10, 0)
    assert ins.index(True) == 26
    ins, _ = feed(([1, 1, 1, 0] * 16) * 3, 0, state)
    assert all(ins)
    ins, _ = feed([c // 3 % 2 for c in range(130)], 0, state)
    assert not ins[-1] and ins.index(False) < 64
    nothing = NO_SLEW.start(1)
    assert not any(NO_SLEW.advance(nothing, np.array([True]), 0)[0] for _ in range(40))
    for wrong in (SlewGear(balance=40), SlewGear(back=0), SlewGear(run=1)):
        with pytest.raises(LoopError):
            wrong.check()


def test_measured_sensitivity(tmp_path):
    committed = os.path.join(CASES, "dco_supply.toml")
    values = [supply.measured_sensitivity(committed, c) for c in ("tt_027C_1v80", "ss_105C_1v71", "ff_n40C_1v89")]
    assert all(0 < v <= 1.0 for v in values)
    good = tmp_path / "good.toml"
    good.write_text("[supply_pct_per_100mv]\ntt_027C_1v80 = 0.5\nss_105C_1v71 = 0.8\n")
    assert supply.measured_sensitivity(str(good), "ss_105C_1v71") == pytest.approx(0.8)
    assert supply.measured_sensitivity(str(good), "tt_027C_1v80") == pytest.approx(0.5)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[supply_pct_per_100mv\ntt = ")
    wrong = tmp_path / "wrong.toml"
    wrong.write_text("[supply_pct_per_100mv]\ntt_027C_1v80 = \"0.5\"\nss_105C_1v71 = -0.2\n")
    for path, corner in ((garbled, "tt_027C_1v80"), (tmp_path / "missing.toml", "tt_027C_1v80"),
                         (good, "ff_n40C_1v89"), (wrong, "tt_027C_1v80"), (wrong, "ss_105C_1v71")):
        with pytest.raises(supply.SupplyError):
            supply.measured_sensitivity(str(path), corner)
