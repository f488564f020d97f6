"""Loop harness for isletclk_digital"""

import copy
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.blocks import Blocks  # noqa: E402
from model.plant import Controls, Plant, channel, expected_band, optimum_x  # noqa: E402,F401

TREF_PS = 10000
FBD_HIGH_S = 1.5e-9

# fb-edge jitter, off unless ISLETCLK_JITTER_PS names it
JITTER_SEED = 7


def jitter_s():
    text = os.environ.get("ISLETCLK_JITTER_PS", "").strip()
    if not text:
        return 0.0
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"ISLETCLK_JITTER_PS is not a number ({text!r})") from None
    if not 0 <= value < 100:
        raise ValueError(f"ISLETCLK_JITTER_PS {value} is outside 0 to 100 ps")
    return value * 1e-12


# CTRL bits
ENABLE, FRAC_EN, LMS_EN, DCC_EN, DITHER_EN, PRESET = (1 << bit for bit in range(6))

# STATUS bits, as isletclk_digital packs them
STATUS_BITS = {"LOCK": 0, "LOL": 1, "CAL_DONE": 2, "DTC_SHORT": 3, "CAL_FAIL": 4}

# Sequencer states, as STATUS[10:8] shows them
STATES = ["RESET", "BIAS_WAIT", "BAND_SEARCH", "ACQUIRE", "LOCK_WAIT", "CAL", "LOCKED"]


def register_map(folder=None):
    """Register addresses from the localparams of the RTL."""
    folder = Path(folder or os.environ.get("ISLETCLK_RTL", ROOT / "rtl"))
    found = {}
    pattern = re.compile(r"localparam\s+(?:logic\s*)?(?:\[[^\]]*\]\s*)?(?:int\s+)?"
                         r"(?:ADDR_(\w+)|(\w+)_ADDR)\s*=\s*(?:\d*'([hdb]))?([0-9a-fA-F_]+)")
    for path in sorted(folder.glob("*.sv")):
        for match in pattern.finditer(path.read_text()):
            name = (match.group(1) or match.group(2)).upper()
            base = {"h": 16, "b": 2, "d": 10, None: 10}[match.group(3)]
            found[name] = int(match.group(4).replace("_", ""), base)
    return found


@dataclass
class Record:
    t_s: list = field(default_factory=list)
    error_s: list = field(default_factory=list)
    x: list = field(default_factory=list)
    n: list = field(default_factory=list)
    code: list = field(default_factory=list)
    band: list = field(default_factory=list)
    pa: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    lol: list = field(default_factory=list)
    cal_done: list = field(default_factory=list)
    dtc_short: list = field(default_factory=list)
    pfd_en: list = field(default_factory=list)
    force: list = field(default_factory=list)
    vctl: list = field(default_factory=list)


