# ============================================================================
# test_gw_sequencer.py    cocotb bench of the sequencer around the model
# ============================================================================
import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

from gw_loop_model import (BITS, CORNERS, MID_CODE, TOP_CODE, Corner, Loop, Sample,
                           accepted_codes, centred_window_mv, decision_band_mv, nearest_code,
                           search_codes)

# Sequencer counts
PERIOD_NS      = 10
RELEASE_CYCLES = 2
BIAS_CYCLES    = 16
WAIT_CYCLES    = 6
SETTLE_CYCLES  = 6
READY_CYCLES   = 4
TRIAL_NS       = WAIT_CYCLES * PERIOD_NS

# Edges watched once ready is up
HOLD_CYCLES = 12

# Seeds of the random draws
SEED_NOMINAL    = 101
SEED_MISMATCH   = 202
SEED_POWER_DOWN = 303
SEED_CENTRE     = 404

MISMATCH_SAMPLES = 8
TIMEOUT_MS       = 20


def expected_edges():
    """Rising edges after PD release at which strobe rises, bypass falls and ready rises."""
    first = RELEASE_CYCLES + BIAS_CYCLES + WAIT_CYCLES
    strobes = [first + trial * (WAIT_CYCLES + 2) for trial in range(BITS)]
    bypass_low = strobes[-1] + 2 + SETTLE_CYCLES
    return strobes, bypass_low, bypass_low + READY_CYCLES


def now_ns():
    return get_sim_time(unit="ns")


def level(value):
    """A one-bit or vector value as an int, or None where it is not 0 or 1."""
    return int(value) if value.is_resolvable else None


# ----------------------------------------------------------------------------
# Check tally
# ----------------------------------------------------------------------------
class Checks:
    def __init__(self, dut, test):
        self.log    = dut._log
        self.test   = test
        self.total  = 0
        self.failed = []

    def __call__(self, condition, message):
        self.total += 1
        if not condition:
            self.failed.append(message)
            self.log.warning("FAIL %s", message)
        return condition

    # The runner sums the failed checks of every test from this file
    def close(self):
        tally = os.environ.get("GW_TALLY")
        if tally:
            with open(tally, "a") as stream:
                stream.write(json.dumps({"test": self.test, "checks": self.total,
                                         "failed": len(self.failed), "messages": self.failed}) + "\n")
        self.log.info("%s: %d checks, %d failed", self.test, self.total, len(self.failed))
        assert not self.failed, f"{len(self.failed)} of {self.total} checks failed"


