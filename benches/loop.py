"""Lock run of the whole loop at one corner, in the two runs of the plan.

A transistor run of 2.5 us would take well over the bench's CPU share, so:
- the settling run keeps bias, both DACs, prop_pulse with the vring decap and the
  detector on transistors, with the integral path and modulator acting (Icarus
  through d_cosim), and replaces the ring (with the restorer as its output stage)
  and the dividers by stand-ins fitted at the corner. It starts from preset codes
  with the reference well off and gives start_err_ps and hold_err_ps;
- the transistor run is the whole analog top on transistors for ten reference
  cycles, started on frequency with a phase step of six proportional steps. It
  gives the count, the signs, the skew, spur, power and decision timing;
- the loop model is run on the same phase step as each run and compared; against
  the transistor run it starts from the logic's own state (integrator and modulator)
  as the wrapper traced it at the first compared edge.
"""

import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.getcwd())
import loop_characterise  # noqa: E402
import loop_deck  # noqa: E402
import loop_model  # noqa: E402
import loop_settling  # noqa: E402
import loop_transistor  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from loop_deck import F_TARGET, KP, BenchError, Runner, deck, log, merged_units, mixed_netlist  # noqa: E402
from loop_settling import KI_TRACK, KP_DEFAULT  # noqa: E402

# The transistor run's phase step at its first compared edge, in proportional steps at kp 7 (about
# 3.5 ps each). The decisions must turn within the run's nine: against up to about 1.6 ps a cycle of
# frequency error left in the run (tt: 62 kHz slow in the run where the deck read 68 kHz fast before
# the reference) and the detector's offset in the top (then about +6 ps at tt), 16 steps never crossed
# at tt or ff; six cross within about eight decisions even against that drift
START_STEPS = 6


