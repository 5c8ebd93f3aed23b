"""The loop's parameters at one corner, as the block benches measured them.

A parameter set is a TOML file. Its first line says which script and run made
it; the keys are those of Params below, grouped in tables [dco], [prop],
[detector], [divider] and [noise].
"""

import math
import tomllib
from dataclasses import dataclass, field

import numpy as np

F_REF = 50e6
BANDS = 64
UNITS = 128        # 127 thermometer units and the modulator unit


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    corner: str
    # current into vring: base, plus band code x band step, plus units x unit
    i_base_a: float
    i_band_a: float
    i_unit_a: float
    # the ring's frequency against its current, rising
    ring_i_a: list
    ring_f_hz: list
    # DCO timing step of one proportional pulse, kp 0..7, up and down, at 800 MHz
    dtp_up_s: list
    dtp_dn_s: list
    # detector offset (fb later than ref reads as balanced) and rms input noise
    offset_s: float
    detector_noise_s: float
    # ck rising edge to fb, and clk_div's rise after fb in ck periods (floor(N/2) plus this)
    fb_delay_s: float
    clk_div_extra_ck: float
    # ring phase noise at 800 MHz: 1/f^2 level at 1 MHz, and the 1/f^3 corner
    l_1mhz_dbc: float
    flicker_corner_hz: float
    source: str = ""
    extra: dict = field(default_factory=dict)
    # the DCO's feed (dacs and bias) as phase noise at 800 MHz, the same two figures; optional
    dac_l_1mhz_dbc: float = None
    dac_flicker_corner_hz: float = None

    def ring_current(self, band, units):
        return self.i_base_a + band * self.i_band_a + units * self.i_unit_a

    def frequency(self, band, units):
        """DCO frequency at a band code and a number of integral units (0 to 128, fractions allowed)."""
        current = self.ring_current(band, units)
        return float(np.interp(current, self.ring_i_a, self.ring_f_hz,
                               left=math.nan, right=math.nan))

    def dtp(self, kp, up):
        return (self.dtp_up_s if up else self.dtp_dn_s)[kp]

    def dco_noise(self):
        """L(1 MHz) and the 1/f^3 corner of the ring and its feed together."""
        white = 10 ** (self.l_1mhz_dbc / 10)
        flicker = white * self.flicker_corner_hz
        if self.dac_l_1mhz_dbc is not None:
            feed = 10 ** (self.dac_l_1mhz_dbc / 10)
            white, flicker = white + feed, flicker + feed * self.dac_flicker_corner_hz
        return 10 * math.log10(white), flicker / white


OPTIONAL = {"noise": ["dac_l_1mhz_dbc", "dac_flicker_corner_hz"]}

GROUPS = {
    "dco": ["i_base_a", "i_band_a", "i_unit_a", "ring_i_a", "ring_f_hz"],
    "prop": ["dtp_up_s", "dtp_dn_s"],
    "detector": ["offset_s", "detector_noise_s"],
    "divider": ["fb_delay_s", "clk_div_extra_ck"],
    "noise": ["l_1mhz_dbc", "flicker_corner_hz"],
}


def load(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ParamsError(f"{path}: {err}") from None
    values = {"corner": data.get("corner"), "source": str(path)}
    if not isinstance(values["corner"], str):
        raise ParamsError(f"{path}: no corner")
    for group, keys in GROUPS.items():
        table = data.get(group)
        if not isinstance(table, dict):
            raise ParamsError(f"{path}: no [{group}] table")
        for key in keys:
            if key not in table:
                raise ParamsError(f"{path}: [{group}] lacks {key}")
            values[key] = table[key]
        for key in OPTIONAL.get(group, []):
            if key in table:
                values[key] = table[key]
    values["extra"] = {k: v for k, v in data.items() if k not in GROUPS and k != "corner"}
    params = Params(**values)
    check(params, path)
    return params


def check(params, path="parameters"):
    for key in ("ring_i_a", "ring_f_hz"):
        if len(getattr(params, key)) < 2:
            raise ParamsError(f"{path}: {key} needs two points or more")
    if len(params.ring_i_a) != len(params.ring_f_hz):
        raise ParamsError(f"{path}: ring_i_a and ring_f_hz differ in length")
    if np.any(np.diff(params.ring_i_a) <= 0) or np.any(np.diff(params.ring_f_hz) <= 0):
        raise ParamsError(f"{path}: the ring's frequency must rise with its current")
    for key in ("dtp_up_s", "dtp_dn_s"):
        steps = getattr(params, key)
        if len(steps) != 8 or any(not 0 < s < 50e-12 for s in steps):
            raise ParamsError(f"{path}: {key} needs eight steps between 0 and 50 ps")
    for key in ("i_band_a", "i_unit_a", "detector_noise_s", "flicker_corner_hz"):
        if not getattr(params, key) > 0:
            raise ParamsError(f"{path}: {key} must be positive")
    for key in ("i_base_a", "offset_s", "fb_delay_s", "clk_div_extra_ck", "l_1mhz_dbc"):
        if not math.isfinite(getattr(params, key)):
            raise ParamsError(f"{path}: {key} is not finite")
    feed = (params.dac_l_1mhz_dbc, params.dac_flicker_corner_hz)
    if (feed[0] is None) != (feed[1] is None):
        raise ParamsError(f"{path}: dac_l_1mhz_dbc and dac_flicker_corner_hz come together")
    if feed[0] is not None and not (math.isfinite(feed[0]) and feed[1] >= 0):
        raise ParamsError(f"{path}: the feed's noise is not usable")


def dump(params, path, first_line):
    """Write a parameter set; first_line says what made it."""
    def value(v):
        if isinstance(v, (list, tuple)):
            return "[" + ", ".join(value(x) for x in v) + "]"
        if isinstance(v, str):
            return '"' + v + '"'
        return repr(float(v))

    lines = [f"# {first_line}", f'corner = "{params.corner}"']
    for group, keys in GROUPS.items():
        keys = keys + [key for key in OPTIONAL.get(group, []) if getattr(params, key) is not None]
        lines += ["", f"[{group}]"] + [f"{key} = {value(getattr(params, key))}" for key in keys]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
