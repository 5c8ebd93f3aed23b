import json
import math
import os
import traceback

import cocotb
from cocotb.triggers import Event, First, Timer
from cocotb.utils import get_sim_time

from model import params as model_params
from model.plant import Plant, PlantError, Reference

MAX_STEP_S = 5e-9
PCLK_HALF_PS = 10000

# pundex_logic_bench's state word, least significant field first
FIELDS = [("sd", 1), ("ones", 7), ("band", 6), ("ndiv", 5), ("kp", 3), ("win", 1), ("cal", 1),
          ("div_rst_n", 1), ("bias_en", 1), ("dco_en", 1), ("gate_en", 1), ("cal_fail", 1),
          ("lor", 1), ("lock", 1), ("thermometer", 1)]
LOGGED = ("lock", "lor", "cal_fail", "band", "win", "cal", "gate_en", "dco_en", "bias_en", "div_rst_n",
          "kp", "ndiv")

# pundex_regs' ratio register
REG_NDIV = 1


def decode(word):
    out = {}
    for name, width in FIELDS:
        out[name] = word & ((1 << width) - 1)
        word >>= width
    return out


def parameter_set(corner):
    """The parameter set for a corner's process letters (tt, ss, ff), from the runner's list."""
    for path in os.environ.get("PUNDEX_PARAMS", "").split(os.pathsep):
        if path:
            params = model_params.load(path)
            if params.corner.startswith(corner):
                return params
    raise PlantError(f"no parameter set for {corner} in PUNDEX_PARAMS")


