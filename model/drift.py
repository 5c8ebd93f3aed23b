"""Temperature drift in lock: calibrated at one end of the range, ramped to the other over 1 ms.

The corner's process and supply are kept and its temperature is replaced by each
end of the range; the blocks are characterised at both ends and the DCO's period
table moves linearly from one to the other while the loop tracks as the logic is built
(model.loop.run with the ratio's ki scaling; the slew gear is built off) at N = 8 and 16.
Each ramp starts from the band search's worst residual with the drift of the same
sign: the lock band's frequency is offset, as a band DAC error at a binary carry
would offset it, so that the word starts one band step and one count of the search
from mid-code toward the rail the drift heads for. It fails when the integral word
comes within RAIL_MARGIN units of a rail or the skew leaves 100 ps.
Run through signoff (`signoff sim CONFIG drift --corner CORNER`), outside CI.
"""

import dataclasses
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from model import characterise, params  # noqa: E402
from model.loop import (FRACTION_BITS, KI_TRACK, KP_DEFAULT, NO_SLEW, T_REF, LoopError, dtp_scale,  # noqa: E402
                        fine_shift, lock_codes, period_table, run)
from model.noise import sequences  # noqa: E402
from model.params import BANDS, UNITS  # noqa: E402
from model.supply import lock_word  # noqa: E402

ENDS_C = (-40.0, 105.0)
RAMP_S = 1e-3
HOLD_LIMIT_S = 100e-12
SETTLE_CYCLES = 2000
SEED = 20262
RAIL_MARGIN = 8                 # units from either rail (architecture, Temperature)
BAND_UNITS = 12                 # a band step in integral units
COUNT_HZ = 4 / (64 * T_REF)     # one count of the band search: ck / 4 over a 64-cycle window, 3.125 MHz
MID = UNITS / 2


def header_at(header, temp, path):
    text = open(header).read()
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
    if count != 1:
        raise characterise.CharacteriseError(f"{header}: expected one .temp line, found {count}")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def residual_units(params, band, n_div):
    """The search's worst residual in units: one band step and one count at the lock band."""
    per_unit = (params.frequency(band, MID + 1) - params.frequency(band, MID - 1)) / 2
    if not per_unit > 0:
        raise LoopError(f"band {band}: the frequency does not rise with the units")
    return BAND_UNITS + COUNT_HZ / per_unit


def carry_offset(params, band, n_div, word_units):
    """The frequency offset of the whole band that puts the lock word at word_units."""
    return n_div / T_REF - params.frequency(band, word_units)


def worst_start(start, end, n_div):
    """Band, frequency offset and start word (LSBs) of the worst residual with the drift's sign.

    At the end bands (0 and 63) the search has no band beyond to err into, and where the lock word
    already lies further toward the rail than the residual would put it, it is kept as it is."""
    band, natural = lock_codes(start, n_div)
    natural_units = natural / (1 << FRACTION_BITS)
    # the DCO at fixed codes runs faster at the end: the loop lowers the word, so it starts low
    faster = start.frequency(band, MID) < end.frequency(band, MID)
    residual = residual_units(start, band, n_div)
    word_units = MID - residual if faster else MID + residual
    worse = natural_units <= word_units if faster else natural_units >= word_units
    if band in (0, BANDS - 1) or worse:
        return band, 0.0, natural
    offset = carry_offset(start, band, n_div, word_units)
    return band, offset, lock_word(start, n_div, band, period_table(start, band, offset))


def rail_distance(word_low, word_high):
    """Least distance in units from the word's range to either rail (0 and 128 units)."""
    if not 0 <= word_low <= word_high <= UNITS:
        raise ValueError(f"word range {word_low} to {word_high} is not within 0 to {UNITS}")
    return min(word_low, UNITS - word_high)


