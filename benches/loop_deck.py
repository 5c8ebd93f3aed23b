"""Deck pieces shared by the loop bench's runs: drivers, the top, the logic and its code lines."""

import os
import re
import sys

import spice

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 16
F_TARGET = F_REF * N_DIV
KP = 7                  # (kp + 1) x 0.5 ps: 4 ps
KI = 1                  # 2**ki LSBs of the 8 fractional bits a cycle
T_ENABLE = 0.1e-9       # dco_en rises: the DACs charge vring while the ring is held
T_RELEASE = 4e-9        # rst_n rises
C_CLK_OUT = 250e-15     # the port's load on clk_out
LEAD_EDGES = 2          # the transistor run's comparison starts at its third reference edge
REALIGN_AFTER = 12e-9   # after the reference's second edge: its decision pulse is over and ref is low
TMAX = "25p"            # transistor decks: 50 steps a DCO cycle
TMAX_SETTLE = "400p"    # decks with stand-ins, between the edges that the settling run's comb resolves

# signoff starts a command in the project's root
ROOT = os.getcwd()
HERE = os.path.dirname(os.path.abspath(__file__))


class BenchError(Exception):
    pass


def log(*args):
    print(*args, file=sys.stderr, flush=True)


def bus(prefix, count):
    return " ".join(f"{prefix}{i}" for i in range(count))


def tie(name, high):
    return f"v{name} {name} 0 {'{vdd}' if high else '0'}\n"


class Runner(spice.Runner):
    """The shared runner, for decks that also stop on purpose.

    ngspice logs "simulation interrupted" at each `stop when` breakpoint, which
    the shared runner takes for a failure; a deck that stops n times must log
    exactly n of them and nothing else that fails a run.
    """

    def finish(self, job, stops=0):
        try:
            return super().finish(job)
        except spice.SimulationError:
            if not stops:
                raise
        text = job.log.read_text(errors="replace")
        interrupted = [line for line in spice.run.failures(text) if "simulation interrupted" in line.lower()]
        others = [line for line in spice.run.failures(text) if "simulation interrupted" not in line.lower()]
        # each stop logs "tran simulation interrupted"
        if job.process.returncode != 0 or others or len(interrupted) != stops:
            raise spice.SimulationError(f"{job.name}: ngspice failed (exit {job.process.returncode}, "
                                        f"{len(interrupted)} interruptions for {stops} stops): {others[:3]};"
                                        f" see {job.log}")
        paths = [self.work / out for out in job.outputs]
        missing = [str(path) for path in paths if not path.exists()]
        if missing:
            raise spice.SimulationError(f"{job.name}: no {missing}; see {job.log}")
        return paths


def deck(title, header, netlist, body, top=True, stand_ins=False, bypass=True, shunt=False):
    """A whole deck around the corner's header and netlist.

    bypass False evaluates every device at every step: a run whose integral path must
    hold a fraction of a unit over microseconds needs it (design notes, "Closing the loop").
    shunt puts 1 Tohm from every node to ground, for the whole top on transistors: at ff its
    operating point failed gmin and source stepping (a singular matrix at the restorer's
    AC-coupled input) and the transient's own operating point then crawled for over 20 minutes.
    """
    text = f"pundex {title}\n.include {header}\n.include {netlist}\n"
    with open(netlist) as handle:
        listed = handle.read()
    for cell in sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", body))):
        if f".subckt {cell} " not in listed:
            text += kit_cell(cell)
    if top:
        text += f".include {ROOT}/analog/pundex_analog.spice\n"
    text += ".options klu\n"
    # ngspice drops trtol to 1 where XSPICE devices are present, for event timing
    # that the bridges here do not need; the standard 7 halves the steps
    text += ".options xtrtol=7\n"
    # most DAC units and every static control sit still: bypass skips re-evaluating them
    text += f".options bypass={int(bypass)}\n"
    if shunt:
        text += ".options rshunt=1e12\n"
    text += body.replace("@TMAX@", TMAX_SETTLE if stand_ins else TMAX)
    return text + ".end\n"