class Loop:
    """The RTL closed around the plant: refclk, fbd and sgn driven, codes read at every fbd edge."""

    def __init__(self, dut, blocks: Blocks = None, sgn_stuck=None):
        self.dut = dut
        self.blocks = copy.deepcopy(blocks or Blocks())
        self.sgn_stuck = sgn_stuck
        self.record = Record()
        self.unknown_edges = 0
        self.thermometer_errors = 0
        self.late_codes = 0
        self.edges = 0
        self.released_edge = None
        self.registers = register_map()

    # Time

    def now_ps(self):
        return get_sim_time("ps")

    def ref_cycles(self):
        return (self.now_ps() - self.origin_ps) // TREF_PS

    async def _until(self, t_s):
        target = self.origin_ps + round(t_s * 1e12)
        delay = target - self.now_ps()
        if delay < 1:
            self.late_codes += 1
            delay = 1
        await Timer(delay, unit="ps")

    # Outputs at an fbd edge

    def _read(self, name, fallback):
        try:
            return int(self.dut[name].value)
        except ValueError:
            if self.released_edge is not None and self.edges >= self.released_edge:
                self.unknown_edges += 1
            return fallback

    def _sample(self):
        th = self._read("th", (1 << 32) - 1)
        if th & (th + 1):
            self.thermometer_errors += 1
        controls = Controls(band=self._read("band", 4), icp=self._read("icp", 7),
                            pfd_en=bool(self._read("pfd_en", 0)), force=bool(self._read("force", 1)))
        values = dict(n=self._read("n", 10), code=bin(th).count("1"), pa=self._read("pa", 32),
                      x=self._read("x", 0), lock=self._read("lock", 0), lol=self._read("lol", 0),
                      cal_done=self._read("cal_done", 0), dtc_short=self._read("dtc_short", 0))
        return controls, values

    # Start

    async def start(self, rst_cycles=4):
        """Start refclk and the plant, hold reset for a few reference cycles, then release it."""
        dut = self.dut

        # Leave any read-only phase that the caller ended in before driving
        await Timer(1, unit="ns")

        # Pull refclk low first, because a clock stopped by the run before is left high and
        # would then give no rising edge at the origin
        dut.refclk.value = 0
        dut.rst_n.value = 0
        dut.fbd.value = 0
        dut.sgn.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        await Timer(1, unit="ns")
        self.origin_ps = self.now_ps()
        self.plant = Plant(self.blocks, ref_start_s=0.0, sgn_stuck=self.sgn_stuck,
                           jitter_s=jitter_s(), seed=JITTER_SEED)
        self.clock = Clock(dut.refclk, TREF_PS, unit="ps")
        self.clock.start(start_high=True)
        self.feedback = cocotb.start_soon(self._feedback())
        for _ in range(rst_cycles):
            await RisingEdge(dut.refclk)
        await FallingEdge(dut.refclk)
        dut.rst_n.value = 1

        # Allow the fbd-domain reset synchronizer its edges before outputs are judged
        self.released_edge = self.edges + 4

    async def _feedback(self):
        dut = self.dut
        await ReadOnly()
        controls, values = self._sample()
        pa_now = values["pa"]
        t_fbd = self.plant.start(values["n"], values["code"], controls, t_fb_s=3e-9)
        while True:
            await self._until(t_fbd)
            dut.fbd.value = 1
            await ReadOnly()
            sgn = self.plant.sgn(pa_now)
            error = self.plant.error_s()
            controls, values = self._sample()
            pa_now = values["pa"]
            self._keep(t_fbd, error, controls, values)
            t_next = self.plant.feedback_edge(values["n"], values["code"], controls)
            self.edges += 1
            await self._until(min(t_fbd + FBD_HIGH_S, (t_fbd + t_next) / 2))
            dut.fbd.value = 0
            dut.sgn.value = sgn
            t_fbd = t_next

    def _keep(self, t_fbd, error, controls, values):
        record = self.record
        record.t_s.append(t_fbd)
        record.error_s.append(error)
        record.band.append(controls.band)
        record.pfd_en.append(int(controls.pfd_en))
        record.force.append(int(controls.force))
        record.vctl.append(self.plant.vctl())
        for name in ("x", "n", "code", "pa", "lock", "lol", "cal_done", "dtc_short"):
            getattr(record, name).append(values[name])

    def stop(self):
        self.feedback.cancel()
        self.clock.stop()

    # Plant changes

    def jump(self, ratio):
        """Scale every band's frequency, as a sudden drift of the oscillator."""
        blocks = copy.deepcopy(self.plant.blocks)
        blocks.f_lo_hz = [f * ratio for f in blocks.f_lo_hz]
        blocks.f_hi_hz = [f * ratio for f in blocks.f_hi_hz]
        blocks.kvco_lo_hz_per_v = [k * ratio for k in blocks.kvco_lo_hz_per_v]
        blocks.kvco_hi_hz_per_v = [k * ratio for k in blocks.kvco_hi_hz_per_v]
        self.plant.blocks = blocks

    # APB, driven on the falling edge of pclk = refclk

    def address(self, name):
        # Pump codes ICP1 to ICP7 follow ICP0
        band = re.fullmatch(r"ICP([1-7])", name)
        if band and "ICP0" in self.registers:
            return self.registers["ICP0"] + int(band.group(1))
        if name not in self.registers:
            raise KeyError(f"register {name} not found in the localparams of rtl/ "
                           f"(found {sorted(self.registers)})")
        return self.registers[name]

    async def _transfer(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        dut.penable.value = 0
        await FallingEdge(dut.refclk)
        dut.penable.value = 1
        for _ in range(16):
            await Timer(1, unit="ps")
            await ReadOnly()
            if int(dut.pready.value):
                result = int(dut.prdata.value), int(dut.pslverr.value)
                await FallingEdge(dut.refclk)
                dut.psel.value = 0
                dut.penable.value = 0
                return result
            await FallingEdge(dut.refclk)
        raise RuntimeError(f"APB transfer to 0x{address:02x} never saw pready")

    async def write(self, name, data):
        """Write a register by name and return pslverr."""
        _, error = await self._transfer(self.address(name), True, data)
        return error

    async def read(self, name):
        value, _ = await self._transfer(self.address(name), False)
        return value

    # Waiting

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.refclk)

    async def wait_for(self, predicate, limit):
        """Wait up to `limit` reference cycles for predicate(); return the cycles taken or None."""
        for cycle in range(limit):
            await RisingEdge(self.dut.refclk)
            await ReadOnly()
            if predicate():
                return cycle + 1
        return None

    async def wait_status(self, name, limit, every=64):
        """Poll a STATUS bit over APB for up to `limit` reference cycles; return the cycles or None."""
        start = self.ref_cycles()
        while self.ref_cycles() - start < limit:
            status = await self.read("STATUS")
            if (status >> STATUS_BITS[name]) & 1:
                return self.ref_cycles() - start
            await self.cycles(every)
        return None

    def level(self, name):
        try:
            return int(self.dut[name].value)
        except ValueError:
            return -1

    def state(self):
        """Sequencer state, read inside the logic so that it can be followed cycle by cycle."""
        try:
            return int(self.dut.u_sequencer.state.value)
        except ValueError:
            return -1

    def cal_fail(self):
        try:
            return int(self.dut.u_sequencer.cal_fail.value)
        except ValueError:
            return -1


class Checks:
    """Tally of one case's checks, printed as they are made."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.passed = 0
        self.failed = []

    def check(self, ok, what):
        if ok:
            self.passed += 1
            self.log.info("  pass: %s", what)
        else:
            self.failed.append(what)
            self.log.error("  FAIL: %s", what)
        return ok

    def verdict(self):
        return {"case": self.case, "passed": self.passed, "failed": len(self.failed),
                "misses": self.failed}