def ramp(start, end, n_div, kp=KP_DEFAULT, ki=KI_TRACK):
    """Calibrate on start's tables at the worst residual, ramp to end's: the largest skew after
    settling, the word's range, and any rail."""
    band, offset, word = worst_start(start, end, n_div)
    table_start = period_table(start, band, offset)
    table_end = period_table(end, band, offset)
    ramp_cycles = int(round(RAMP_S / T_REF))
    cycles = SETTLE_CYCLES + ramp_cycles
    schedule = np.concatenate([np.zeros(SETTLE_CYCLES), np.linspace(0, 1, ramp_cycles)])
    # the ring's own noise only: the feed's noise is judged by the model bench, and here the
    # question is whether the integral span holds the drift
    quiet_feed = dataclasses.replace(start, dac_l_1mhz_dbc=None, dac_flicker_corner_hz=None)
    noise = sequences(quiet_feed, n_div, cycles, 1, SEED + n_div)
    scale = dtp_scale(start, n_div)
    # pundex_logic builds the slew gear off (SlewKi 0): tracking at the default kp and ki throughout
    record = run(table_start[None, :], n_div, scale * start.dtp(kp, True), scale * start.dtp(kp, False), start.offset_s,
                 ki, np.array([word]), cycles, noise=noise, tables_end=table_end[None, :], ramp_schedule=schedule,
                 keep_sd=False, fine=fine_shift(n_div), slew=NO_SLEW)
    skew = record.skew[0, SETTLE_CYCLES // 2:]
    words = record.word[0] / (1 << FRACTION_BITS)
    low, high = float(words.min()), float(words.max())
    return {"band": band, "offset_mhz": offset / 1e6, "word_start": word / (1 << FRACTION_BITS), "word_low": low,
            "word_high": high, "rail_distance": rail_distance(max(low, 0.0), min(high, UNITS)),
            "hold_ps": float(np.max(np.abs(skew))) * 1e12, "rail": bool(record.rail[0])}


def main():
    try:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        name = os.environ["SIGNOFF_CORNER"]
    except KeyError as err:
        raise SystemExit(f"drift: {err} is not set; run through signoff")
    sets = {}
    for temp in ENDS_C:
        folder = os.path.join(work, f"at_{temp:+.0f}C")
        os.makedirs(folder, exist_ok=True)
        corner = characterise.Corner(work=folder, header=header_at(header, temp, os.path.join(folder, "header.spice")),
                                     netlist=netlist, corner=f"{name} at {temp:+.0f} C")
        sets[temp], _ = characterise.characterise(corner)
        params.dump(sets[temp], os.path.join(work, f"params_{temp:+.0f}C.toml"),
                    f"generated by model/drift.py at {name}, {temp:+.0f} C")
    failed = False
    least, largest = float(UNITS), 0.0
    for n_div in (8, 16):
        for first, last in (ENDS_C, ENDS_C[::-1]):
            result = ramp(sets[first], sets[last], n_div)
            tag = f"n{n_div}_{'warming' if first < last else 'cooling'}"
            print(f"{tag}_hold_ps = {result['hold_ps']:.4g}")
            print(f"{tag}_rail = {int(result['rail'])}")
            print(f"{tag}_word_low = {result['word_low']:.4g}")
            print(f"{tag}_word_high = {result['word_high']:.4g}")
            print(f"{tag}_word_start = {result['word_start']:.4g}")
            print(f"{tag}_band = {result['band']}")
            print(f"{tag}_carry_offset_mhz = {result['offset_mhz']:.4g}")
            print(f"{tag}_rail_distance = {result['rail_distance']:.4g}")
            least = min(least, result["rail_distance"])
            largest = max(largest, result["hold_ps"])
            failed |= result["rail"] or result["hold_ps"] > HOLD_LIMIT_S * 1e12 or result["rail_distance"] < RAIL_MARGIN
    usage = os.times()
    with open(os.path.join(work, "cpu_seconds.txt"), "w") as handle:
        handle.write(f"{usage.user + usage.system + usage.children_user + usage.children_system:.1f}\n")
    print(f"rail_distance = {least:.4g}")
    print(f"hold_ps = {largest:.4g}")
    if failed:
        print(f"drift: a ramp came within {RAIL_MARGIN} units of a rail or left 100 ps", file=sys.stderr)
    print(f"drift_ok = {int(not failed)}")


if __name__ == "__main__":
    main()