BENCH_CELLS = """
* bench drivers: real edges from kit devices on the bench supply
.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv
.subckt bench_buf a y vdd vss
x1 a m vdd vss bench_inv
x2 m y vdd vss bench_inv
.ends bench_buf
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
"""


def top_line():
    return (f"xtop vdd 0 ref en rst_n n0 n1 n2 n3 n4 kp0 kp1 kp2 b0 b1 b2 b3 b4 b5\n"
            f"+ {bus('t', 127)}\n"
            f"+ sd win cal gate_en dco_en clk_out gate_on bias_ok dec clk_div ck_sd fb up dn\n"
            f"+ {bus('cnt', 10)}\n"
            f"+ vring pundex_analog\n"
            f"cclk_out clk_out 0 {C_CLK_OUT:.3e}\n"
            # ref is low at time 0 in every loop deck; without this the codes decks' operating point
            # failed gmin and source stepping once ref_stage drove the detector (design notes)
            ".ic v(xtop.ref)=0\n")


def ratio_ties(n_div=N_DIV):
    return "".join(tie(f"n{bit}", (n_div >> bit) & 1) for bit in range(5))


def static_controls(band, kp=KP, n_div=N_DIV, enabled=False):
    """Static codes; dco_en rises at T_ENABLE, or is high from the start when enabled.

    kp None leaves kp0..kp2 to the logic (logic_lines with gears).
    """
    text = ratio_ties(n_div)
    if kp is not None:
        for bit in range(3):
            text += tie(f"kp{bit}", (kp >> bit) & 1)
    for bit in range(6):
        text += tie(f"b{bit}", (band >> bit) & 1)
    text += tie("en", True) + tie("win", False) + tie("cal", False) + tie("gate_en", True)
    text += tie("dco_en", True) if enabled else enable_lines()
    return text


def enable_lines():
    return (f"vdcoen dcoen_src 0 pwl(0 0 {T_ENABLE:.4e} 0 {T_ENABLE + 100e-12:.4e} {{vdd}})\n"
            "xdcoen dcoen_src dco_en vddb 0 bench_buf\n")


def reference_lines(width):
    """The reference through a bench buffer, with a copy that shows its delay to the detector before the run needs it.

    The copy carries what the top's ref carries: the top's ref_stage, ref's wire load from the
    analog top and the detector's input flop, cleared by rst_n as the detector's is. The bench
    buffer, the stage and the copy's flop sit on the bench supply.
    """
    return (f"vref ref_src 0 pulse(0 {{vdd}} 1 100p 100p {width:.6e} {T_REF:.6e})\n"
            "xref ref_src ref vddb 0 bench_buf\n"
            f"vrefcopy refcopy_src 0 pulse(0 {{vdd}} 10n 100p 100p {width:.6e} 1)\n"
            "xrefcopy refcopy_src refcopy_in vddb 0 bench_buf\n"
            "* the top's ref stage, ref's wire and the detector's input\n"
            "xrefcopy_stage refcopy_in refcopy vddb 0 ref_stage\n"
            f"cw_refcopy refcopy 0 {wire_load('ref')}\n"
            "xrefcopy_flop refcopy rst_n refcopy_q vddb 0 bbpd_flop\n")


