"""The loop model against the loop bench's runs, on the response to the same phase step."""

import math

import numpy as np

import measure
from loop_deck import KP, N_DIV, BenchError


def parameters(corner, table, codes, delays, dtp, f_ck):
    """A noiseless parameter set from this bench's own characterisation and the model's dt_p.

    The ring's table is the fit's; the integral unit and band step come from the
    codes found on the settling deck, turned into currents by the ring's slope
    at the target. dtp maps each simulated kp to its (up, down) steps; a kp that
    was not simulated takes the nearest simulated one's steps scaled by kp + 1,
    and no comparison reads it.
    """
    from model.params import Params, check

    currents = np.array([row[0] for row in table])
    freqs = np.array([row[2] for row in table])
    order = np.argsort(currents)
    currents, freqs = currents[order], freqs[order]
    target = N_DIV * 50e6
    i_target = float(np.interp(target, freqs, currents))
    near = np.argsort(np.abs(currents - i_target))[:2]
    slope = abs((freqs[near[1]] - freqs[near[0]]) / (currents[near[1]] - currents[near[0]]))
    i_unit = codes["per_unit_hz"] / slope
    i_band = codes["per_band_hz"] / slope
    simulated = sorted(k for k in dtp if isinstance(k, int))
    if not simulated:
        raise BenchError("model parameters: no dt_p")

    def steps(k, which):
        near = min(simulated, key=lambda m: (abs(m - k), m))
        return dtp[near][which] * (k + 1) / (near + 1)
    params = Params(
        corner=corner,
        i_base_a=i_target - codes["band"] * i_band - codes["word"] * i_unit,
        i_band_a=i_band,
        i_unit_a=i_unit,
        ring_i_a=currents.tolist(),
        ring_f_hz=freqs.tolist(),
        dtp_up_s=[steps(k, 0) for k in range(8)],
        dtp_dn_s=[steps(k, 1) for k in range(8)],
        offset_s=0.0,
        detector_noise_s=1e-18,
        fb_delay_s=delays["fb_ck"] / f_ck,
        clk_div_extra_ck=delays["clk_div_ck"] - N_DIV // 2,
        l_1mhz_dbc=-300.0,
        flicker_corner_hz=1.0,
        source="loop bench",
    )
    check(params, "loop bench parameters")
    return params


def compare(params, band, word_lsb, f_start, skew, ki, offset_s=None, kp=KP, start=None, sd_offset=0):
    """Model skew at each reference edge from the run's first skew and frequency, and the error in %.

    offset_s is the detector's offset seen in the run, where it was measured; start and
    sd_offset the logic's state and ck_sd's place at the first edge (model.loop.run).
    """
    from model.loop import phase_step

    f_model = params.frequency(band, word_lsb / 256)
    if not math.isfinite(f_model):
        raise BenchError("model comparison: the codes are outside the ring table")
    modelled = np.asarray(phase_step(params, N_DIV, kp, float(skew[0]), len(skew), freq_offset_hz=f_start - f_model,
                                     ki=ki, word=word_lsb, band=band, offset_s=offset_s, start=start,
                                     sd_offset=sd_offset), dtype=float)
    if modelled.shape != (len(skew),):
        raise BenchError(f"model comparison: {modelled.shape} skews from the model, {len(skew)} wanted")
    return modelled, measure.step_response_error_pct(skew, modelled)