class Bench:
    """The plant around pundex_logic_bench, with the case's checks and figures."""

    def __init__(self, dut, case, params, seed=1, reference=None, bias_delay_s=1e-6, noise=True,
                 start_phase=None, supply=None, search_phase=None, band_shift=0.0):
        self.dut = dut
        self.case = case
        self.params = params
        self.plant = Plant(params, seed=seed, reference=reference or Reference(),
                           bias_delay_s=bias_delay_s, noise=noise, start_phase=start_phase, supply=supply,
                           search_phase=search_phase, band_shift=band_shift)
        self.state = dict(decode(0), thermometer=1)
        self.log = []
        self.writes = []
        self.watchers = []
        self.checks = 0
        self.failures = []
        self.figures = {}
        self.unknown = 0
        self.en_time = None
        self.task = None
        self.handles = {name: getattr(dut, name) for name in
                        ("ref", "clk_div", "ck_sd", "dec", "bias_ok", "gate_on", "cnt")}

    # ---- running

    async def start(self):
        dut = self.dut
        for name in ("rst_n", "en", "ref", "clk_div", "ck_sd", "dec", "bias_ok", "gate_on", "cnt",
                     "pclk", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        await Timer(20, "ns")
        dut.rst_n.value = 1
        await Timer(20, "ns")
        self.plant.now = get_sim_time("ps") * 1e-12
        self.plant.reference.origin += self.plant.now
        self.plant.reference.next_time += self.plant.now
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        try:
            await self._drive()
        except PlantError as err:
            self.fail(f"plant stopped at {self.plant.now * 1e6:.3f} us: {err}")

    async def _drive(self):
        plant = self.plant
        state = self.dut.state
        handles = self.handles
        now_ps = get_sim_time("ps")
        while True:
            t_next = min(plant.next_time(), plant.now + MAX_STEP_S)
            t_ps = max(math.ceil(t_next * 1e12 - 1e-3), now_ps + 1)
            await Timer(t_ps - now_ps, "ps")
            now_ps = t_ps
            self._read(state.value)
            for handle, value in self.writes:
                handle.value = value
                if handle is self.dut.en and value:
                    self.en_time = t_ps * 1e-12
            self.writes.clear()
            for name, value in plant.step(t_ps * 1e-12):
                handles[name].value = value
                if name in ("bias_ok", "gate_on"):
                    self.log.append((plant.now, name, value))
            if self.watchers:
                self._notify()

    def _read(self, value):
        text = str(value)
        if any(c not in "01" for c in text):
            self.unknown += 1
            if self.unknown == 1:
                self.fail(f"unknown output bits in {text}")
            text = "".join(c if c in "01" else "0" for c in text)
        new = decode(int(text, 2))
        old = self.state
        if new == old:
            return
        t = self.plant.now
        for name in LOGGED:
            if new[name] != old[name]:
                self.log.append((t, name, new[name]))
        if not new["thermometer"] and old["thermometer"]:
            self.fail(f"tcode is not a thermometer code at {t * 1e6:.3f} us")
        self.state = new
        self.plant.apply({k: new[k] for k in ("dco_en", "bias_en", "div_rst_n", "gate_en", "win",
                                              "band", "kp", "ndiv", "ones", "sd")})

    def _notify(self):
        keep = []
        for predicate, event in self.watchers:
            if predicate(self.state):
                event.set()
            else:
                keep.append((predicate, event))
        self.watchers = keep

    async def until(self, predicate, timeout_s):
        """Wait until predicate(state) holds; the plant time then, or None at the timeout."""
        if predicate(self.state):
            return self.plant.now
        event = Event()
        self.watchers.append((predicate, event))
        timer = Timer(max(1, round(timeout_s * 1e12)), "ps")
        fired = await First(event.wait(), timer)
        if fired is timer:
            self.watchers = [w for w in self.watchers if w[1] is not event]
            return None
        return self.plant.now

    async def wait(self, seconds):
        await Timer(max(1, round(seconds * 1e12)), "ps")

    def set_en(self, level):
        self.writes.append((self.dut.en, level))

    # ---- registers (pclk runs only during an access)

    async def _pclk(self, cycles):
        for _ in range(cycles):
            self.dut.pclk.value = 1
            await Timer(PCLK_HALF_PS, "ps")
            self.dut.pclk.value = 0
            await Timer(PCLK_HALF_PS, "ps")

    async def write_register(self, address, value):
        dut = self.dut
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = value
        await self._pclk(1)
        dut.penable.value = 1
        await self._pclk(1)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        await self._pclk(2)

    async def read_register(self, address):
        dut = self.dut
        await self._pclk(4)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await self._pclk(1)
        dut.penable.value = 1
        await Timer(PCLK_HALF_PS, "ps")
        value = dut.prdata.value
        await Timer(PCLK_HALF_PS, "ps")
        dut.psel.value = 0
        dut.penable.value = 0
        await self._pclk(1)
        return int(value)

    # ---- checks and figures

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.fail(message)
        return bool(condition)

    def fail(self, message):
        self.failures.append(message)
        self.dut._log.error("%s: %s", self.case, message)

    def figure(self, name, value):
        self.figures[name] = value
        self.dut._log.info("%s: %s = %s", self.case, name, value)

    def changes(self, name, since=0.0):
        return [(t, v) for t, n, v in self.log if n == name and t >= since]

    def first(self, name, value, since=0.0):
        """Time of the first change of name to value from since, or None."""
        return next((t for t, v in self.changes(name, since) if v == value), None)

    async def rise(self, name, timeout_s):
        """Wait for name to rise (from low); its time, or None."""
        if self.state[name]:
            if await self.until(lambda s: not s[name], timeout_s) is None:
                return None
        return await self.until(lambda s: s[name], timeout_s)

    def finish(self, crash=None):
        if self.task is not None:
            self.task.cancel()
        for message in self.plant.errors:
            self.fail(message)
        record = {"case": self.case, "checks": self.checks, "failures": self.failures,
                  "figures": self.figures}
        if crash:
            record["crash"] = crash
        trace = os.environ.get("PUNDEX_TRACE")
        if trace:
            with open(os.path.join(trace, self.case + ".json"), "w") as handle:
                json.dump({"log": self.log, "decisions": self.plant.decisions,
                           "en": self.en_time}, handle)
        path = os.environ.get("PUNDEX_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(record) + "\n")


async def run_case(dut, name, body, params, **options):
    """Run one case around the plant and record it; a failed check is counted, never raised."""
    bench = Bench(dut, name, params, **options)
    try:
        await bench.start()
        await body(bench)
    except PlantError as err:
        bench.fail(f"plant stopped: {err}")
    except Exception:
        bench.finish(crash=traceback.format_exc())
        raise
    bench.finish()
    assert not bench.failures, f"{name}: {len(bench.failures)} failed checks"
    return bench