def main():
    try:
        work = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except KeyError as err:
        raise SystemExit(f"loop: {err} is not set; run through signoff")
    try:
        from model.characterise import CharacteriseError, measure_dtp
        from model.loop import LoopError
        from model.params import ParamsError
    except ImportError as err:
        raise SystemExit(f"loop: the loop model is missing: {err}")
    ERRORS = (BenchError, measure.MeasureError, spice.SimulationError, CharacteriseError, LoopError, ParamsError)
    figures = {}
    failed = False
    codes = dtp = None
    paths = {}
    settle_job = lock_job = None
    runner = Runner(work)
    try:

        # stand-ins fitted at the corner
        table, delays, loads = loop_characterise.fit_ring(runner, header, netlist, vdd)
        np.savetxt(os.path.join(work, "ring_fit.csv"), np.array(table), delimiter=",",
                   header="i_ring_a,vring_v,f_hz", comments="")
        log(f"divider: fb {delays['fb_ck']:.3f}, clk_div {delays['clk_div_ck']:.3f}, ck_sd {delays['ck_sd_ck']:.3f}"
            f" ck periods; loads on ck: div_prog {loads['c_div_ck'] * 1e15:.2f} fF, out_buf"
            f" {loads['c_out_ck'] * 1e15:.2f} fF and {loads['c_out_ckb'] * 1e15:.2f} fF on ckb")
        stand_ins = loop_characterise.write_stand_ins(work, table, delays, loads)
        mixed = mixed_netlist(netlist, work, stand_ins, "netlist_settling.spice")

        # codes for the target on the settling deck
        vring_target = float(np.interp(F_TARGET, [row[2] for row in table], [row[1] for row in table]))
        codes = loop_characterise.find_codes(runner, header, mixed, vring_target, log)
        log(f"codes for {F_TARGET / 1e6:.0f} MHz: band {codes['band']}, integral {codes['word']:.3f},"
            f" {codes['per_unit_hz'] / 1e3:.1f} kHz a unit, vring {codes['vring']:.4f} V")

        # The settling run needs only the codes and is the longest, so it starts first and the rest
        # runs beside it, one thread each; the integral units that the runs' words cannot reach are
        # merged (merged_units). It holds the integral's fraction over microseconds: no device bypass.
        window = loop_deck.window(codes, loop_settling.UNIT_MARGIN)
        log(f"settling run: integral units {window[0]} to {window[1] - 1} switch; those below and above are merged")
        mixed = merged_units(mixed, work, "netlist_settling_merged.spice", window)
        align, = runner.run("settle_align", deck("settle_align", header, mixed, loop_settling.align_body(codes, vdd),
                                                 stand_ins=True, bypass=False), ["align.txt"])
        settle_job = runner.start("settle", deck("settle", header, mixed,
                                                 loop_settling.body(codes, vdd, *loop_settling.read_alignment(align)),
                                                 stand_ins=True, bypass=False), ["settle.dat"])

        # dt_p at each kp the runs use, from the model's characterisation
        i_target = float(np.interp(F_TARGET, [row[2] for row in table], [row[0] for row in table]))
        # kp 1 first and kp 7 in the deck's second slot: measured alone in the first slot (150 ns) kp 7
        # read 3.98 / 4.05 ps at tt and 3.52 / 4.48 ps at ff against 3.88 / 3.59 and 3.49 / 3.59 in the
        # second, and the transistor run's phase step and model_match moved with it (design notes)
        dtp = measure_dtp(kps=sorted({KP, KP_DEFAULT}), current_a=i_target, work=os.path.join(work, "dtp"),
                          header=header, netlist=netlist, vdd=vdd, corner=None)
        step = 0.5 * (dtp[KP][0] + dtp[KP][1])
        for kp in sorted({KP, KP_DEFAULT}):
            log(f"dt_p at kp {kp}: up {dtp[kp][0] * 1e12:.3f} ps, down {dtp[kp][1] * 1e12:.3f} ps")

        window = loop_deck.window(codes, loop_transistor.UNIT_MARGIN)
        log(f"transistor run: integral units {window[0]} to {window[1] - 1} switch; those below and above are merged")
        lock_netlist = merged_units(netlist, work, "netlist_lock.spice", window)
        # the transistor run's start word from two probes of its own deck, one after the other: beside
        # the settling run the bench then keeps two simulations running, and one signoff job's share
        # of the machine is not crowded by a third
        probes = []
        for k, word in enumerate(loop_transistor.probe_words(codes)):
            path, = runner.run(f"probe{k}", deck(f"probe{k}", header, lock_netlist,
                                                 loop_transistor.probe_body(codes, word, vdd, f"probe{k}"),
                                                 bypass=False, shunt=True), [f"probe{k}.dat"])
            probes.append(loop_transistor.probe_frequency(path, vdd))
        lock_word, lock_gain = loop_transistor.start_word(codes, probes)
        lock_job = runner.start("lock", deck("lock", header, lock_netlist,
                                             loop_transistor.body(codes, lock_word, -START_STEPS * step, vdd, dtp[KP]),
                                             bypass=False, shunt=True), ["lock.dat"])
    except ERRORS as err:
        log(f"loop: {err}")
        failed = True
    # a run that has started is finished and read, whatever failed beside it
    for job, stops in ((settle_job, loop_settling.STOPS), (lock_job, loop_transistor.STOPS)):
        if job is None:
            continue
        try:
            paths[job.name], = runner.finish(job, stops=stops)
        except spice.SimulationError as err:
            log(f"loop: {err}")
            failed = True
    # each run's figures and each comparison stand alone: one that cannot be made fails
    # the bench, and what the others measured is still printed
    settle = run = params = None
    for name in runner.cpu:
        log(f"{name}: {runner.cpu[name]:.0f} s CPU")
    if "settle" in paths:
        try:
            settled, settle, trace, problems = loop_settling.analyse(paths["settle"], vdd,
                                                                     settle_job.log.read_text(errors="replace"),
                                                                     codes["per_unit_hz"])
            figures.update(settled)
            np.savetxt(os.path.join(work, "lock_trace.csv"), trace, delimiter=",",
                       header="t_ref_s,skew_ps,vring_v", comments="")
            events = settle["events"]
            log(f"settling run: gears at {[round(g[4] * 1e6, 3) for g in events['gears']]} us, lock at"
                f" {(events['lock'] or 0) * 1e6:.3f} us, tracking at"
                f" {(events['tracking'] or 0) * 1e6:.3f} us, settled at {(events['settled'] or 0) * 1e6:.3f} us;"
                f" held skew ps: {np.round(settle['skew'][settle['hold']] * 1e12, 1).tolist()}")
            logic = settle["logic"]
            np.savetxt(os.path.join(work, "settling_logic.csv"),
                       np.column_stack([logic["time"], logic["acc"] / 256, logic["word"] / 256, logic["ki"],
                                        logic["boost"], logic["kp"]]), delimiter=",",
                       header="t_s,integral_units,word_units,ki,boost,kp", comments="")
            with open(os.path.join(work, "settling_events.csv"), "w") as handle:
                handle.write("event,t_s\n")
                for gear in events["gears"]:
                    handle.write(f"gear {gear[0]},{gear[4]:.6e}\n")
                for key in ("tracking", "settled"):
                    if events[key] is not None:
                        handle.write(f"{key},{events[key]:.6e}\n")
                hold = settle["ref"][settle["hold"]]
                handle.write(f"hold start,{hold[0]:.6e}\nhold end,{hold[-1]:.6e}\n")
            ends = [float(np.interp(g[4], logic["time"], logic["acc"])) / 256 for g in events["gears"][1:]]
            log(f"settling run: integral at each gear's end {np.round(ends, 3).tolist()} units, lock point"
                f" {codes['word']:.3f}; at the end {logic['acc'][-1] / 256:.3f}")
            for problem in problems:
                log(f"loop: settling run: {problem}")
                failed = True
        except ERRORS as err:
            log(f"loop: settling run: {err}")
            failed = True
    if "lock" in paths:
        try:
            locked, run, problems = loop_transistor.analyse(paths["lock"], vdd, lock_job.log.read_text(errors="replace"),
                                                            lock_word, lock_gain, probes)
            figures.update(locked)
            for problem in problems:
                log(f"loop: transistor run: {problem}")
                failed = True
            log(f"transistor run: {runner.cpu['lock']:.0f} s CPU for {loop_transistor.stop_time() * 1e9:.0f} ns")
        except ERRORS as err:
            log(f"loop: transistor run: {err}")
            failed = True
    if codes is not None and dtp is not None:
        try:
            params = loop_model.parameters(corner, table, codes, delays, dtp, F_TARGET)
            figures["dtp_ps"] = step * 1e12
        except ERRORS as err:
            log(f"loop: model parameters: {err}")
            failed = True

    # the model on the same phase steps
    if run is not None and params is not None:
        try:
            # The model starts at the first edge after the stale one on which the logic runs on its
            # own word, from the integrator's and the modulator's state as the wrapper traced it there:
            # a unit's ck_sd slot moves fb by more than a proportional step, so the modulator's phase
            # must be the run's
            first = run["first"]
            # The DCO runs at its mean frequency over the compared cycles less what the net
            # proportional steps added; the frequency read before the reference still carries
            # the DACs' recovery from the last correction.
            # An up pulse advances the edges by dt_p up, a down pulse delays them by dt_p down.
            cycles = run["cycles_mean"]
            f_free = cycles / (cycles / run["f_mean"] + run["n_up"] * dtp[KP][0] - run["n_dn"] * dtp[KP][1])
            figures["free_offset_mhz"] = (f_free - F_TARGET) / 1e6
            modelled, figures["model_err_pct"] = loop_model.compare(params, codes["band"], run["state"].word, f_free,
                                                                    run["skew"][first:], loop_transistor.KI_RUN,
                                                                    offset_s=run["decision_offset"],
                                                                    start=run["state"], sd_offset=run["sd_offset"])
            log(f"model started at reference edge {first} with the logic's state {run['state']},"
                f" ck_sd {run['sd_offset']} DCO edges after fb")
            log(f"model skew ps: {np.round(modelled * 1e12, 1).tolist()}")
            np.savetxt(os.path.join(work, "transistor_trace.csv"),
                       np.column_stack([run["ref"][first:], run["skew"][first:] * 1e12, modelled * 1e12]),
                       delimiter=",", header="t_ref_s,skew_ps,model_skew_ps", comments="")
        except ERRORS as err:
            log(f"loop: model against the transistor run: {err}")
            failed = True
    if settle is not None and params is not None and settle["events"]["tracking"] is not None:
        try:
            # tracking only: the model has no gears. It starts at the first reference edge of
            # tracking on the integral word logged there and runs to the end of the hold window,
            # with the DCO at the run's own mean frequency over those cycles less what the net
            # proportional steps added, as against the transistor run: the frequency read before the
            # reference is 7.5 us older, and the feed's filtered gates and kp's idle current into
            # vring have moved since (at tt the model from it ran 0.2 MHz fast and read 1830 %)
            events = settle["events"]
            ref, skew = settle["ref"], settle["skew"]
            first = int(np.searchsorted(ref, events["tracking"]))
            record = skew[first:settle["hold"].stop]
            f_word = loop_settling.free_frequency(settle, first, settle["hold"].stop - 1, dtp[KP_DEFAULT])
            modelled, _ = loop_model.compare(params, codes["band"], events["tracking_word"], f_word, record,
                                             KI_TRACK, kp=KP_DEFAULT)
            # in tracking the skew dithers about zero, so the two are compared by their rms, not by the
            # phase step's error over the first skew (which is a fraction of a ps here)
            figures["tracking_rms_ps"] = float(np.sqrt(np.mean(record ** 2))) * 1e12
            figures["model_tracking_rms_ps"] = float(np.sqrt(np.mean(modelled ** 2))) * 1e12
            log(f"settling run's tracking against the model, skew ps: {np.round(record * 1e12, 1).tolist()}"
                f" against {np.round(modelled * 1e12, 1).tolist()}")
        except ERRORS as err:
            log(f"loop: model against the settling run: {err}")
            failed = True
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    with open(os.path.join(work, "cpu_seconds.txt"), "w") as handle:
        handle.write(f"{cpu:.1f}\n")
    if codes is not None:
        figures["band"] = codes["band"]
        figures["integral_code"] = codes["word"]
        figures["unit_khz"] = codes["per_unit_hz"] / 1e3
    figures["cpu_minutes"] = cpu / 60
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
