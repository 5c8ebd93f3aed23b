"""Fanout-of-4 inverter delay and switching energy from ngspice transients."""

import argparse
import csv
import resource
import sys
from pathlib import Path

# the shared runner sits in the project's root
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from corners import selected  # noqa: E402
from spice import SimulationError, model_library, read_wrdata, run_deck  # noqa: E402

PAIRS = {
    "nfet_01v8_pfet_01v8": "nfet_01v8",
    "nfet_01v8_lvt_pfet_01v8": "nfet_01v8_lvt",
}
WIDTHS_UM = (0.42, 0.6, 0.84, 1.0, 1.5, 2.0, 3.0, 4.0)
RING_SUPPLIES_V = tuple(round(0.6 + 0.1 * k, 2) for k in range(9))
LENGTH_UM = 0.15
PMOS_RATIO = 2
DIFFUSION_UM = 0.29
FIRST_PERIOD_S = 4e-9
PERIOD_PER_DELAY = 60
POINTS_PER_PERIOD = 500
RETRIES = 2
SETTLED = 0.02
COLUMNS = ("device_pair", "wn_um", "supply_v", "tpd_ps", "energy_fj")


def chains():
    """Index, device pair and nmos width of every inverter chain."""
    index = 0
    for pair in PAIRS:
        for width in WIDTHS_UM:
            index += 1
            yield index, pair, width


def inverter(pair):
    nmos = PAIRS[pair]
    pmos_width = f"{PMOS_RATIO}*wn"

    def junctions(width):
        return (f"ad={{{DIFFUSION_UM}*{width}}} as={{{DIFFUSION_UM}*{width}}} "
                f"pd={{2*({width}+{DIFFUSION_UM})}} ps={{2*({width}+{DIFFUSION_UM})}}")

    return [
        f".subckt inverter_{pair} in out vdd vss wn=1",
        f"xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={{{pmos_width}}} l={LENGTH_UM} {junctions(pmos_width)}",
        f"xn out in vss vss sky130_fd_pr__{nmos} w={{wn}} l={LENGTH_UM} {junctions('wn')}",
        ".ends",
    ]


def deck(corner, supply, period):
    """One supply: every chain is driven by one pulse through two shaping stages."""
    edge = period / 40
    lines = [
        f"fanout-of-4 inverter delay at {corner.name}, {supply:g} V",
        f".lib {model_library()} {corner.process}",
        f".temp {corner.temperature:g}",
        ".option numdgt=7",
    ]
    for pair in PAIRS:
        lines += inverter(pair)
    lines += [
        f"vsupply supply 0 {supply:g}",
        f"vin in 0 pulse(0 {supply:g} {period / 4:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
    ]
    for index, pair, width in chains():
        cell = f"inverter_{pair}"
        lines += [
            f"xshape{index} in shape{index} supply 0 {cell} wn={width:g}",
            f"xshapeside{index} shape{index} shapeside{index} supply 0 {cell} wn={3 * width:g}",
            f"xdrive{index} shape{index} drive{index} supply 0 {cell} wn={width:g}",
            f"xdriveside{index} drive{index} driveside{index} supply 0 {cell} wn={3 * width:g}",
            f"vsense{index} supply dut{index} 0",
            f"xdut{index} drive{index} out{index} dut{index} 0 {cell} wn={width:g}",
            f"xload{index} out{index} load{index} supply 0 {cell} wn={4 * width:g}",
            f"xfar{index} load{index} far{index} supply 0 {cell} wn={16 * width:g}",
        ]
    names = " ".join(" ".join(vectors(index)) for index, _, _ in chains())
    stop = 1.25 * period
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {names}",
        f"tran {period / POINTS_PER_PERIOD:.6g} {stop:.6g} 0 {period / POINTS_PER_PERIOD:.6g}",
        f"wrdata transient.txt {names}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def vectors(index):
    return [f"v(drive{index})", f"v(out{index})", f"i(vsense{index})"]