# ----------------------------------------------------------------------------
# Bench around the loop model
# ----------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, test):
        self.dut       = dut
        self.check     = Checks(dut, test)
        self.loop      = Loop(Sample.nominal(), CORNERS["tt"])
        self.decisions = []
        self.held      = None
        self.residuals = []

    async def start(self):
        dut = self.dut
        dut.pd.value   = 1
        dut.comp.value = Logic("X")
        Clock(dut.clk, PERIOD_NS, unit="ns").start()
        cocotb.start_soon(self.follow_code())
        cocotb.start_soon(self.follow_bypass())
        cocotb.start_soon(self.comparator())
        await Timer(1, unit="ns")
        self.check_idle("start, power-down")

    async def follow_code(self):
        while True:
            await self.dut.code.value_change
            code = level(self.dut.code.value)
            if code is not None:
                self.loop.set_code(now_ns(), code)

    # The centring unit follows bypass. An unknown bypass leaves it where it was.
    async def follow_bypass(self):
        while True:
            await self.dut.bypass.value_change
            bypass = level(self.dut.bypass.value)
            if bypass is not None:
                self.loop.set_bypass(now_ns(), bypass)

    # The latch output is unknown from the strobe until its decision
    async def comparator(self):
        while True:
            await RisingEdge(self.dut.strobe)
            if self.held is not None:
                continue
            decision = self.loop.comparator_input(now_ns()) > 0
            self.decisions.append(decision)
            self.dut.comp.value = Logic("X")
            await Timer(self.loop.corner.decision_ns, unit="ns")
            if self.held is None:
                self.dut.comp.value = Logic(int(decision))

    def hold_comparator(self, value):
        self.held = value
        self.dut.comp.value = Logic(value) if value is not None else Logic("X")

    def check_idle(self, label):
        dut = self.dut
        outputs = (level(dut.code.value), level(dut.bypass.value), level(dut.strobe.value), level(dut.ready.value))
        self.check(outputs == (MID_CODE, 1, 0, 0),
                   f"{label}: code, bypass, strobe, ready are {outputs}, expected (32, 1, 0, 0)")

    # ------------------------------------------------------------------------
    # Search from power-down
    # ------------------------------------------------------------------------
    async def release(self, offset_mv, release_ns=3.0):
        """Release PD release_ns after a rising edge, with the loop settled at code 32."""
        self.loop.settle(offset_mv, MID_CODE)
        self.decisions = []
        await RisingEdge(self.dut.clk)
        await Timer(release_ns, unit="ns")
        self.dut.pd.value = 0

    async def watch(self, edges):
        """Outputs after each of the next rising edges."""
        dut, trace = self.dut, []
        for _ in range(edges):
            await RisingEdge(dut.clk)
            await ReadOnly()
            trace.append((dut.code.value, dut.bypass.value, dut.strobe.value, dut.ready.value))
        await Timer(1, unit="ns")
        return trace

    async def power_down(self, label, edges=3):
        self.dut.pd.value = 1
        await Timer(0.1, unit="ns")
        self.check_idle(f"{label}, 0.1 ns after PD")
        for edge in range(edges):
            await FallingEdge(self.dut.clk)
            self.check_idle(f"{label}, PD edge {edge + 1}")

    async def search(self, offset_mv, label, accepted=None, decisions=None, release_ns=3.0):
        """One whole search and its checks. Returns the final code."""
        strobes, bypass_low, ready_high = expected_edges()
        searching = accepted is None
        band = decision_band_mv(self.loop.sample, self.loop.corner, TRIAL_NS)
        if searching:
            accepted = accepted_codes(self.loop.sample, offset_mv, band)
            label += f" (nearest code {nearest_code(self.loop.sample, offset_mv)})"

        await self.release(offset_mv, release_ns)
        trace = await self.watch(ready_high + HOLD_CYCLES)
        if decisions is None:
            decisions = self.decisions
        final = self.judge(trace, label, accepted, decisions)
        if searching:
            self.judge_centring(label, final, band)
        await self.power_down(label)
        return final

    def judge_centring(self, label, final, band):
        """The residual once bypass is low, as the comparator would see it."""
        loop, check = self.loop, self.check
        if not check(loop.bypass is False, f"{label}: bypass still high at the end, centring unit on the search side"):
            return
        if final is None:
            return
        residual = loop.sample.residual_mv(loop.offset_mv, final)
        low, high = centred_window_mv(loop.sample, final, band)
        check(low < residual <= high,
              f"{label}: residual {residual:+.3f} mV outside ({low:+.3f}, {high:+.3f}] mV")
        if 0 < final < TOP_CODE:
            self.residuals.append(residual / loop.sample.lsb_mv)

    def judge(self, trace, label, accepted, decisions):
        check = self.check
        strobes, bypass_low, ready_high = expected_edges()
        edges = range(1, len(trace) + 1)
        levels = [tuple(level(value) for value in outputs) for outputs in trace]

        unknown = [edge for edge, outputs in zip(edges, levels) if None in outputs]
        check(not unknown, f"{label}: outputs unknown at edges {unknown[:8]}")

        code, bypass, strobe, ready = zip(*levels)
        seen = [edge for edge in edges if strobe[edge - 1] == 1]
        check(seen == strobes, f"{label}: strobe high at edges {seen}, expected {strobes}")

        low = [edge for edge in edges if bypass[edge - 1] != 1]
        check(low == list(range(bypass_low, len(trace) + 1)),
              f"{label}: bypass low at edges {low[:4]}..., expected from {bypass_low} on")

        high = [edge for edge in edges if ready[edge - 1] != 0]
        check(high == list(range(ready_high, len(trace) + 1)),
              f"{label}: ready high at edges {high[:4]}..., expected from {ready_high} on")

        # Trial codes follow the bit order and the comparator's own decisions
        if check(len(decisions) == BITS, f"{label}: comparator decided {len(decisions)} times, expected {BITS}"):
            trials, final = search_codes(decisions)
            after = trials[1:] + [final]
            expected = [MID_CODE] * len(trace)
            for trial, strobe_edge in enumerate(strobes):
                for edge in range(strobe_edge + 2, len(trace) + 1):
                    expected[edge - 1] = after[trial]
            wrong = [(edge, code[edge - 1], expected[edge - 1]) for edge in edges
                     if code[edge - 1] != expected[edge - 1]]
            check(not wrong, f"{label}: code differs at (edge, code, expected) {wrong[:4]}")

        final = code[-1]
        check(final in accepted, f"{label}: final code {final}, accepted {accepted}")
        return final