def reference_alignment(skew, half, t_align, period_lines, against_drift=False, lead=None):
    """Control lines that start the reference skew after fb's next edge, from the stop at t_align.

    With against_drift the skew takes the sign that the DCO's measured period
    drifts back through zero: fb late when the DCO runs fast. With lead (dt_up, dt_dn)
    the skew is the one asked LEAD_EDGES reference edges later, where the comparison
    starts: the first edge carries the detector's stale down decision (fb's edge held
    since the release), the second one decision of the step's sign, and both the drift
    of the measured period.
    """
    sign = ""
    if against_drift:
        sign = f"if period < {T_REF:.6e}\n  let skew = {abs(skew):.4e}\nend\n"
    lead_lines = ""
    if lead is not None:
        up, dn = lead
        lead_lines = (f"let edge1 = {-dn:.4e}\nif skew > 0\n  let edge1 = {up:.4e}\nend\n"
                      f"let skew = skew - {dn:.4e} + edge1 - {LEAD_EDGES}*(period - {T_REF:.6e})\n")
    return f"""meas tran fb_last when v(fb)={half:.4f} rise=LAST
{period_lines}meas tran ref_delay trig v(refcopy_src) val={half:.4f} rise=1 targ v(refcopy) val={half:.4f} rise=1
let skew = {-abs(skew) if against_drift else skew:.4e}
{sign}{lead_lines}let delay = fb_last + period - skew - 50p - ref_delay
if delay < {t_align + 1e-9:.4e}
  let delay = delay + period
end
echo aligned $&fb_last $&period $&ref_delay $&skew $&delay
"""


def reference_realignment(skew, half, steps, width, vdd):
    """Control lines that move the reference's edges from its third on, at a stop after its second.

    The ring's bias still settles over the first reference cycles, so a period read before the
    reference starts can be a proportional step a cycle off the one the run keeps. At the stop,
    fb's last two periods (its edge before the reference's first to its edge at the second) give
    the drift, less the stale dn of the first edge; fb's next edge is the last one, a period, the
    drift and the second edge's decision (dn for an early fb, up for a late one) on. The reference's
    third edge comes the skew asked before it, with the sign that the drift carries back through
    zero: fb late when the DCO runs fast. Uses delay and ref_delay from reference_alignment.
    """
    up, dn = steps
    return f"""let t_realign = delay + {T_REF:.6e} + {REALIGN_AFTER:.4e}
stop when time = $&t_realign
resume
meas tran fb_a when v(fb)={half:.4f} rise=LAST
let fb_from = fb_a - {2.5 * T_REF:.6e}
meas tran fb_b when v(fb)={half:.4f} rise=1 td=$&fb_from
meas tran ref_1 when v(xtop.ref)={half:.4f} rise=LAST
let drift = (fb_a - fb_b)/2 - {T_REF:.6e} - {dn / 2:.4e}
let fb_2 = fb_a + {T_REF:.6e} + drift + {dn:.4e}
if fb_a > ref_1
  let fb_2 = fb_a + {T_REF:.6e} + drift - {up:.4e}
end
let skew2 = {-abs(skew):.4e}
if drift < 0
  let skew2 = {abs(skew):.4e}
end
let delay2 = fb_2 - skew2 - 50p - ref_delay - {2 * T_REF:.6e}
echo realigned $&fb_b $&fb_a $&ref_1 $&drift $&skew2 $&delay2
alter @vref[pulse] = [ 0 {vdd:.4f} $&delay2 100p 100p {width:.6e} {T_REF:.6e} ]
"""


def release_lines():
    return (f"vrst rst_src 0 pwl(0 0 {T_RELEASE:.4e} 0 {T_RELEASE + 100e-12:.4e} {{vdd}})\n"
            "xrst rst_src rst_n vddb 0 bench_buf\n")


def kit_cell(name):
    """A kit cell's transistor netlist, for cells that the listed blocks do not already bring."""
    path = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise BenchError(f"kit cell library: {err}") from None
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"kit cell {name} is not in {path}")
    return match.group(0) + "\n"


STATUS_UNITS = (123, 124, 125, 126)   # with gears: done, kp2, kp1, kp0 in the wrapper