def crossing(time, wave, level, rising, start=0.0):
    """First time after start at which wave crosses level in the given direction."""
    for k in range(1, len(time)):
        if time[k] <= start:
            continue
        before, after = wave[k - 1] - level, wave[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            return time[k - 1] + (time[k] - time[k - 1]) * before / (before - after)
    direction = "rising" if rising else "falling"
    raise SimulationError(f"no {direction} crossing of {level:g} after {start:g} s")


def integral(time, wave, start, stop):
    total = 0.0
    for k in range(1, len(time)):
        low, high = max(time[k - 1], start), min(time[k], stop)
        if high <= low:
            continue
        span = time[k] - time[k - 1]
        left = wave[k - 1] + (wave[k] - wave[k - 1]) * (low - time[k - 1]) / span
        right = wave[k - 1] + (wave[k] - wave[k - 1]) * (high - time[k - 1]) / span
        total += 0.5 * (left + right) * (high - low)
    return total


def measure(time, drive, out, current, supply):
    """Mean propagation delay (s) and supply energy of one rise and one fall (J).

    The energy window of each edge runs from the input leaving its rail to
    the output settling, so leakage between edges is left out.
    """
    if time[-1] <= time[0]:
        raise SimulationError("empty transient")
    half = supply / 2
    low, high = SETTLED * supply, (1 - SETTLED) * supply
    input_rise = crossing(time, drive, half, True)
    output_fall = crossing(time, out, half, False, input_rise)
    input_fall = crossing(time, drive, half, False, output_fall)
    output_rise = crossing(time, out, half, True, input_fall)
    # each edge must settle before the next one starts
    start_rise = crossing(time, drive, low, True)
    end_fall = crossing(time, out, low, False, output_fall)
    start_fall = crossing(time, drive, high, False, end_fall)
    end_rise = crossing(time, out, high, True, output_rise)
    if end_fall >= start_fall or end_rise >= time[-1]:
        raise SimulationError("output does not settle within the half period")
    delay = 0.5 * ((output_fall - input_rise) + (output_rise - input_fall))
    charge = integral(time, current, start_rise, end_fall) + integral(time, current, start_fall, end_rise)
    energy = supply * charge
    if delay <= 0 or energy <= 0:
        raise SimulationError(f"delay {delay:g} s and energy {energy:g} J are not both positive")
    return delay, energy


def run_supply(corner, supply, period, work):
    """Rows of one supply, lengthening the period when an edge does not settle."""
    for attempt in range(RETRIES + 1):
        name = f"supply_{supply:.2f}".replace(".", "v")
        output = work / "transient.txt"
        if output.exists():
            output.unlink()
        run_deck(deck(corner, supply, period), work, name)
        names = [vector for index, _, _ in chains() for vector in vectors(index)]
        columns = read_wrdata(output, names)
        if columns["time"][-1] < 1.2 * period:
            raise SimulationError(f"{name}: transient stopped at {columns['time'][-1]:g} s")
        rows = []
        try:
            for index, pair, width in chains():
                drive, out, current = (columns[vector] for vector in vectors(index))
                delay, energy = measure(columns["time"], drive, out, current, supply)
                rows.append((pair, width, supply, delay * 1e12, energy * 1e15))
            return rows, period
        except SimulationError as error:
            if attempt == RETRIES:
                raise SimulationError(f"{corner.name} at {supply:g} V: {error}") from None
            period *= 4
    raise AssertionError("unreachable")


def build(corner, output):
    work = output / "work" / f"delay_{corner.name}"
    supplies = [corner.vdd] + sorted(RING_SUPPLIES_V, reverse=True)
    rows = []
    period = FIRST_PERIOD_S
    for supply in supplies:
        supply_rows, period = run_supply(corner, supply, period, work)
        rows += supply_rows
        slowest = max(row[3] for row in supply_rows) * 1e-12
        period = max(FIRST_PERIOD_S, PERIOD_PER_DELAY * slowest)
    rows.sort(key=lambda row: (row[0], row[2], row[1]))
    path = output / f"delay_{corner.name}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for pair, width, supply, delay, energy in rows:
            writer.writerow([pair, f"{width:g}", f"{supply:g}", f"{delay:.4g}", f"{energy:.4g}"])
    partial.replace(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="one corner by name (default: every corner)")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "tables")
    args = parser.parse_args(argv)
    try:
        for corner in selected(args.corner):
            path = build(corner, args.output)
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"{corner.name}: {path.name}, {usage.ru_utime + usage.ru_stime:.1f} s ngspice CPU so far")
    except (SimulationError, KeyError, OSError) as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
