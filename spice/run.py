import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

# the kit's combined library needs hsa compatibility, which only .spiceinit can select
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

FAILURE_MARKS = ("fatal", "timestep too small", "could not find a valid modelname", "simulation interrupted")


class SimulationError(RuntimeError):
    pass


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"no kit model library at {path}")
    return path


def failures(log_text):
    """Lines of an ngspice log that void the run."""
    bad = []
    for line in log_text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(mark in lowered for mark in FAILURE_MARKS):
            bad.append(line.strip())
    return bad


@dataclass
class Job:
    name: str
    process: subprocess.Popen
    deck: Path
    log: Path
    outputs: tuple


class Runner:
    """ngspice in batch, one thread a run, in one work folder.

    start() returns at once so that runs can go side by side; finish() waits,
    records the run's CPU seconds and fails on a non-zero exit, an error line
    in the log or a missing output file.
    """

    def __init__(self, work):
        if shutil.which("ngspice") is None:
            raise SimulationError("ngspice is not on PATH")
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        (self.work / ".spiceinit").write_text(SPICE_INIT)
        self.cpu = {}

    def start(self, name, deck_text, outputs=()):
        deck = self.work / f"{name}.sp"
        deck.write_text(deck_text)
        for out in outputs:
            stale = self.work / out
            if stale.exists():
                stale.unlink()
        log = self.work / f"{name}.log"
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.work, stdout=handle,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        return Job(name, process, deck, log, tuple(outputs))

    def finish(self, job):
        _, status, usage = os.wait4(job.process.pid, 0)
        job.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[job.name] = usage.ru_utime + usage.ru_stime
        text = job.log.read_text(errors="replace")
        bad = failures(text)
        if job.process.returncode != 0 or bad:
            raise SimulationError(f"{job.name}: ngspice failed (exit {job.process.returncode}): {bad[:3]}; "
                                  f"see {job.log}")
        paths = []
        for out in job.outputs:
            path = self.work / out
            if not path.exists():
                raise SimulationError(f"{job.name}: no {out}; see {job.log}")
            paths.append(path)
        return paths

    def run(self, name, deck_text, outputs=()):
        return self.finish(self.start(name, deck_text, outputs))

    def cpu_seconds(self):
        return sum(self.cpu.values())


def run_deck(deck_text, work_dir, name):
    """Run one deck to the end and return its log text."""
    runner = Runner(work_dir)
    job = runner.start(name, deck_text)
    runner.finish(job)
    return job.log.read_text(errors="replace")