# ----------------------------------------------------------------------------
# Offsets of a sample
# ----------------------------------------------------------------------------
def offsets_for(sample, rng, draws):
    """Across the span, at its ends, and beyond it in both directions."""
    low, high = sample.span_mv()
    null = -sample.comparator_mv
    fixed = [0.0, null + low + 0.4, null + high - 0.4, null + low - 2.0, null + high + 2.0, low - 60.0, high + 60.0]
    return fixed + [rng.uniform(1.2 * low, 1.2 * high) for _ in range(draws)]


async def search_sample(bench, sample, corner, offsets, name):
    bench.loop = Loop(sample, corner)
    check = bench.check
    low, high = sample.span_mv()
    check(sample.monotonic(), f"{name}: the drawn DAC is not monotonic, so its reference code is not defined")
    for offset in offsets:
        label = f"{name}, {corner.name}, offset {offset:+.3f} mV"
        final = await bench.search(offset, label)
        bench.dut._log.info("%s: code %d, nearest %d", label, final, nearest_code(sample, offset))
        seen_mv = offset + sample.comparator_mv
        if seen_mv > high + sample.lsb_mv:
            check(final == TOP_CODE, f"{label}: beyond the span, code {final}, expected 63")
        if seen_mv < low - sample.lsb_mv:
            check(final == 0, f"{label}: beyond the span, code {final}, expected 0")


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_parameters(dut):
    """The RTL's counts are the ones that the bench times against."""
    bench = Bench(dut, "test_parameters")
    await bench.start()
    counts = {"BIAS_CYCLES": BIAS_CYCLES, "WAIT_CYCLES": WAIT_CYCLES,
              "SETTLE_CYCLES": SETTLE_CYCLES, "READY_CYCLES": READY_CYCLES}
    for name, count in counts.items():
        value = int(getattr(dut, name).value)
        bench.check(value == count, f"parameter {name} is {value}, expected {count}")
    bench.check.close()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_nominal_search(dut):
    """Nominal 1 mV LSB, no comparator offset, offsets across and beyond the span."""
    bench = Bench(dut, "test_nominal_search")
    await bench.start()
    rng = random.Random(SEED_NOMINAL)
    sample = Sample.nominal()
    offsets = [0.3, -0.3, 0.7, -0.7, 5.5, -5.5, 15.2, -15.2, 30.6, -31.6, 31.5, -32.5, 45.0, -45.0, 200.0, -200.0]
    offsets += [rng.uniform(-45.0, 45.0) for _ in range(16)]
    await search_sample(bench, sample, CORNERS["tt"], offsets, "nominal")

    # Centring over a spread of offsets inside the span. Left one-sided, the
    # residual would average +1/2 LSB.
    bench.residuals = []
    for index in range(24):
        offset = -20.0 + 40.0 * (index + 0.5) / 24 + 0.013 * index
        await bench.search(offset, f"nominal, centring, offset {offset:+.3f} mV")
    residuals = bench.residuals
    mean = sum(residuals) / len(residuals) if residuals else float("nan")
    bench.check(len(residuals) == 24, f"centring: {len(residuals)} residuals of 24 inside the span")
    bench.check(abs(mean) <= 0.15, f"centring: mean residual {mean:+.3f} LSB, expected within 0.15 LSB of 0")
    bench.check(all(abs(value) <= 0.5 + 1e-9 for value in residuals),
                f"centring: residuals {min(residuals, default=0):+.3f} to {max(residuals, default=0):+.3f} LSB, "
                f"expected within 1/2 LSB")
    bench.dut._log.info("centring: mean residual %+.3f LSB over %d offsets", mean, len(residuals))
    bench.check.close()


