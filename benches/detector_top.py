"""The detector's offset between the analog top's own drivers: ref through ref_stage, fb from div_prog's last flop.

The detector decides late in its inputs' edges, so unequal edges on ref and fb move its decision
point (design notes, Detector, Offset in the analog top). Here each input is driven as in the
analog top, into the top's wire and the detector's input, and the pin skew at which the decision
flips is found by bisection after a reset, one decision a run.
"""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from loop_deck import BenchError as LoadError, wire_loads  # noqa: E402
from spice import Runner, SimulationError  # noqa: E402
from spice.kit import kit_cells  # noqa: E402

KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")
RELEASE = 3e-9          # rst_n rises; the detector's clear has ended well before the compared edges
FB_EDGE = 5.25e-9       # the ck edge on which fb rises after d; ref is placed about it
DECIDED = 7.5e-9        # dec has taken the decision by here (0.8 to 1.1 ns after the later edge)
BOUND = 16e-12          # the bisection's bracket, each end checked first
HALVINGS = 8            # 0.125 ps from +-16 ps
OUTPUT = "offset.txt"


class BenchError(RuntimeError):
    pass


def trial_run(trial, then):
    """Control lines of one run at the pin skew trial (an expression of set variables), then the lines then.

    A vector made with let vanishes at the next tran, so the loop keeps its state in set variables.
    """
    return f"""let trial = {trial}
let shift = $base - trial
alterparam shr = $&shift
reset
tran 1p {DECIDED + 0.5e-9:.4e} 0 5p
let half = v(vdd)[0] / 2
let decided = vecmax(v(dec) * (time ge {DECIDED:.4e})) gt half
let ups = vecmax(v(up) * (time ge {RELEASE:.4e})) gt half
let dns = vecmax(v(dn) * (time ge {RELEASE:.4e})) gt half
let trial = {trial}
if (ups + dns) ne 1
  set bracket = 0
end
if decided ne ups
  set bracket = 0
end
{then}
"""


def deck(header, netlist, cells):
    # each end of the bracket must give its own decision, then the bisection
    runs = (trial_run("$low", "if ups\n  set bracket = 0\nend") + trial_run("$high", "if dns\n  set bracket = 0\nend")
            + f"repeat {HALVINGS}\n"
            + trial_run("($low + $high) / 2", 'if ups\n  set high = "$&trial"\nelse\n  set low = "$&trial"\nend')
            + "end\n")
    return f"""detector offset in the analog top
.include {header}
.include {netlist}
.include {ROOT / "analog" / "pundex_analog.spice"}
{cells}
.param shr=0
vdd vdd 0 {{vdd}}
vrst rst_n 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 100e-12:.4e} {{vdd}})

* fb: div_prog's last flop (div_dff at wo=2) on ck at 800 MHz from kit inverters, as from the restorer
vck ck_src 0 pulse(0 {{vdd}} 0.25n 40p 40p 585p 1.25n)
xck1 ck_src 0 0 vdd vdd ck_b sky130_fd_sc_hd__inv_2
xck2 ck_b 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4
vd d_src 0 pulse(0 {{vdd}} 4.5n 60p 60p 9.9n 20n)
xd1 d_src 0 0 vdd vdd d_b sky130_fd_sc_hd__inv_2
xd2 d_b 0 0 vdd vdd d sky130_fd_sc_hd__inv_2
xfb d ck 0 fb vdd 0 div_dff wo=2

* ref: kit inverters, as the logic drives the top's ref pin, then the top's ref_stage
vref ref_src 0 pulse(0 {{vdd}} {{{FB_EDGE:.4e}+shr}} 60p 60p 9.9n 20n)
xref1 ref_src 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2
xref2 ref_b 0 0 vdd vdd ref_in sky130_fd_sc_hd__inv_2
xref_stage ref_in ref vdd 0 ref_stage

xpd ref fb rst_n up dn dec vdd 0 bbpd
* the analog top's wires, from its netlist
{wire_loads(("ref", "fb", "up", "dn", "dec"))}* prop_pulse's inverter gates, 2 fF, and the drawn dco_core's own up and dn nets, 14.5 and 13.7 fF
cup up 0 16.5f
cdn dn 0 15.7f
* the logic's synchroniser flop, 1.7 fF
cdec dec 0 1.7f

.control
set num_threads=1
* the pin skew with ref's source on fb's ck edge
tran 1p {DECIDED + 0.5e-9:.4e} 0 5p
let half = v(vdd)[0] / 2
meas tran t_ref when v(ref)=$&half rise=1 td={RELEASE:.4e}
meas tran t_fb when v(fb)=$&half rise=1 td={RELEASE:.4e}
let base = t_fb - t_ref
set base = "$&base"
set low = {-BOUND:.4e}
set high = {BOUND:.4e}
set bracket = 1
{runs}let offset = ($low + $high) / 2
echo offset_s $&offset bracket $bracket base_s $base > {OUTPUT}
quit
.endc
.end
"""


def read_offset(path):
    """The offset (s) from the deck's output line; a run whose bracket failed, or a garbled line, fails."""
    try:
        words = Path(path).read_text().split()
    except OSError as err:
        raise BenchError(f"detector offset: {err}") from None
    try:
        named = dict(zip(words[0::2], words[1::2]))
        offset, bracket, base = float(named["offset_s"]), named["bracket"], float(named["base_s"])
    except (KeyError, ValueError):
        raise BenchError(f"detector offset: garbled output {' '.join(words)!r}") from None
    if len(words) != 6 or bracket != "1":
        raise BenchError(f"detector offset: -{BOUND * 1e12:.0f} and +{BOUND * 1e12:.0f} ps did not give one dn and"
                         f" one up decision each, or a run gave both or neither ({' '.join(words)!r})")
    if not abs(offset) < BOUND:
        raise BenchError(f"detector offset: {offset:.3e} s at the bracket's end")
    return offset, base


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    status = 0
    try:
        runner = Runner(work)
        cells = kit_cells(Path(netlist).read_text(), KIT_CELLS)
        path, = runner.run("detector_top", deck(header, netlist, cells), [OUTPUT])
        offset, base = read_offset(path)
        print(f"offset_ps = {offset * 1e12:.4g}")
        print(f"source_skew_ps = {base * 1e12:.4g}")
    except (SimulationError, BenchError, LoadError, KeyError, OSError) as error:
        print(f"detector_top: {error}", file=sys.stderr)
        status = 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (work / "cpu_seconds.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