def logic_lines(preset, ki, frozen=False, code_cells=False, correct_at=(), gears=None, window=None,
                state_trace=False):
    """The integral path and modulator in Icarus through d_cosim, preset shown from time 0.

    With code_cells the 127 code lines and sd reach the top through kit inverters on
    their own metered supply (vlogic), as the logic's output cells would drive them.
    With gears (a dict: run_after in s, kp_track, ki_track, settle_window, settle_flips,
    hold_cycles) the logic's loop control runs the integrator from run_after, drives
    kp0..kp2, and raises the node done hold_cycles reference cycles after its
    settling criterion; the preset is then loaded as the loop starts. With window
    (low, high) the wrapper fails the run if a unit below low turns off or one from
    high turns on (merged_units). With state_trace the wrapper writes the integrator's and
    the modulator's state before each ck_sd and clk_div edge to state_trace.txt.
    """
    vvp = os.path.join(ROOT, "build", "rtl", "pundex_loop_cosim.vvp")
    if not os.path.exists(vvp):
        raise BenchError(f"{vvp} is missing: make rtl-cosim")
    args = [vvp, f"+preset={preset:x}", f"+ki={ki}", "+show_preset=1", f"+invert_codes={int(code_cells)}"]
    if window is not None:
        args += [f"+units_low={window[0]}", f"+units_high={window[1]}"]
    if frozen:
        args.append("+freeze_cycles=1000000")
    if state_trace:
        args.append("+state_trace=1")
    for name, time in zip(("correct_after", "correct_again"), correct_at):
        args.append(f"+{name}={int(round(time * 1e12))}")
    if gears is not None:
        args += ["+gears=1", f"+run_after={int(round(gears['run_after'] * 1e12))}",
                 f"+kp_track={gears['kp_track']}", f"+ki_track={gears['ki_track']}",
                 f"+settle_window={gears['settle_window']}", f"+settle_flips={gears['settle_flips']}",
                 f"+hold_cycles={gears['hold_cycles']}"]
    digital = bus("dt", 127) + " dsd"
    lines = [f"t{i}" for i in range(127)] + ["sd"]
    driven = [f"tx{i}" for i in range(127)] + ["sdx"] if code_cells else lines
    ties = ""
    if gears is not None:
        # done and kp leave on the places of the top four units, which are tied off
        if code_cells:
            raise BenchError("logic lines: gears and code cells together are not built")
        for unit, name in zip(STATUS_UNITS, ("done", "kp2", "kp1", "kp0")):
            driven[unit] = name
            ties += tie(f"t{unit}", False)
    # preset at the operating point
    # The bridges sit at 0 V there, and .ic cannot move a node that a bridge drives,
    # so a line that must start high gets a source in series that carries it at the
    # operating point and ramps out as the bridge rises on the first step. Without
    # it the DACs step from no units at the start and need 60 ns to settle.
    units = preset >> 8
    high = [k < units for k in range(127)] + [False]
    if code_cells:
        high = [not h for h in high]
    bridged = [f"b_{node}" if h else node for h, node in zip(high, driven)]
    text = f"""
* integral path and modulator: Icarus through d_cosim
alogic_in [rst_n clk_div ck_sd dec] [drst ddiv dcksd ddec] to_logic
.model to_logic adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p)
alogic [drst ddiv dcksd ddec] [{digital}] pundex_logic
.model pundex_logic d_cosim simulation="ivlng"
+ sim_args=[{' '.join(f'"{a}"' for a in args)}]
alogic_out [{digital}] [{' '.join(bridged)}] to_analog
{ties}.model to_analog dac_bridge(out_low=0 out_high={{vdd}} t_rise=80p t_fall=80p)
"""
    for h, source, node in zip(high, bridged, driven):
        if h:
            text += f"vop_{node} {node} {source} pwl(0 {{vdd}} 80p 0)\n"
    if code_cells:
        # inverters, the smallest output cell, with the logic's outputs inverted ahead of them
        text += "\n* code lines through the logic's output cells on their own supply\n"
        text += "vlogic vlogic 0 {vdd}\n"
        for source, line in zip(driven, lines):
            text += f"xo_{line} {source} 0 0 vlogic vlogic {line} sky130_fd_sc_hd__inv_1\n"
    return text


def top_wire_loads():
    """The analog top's wire-load capacitors to vgnd in its order: net -> (name, value as written)."""
    path = os.path.join(ROOT, "analog", "pundex_analog.spice")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise BenchError(f"wire loads: {err}") from None
    loads = {}
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("cw") and words[2] == "vgnd":
            loads[words[1]] = (words[0], words[3])
    return loads