async def mismatch_search(dut, corner):
    bench = Bench(dut, f"test_mismatch_{corner.name}")
    await bench.start()
    rng = random.Random(SEED_MISMATCH)
    centre_rng = random.Random(SEED_CENTRE)
    for index in range(MISMATCH_SAMPLES):
        lsb = {0: 0.68, 1: 1.34}.get(index)
        sample = Sample.draw(rng, lsb, centre_rng)
        offsets = offsets_for(sample, rng, 5)
        await search_sample(bench, sample, corner, offsets,
                            f"sample {index} (LSB {sample.lsb_mv:.3f} mV, "
                            f"comparator {sample.comparator_mv:+.2f} mV)")
    bench.check.close()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_mismatch_tt(dut):
    """Drawn LSB, bit weights and comparator offset, settling of tt."""
    await mismatch_search(dut, CORNERS["tt"])


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_mismatch_ss_hot(dut):
    """The same samples with the slow settling of ss_hot."""
    await mismatch_search(dut, CORNERS["ss_hot"])


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_release_phase(dut):
    """Counts hold wherever in the cycle PD is released."""
    bench = Bench(dut, "test_release_phase")
    await bench.start()
    for release_ns in (0.5, 3.0, 5.5, 9.5):
        await bench.search(-3.2, f"release {release_ns} ns after an edge", release_ns=release_ns)
    bench.check.close()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_power_down_restart(dut):
    """PD in the middle of a search returns to the idle state, and a clean search follows."""
    bench = Bench(dut, "test_power_down_restart")
    await bench.start()
    rng = random.Random(SEED_POWER_DOWN)
    strobes, bypass_low, ready_high = expected_edges()

    # During a strobe, the settle wait, the ready wait and just after ready
    aborts = [(strobes[0], 2000), (strobes[3], 1500), (bypass_low - 2, 4000), (ready_high - 1, 6000), (ready_high + 1, 2000)]
    aborts += [(rng.randint(1, ready_high + 4), rng.randint(1500, 9000)) for _ in range(12)]

    # watch() returns 1 ns after the edge
    for edge, delay_ps in aborts:
        offset = rng.uniform(-40.0, 40.0)
        label = f"PD at edge {edge} + {delay_ps / 1000:.3f} ns"
        await bench.release(offset)
        await bench.watch(edge)
        await Timer(delay_ps - 1000, unit="ps")
        await bench.power_down(label)
        await bench.search(rng.uniform(-40.0, 40.0), f"{label}, search after")
    bench.check.close()


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_unresolved_comparator(dut):
    """A comparator that never resolves, or is stuck at a level, still lets the search end on time."""
    bench = Bench(dut, "test_unresolved_comparator")
    await bench.start()

    # Only a resolved high keeps a bit
    for held, final in (("X", 0), ("Z", 0), ("0", 0), ("1", TOP_CODE)):
        bench.hold_comparator(held)
        await bench.search(0.0, f"comp held at {held}", accepted=[final], decisions=[held == "1"] * BITS)
    bench.hold_comparator(None)

    # A decision that lands just before the next edge is still taken
    late = Corner("late decision", CORNERS["tt"].tau_ns, PERIOD_NS - 1.5)
    await search_sample(bench, Sample.nominal(), late, [-12.4, 0.6, 21.3], "nominal")
    bench.check.close()