def wire_loads(nets):
    """The analog top's wire-load capacitors on the given nets, in the top's order, for decks built
    from blocks; a net without one fails."""
    loads = top_wire_loads()
    missing = sorted(set(nets) - set(loads))
    if missing:
        raise BenchError(f"wire loads: none for {missing} in the analog top")
    return "".join(f"{name} {net} 0 {value}\n" for net, (name, value) in loads.items() if net in nets)


def wire_load(net):
    """The analog top's wire load on one net, as written; a net without one fails."""
    return wire_loads([net]).split()[3]


def drawn_core(work, stand_ins):
    """Stand-ins for a drawn dco_core, whose extracted netlist is flat and has no dco_ring.

    The fitted ring takes dco_ring's place inside dco_core's schematic, with prop_pulse and the
    decap from their schematics; the fit itself ran on the extracted core.
    """
    stand_ins = dict(stand_ins)
    ring = stand_ins.pop("dco_ring")
    path = os.path.join(work, "dco_core_fitted.spice")
    with open(path, "w") as handle:
        handle.write("* dco_core with the fitted ring, prop_pulse and the decap from their schematics\n")
        for source in (os.path.join(ROOT, "analog", "dco_core.spice"), os.path.join(ROOT, "analog", "prop_pulse.spice"),
                       ring):
            handle.write(f".include {source}\n")
    stand_ins["dco_core"] = path
    return stand_ins


def unit_window(word, margin):
    """The integral units that a run near word may switch, margin each side: low .. high - 1."""
    return max(0, int(word) - margin), min(STATUS_UNITS[0], int(word) + 1 + margin)


def window(char, margin):
    """The integral units that a run from the characterised lock point char may switch."""
    return unit_window(char["word"], margin)


def merged_units(netlist, work, name, window):
    """The netlist with dac_int's units below window[0] as one instance (m) on t0 and those from
    window[1] as one on their first line.

    The units are identical and share every node but their own drain, so units that
    never switch carry the same currents and charges as one instance of m of them;
    the logic wrapper fails a run whose code leaves the window.
    """
    low, high = window
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    inside, units, kept = False, {}, []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "dac_int"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        match = re.match(r"xunit(\d+) t(\d+) (.*)$", line, re.IGNORECASE) if inside else None
        if match and match.group(1) == match.group(2):
            k = int(match.group(1))
            units[k] = match.group(3)
            if k == low - 1:
                kept.append(f"xunit_on t0 {match.group(3)} m={low}")
            elif k == high:
                kept.append(f"xunit_off t{high} {match.group(3)} m={127 - high}")
            if k < low or k >= high:
                continue
        kept.append(line)
    if sorted(units) != list(range(127)) or len(set(units.values())) != 1:
        raise BenchError(f"merged units: dac_int's 127 units not found alike in {netlist}")
    path = os.path.join(work, name)
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return path


def mixed_netlist(netlist, work, stand_ins, name):
    """The corner's netlist with the named blocks replaced by the given stand-in files."""
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    if "dco_ring" in stand_ins and not any([w.lower() for w in line.split()[:2]] == [".subckt", "dco_ring"]
                                           for line in lines):
        stand_ins = drawn_core(work, stand_ins)
    found, kept, skipping = set(), [], None
    for line in lines:
        words = line.split()
        if not skipping and len(words) >= 2 and words[0].lower() == ".subckt" and words[1] in stand_ins:
            skipping = words[1]
            found.add(words[1])
            continue
        if skipping:
            if words and words[0].lower() == ".ends":
                skipping = None
            continue
        kept.append(line)
    missing = set(stand_ins) - found
    if missing:
        raise BenchError(f"stand-ins for blocks that are not in the netlist: {sorted(missing)}")
    for block in sorted(stand_ins):
        kept.append(f".include {stand_ins[block]}")
    path = os.path.join(work, name)
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return path
