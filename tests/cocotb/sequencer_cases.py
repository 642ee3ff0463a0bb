import json
import logging
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

# times in ns
PERIOD = 31.25
TOLERANCE = 0.5
RESET_TOLERANCE = 0.1
SAMPLE = 0.5
OFFSET = 5.0
SETTLED = 0.01
ENVELOPE_DB = 1.0
ABSENT = 0.01
WAKE_LIMIT = 200.0
STEADY = 300.0
AWAKE = 600.0
ASLEEP = 400.0
STOPPED = 400.0
GLITCH = 2.0
LONG_GLITCH = 25.0
AFTER_EDGE = 1.0
NEAR_EDGE = 0.1

STEPS = ("bias_en", "drv_en", "rf_en")
OUTPUTS = STEPS + ("ready",)
CLOCKED = ("bias_en", "drv_en")
UNCLOCKED = ("rf_en", "ready")

# clock edges from wake or from the release of rst_n to the first step, through the synchronisers
WAKE_LATENCY = 3
RELEASE_LATENCY = 4

log = logging.getLogger("sequencer")


def now():
    return get_sim_time(unit="ns")


def decibels(value, reference):
    if value <= 0 or reference <= 0:
        return -math.inf
    return 20 * math.log10(value / reference)


class Run:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.signals = {
            "bias_en": dut.sequencer.bias_en,
            "drv_en": dut.sequencer.drv_en,
            "rf_en": dut.sequencer.rf_en,
            "ready": dut.ready,
            "gated_clk": dut.sequencer.gated_clk,
        }
        self.changes = {name: [] for name in self.signals}
        self.samples = []
        self.wake = []
        self.resets = []
        self.clock = None
        self.clock_rises = []
        self.stops = []
        self.checks = 0
        self.failures = []
        self.measured = []

    # stimulus

    async def start(self):
        dut = self.dut
        dut.vdd.value = 1.0
        dut.vdig.value = 1.8
        dut.vss.value = 0.0
        dut.wake.value = 0
        dut.rst_n.value = 0
        self.wake.append((now(), 0))
        self.resets.append([now(), None])
        self.clock = Clock(dut.clk, PERIOD, unit="ns")
        self.clock.start()
        cocotb.start_soon(self.count_clock())
        # 900 MHz is 1111 ps, split 556 high and 555 low on the 1 ps grid
        Clock(dut.rf_in, 1111, unit="ps", period_high=556).start()
        for name in self.signals:
            cocotb.start_soon(self.watch(name))
        cocotb.start_soon(self.sample())
        await self.after_edges(3)
        self.release()
        await self.after_edges(4)

    async def watch(self, name):
        signal = self.signals[name]
        self.changes[name].append((now(), str(signal.value).upper()))
        while True:
            await signal.value_change
            self.changes[name].append((now(), str(signal.value).upper()))

    async def count_clock(self):
        while True:
            await RisingEdge(self.dut.clk)
            self.clock_rises.append(now())

    async def sample(self):
        while True:
            self.samples.append((now(), float(self.dut.vcg.value), float(self.dut.rf_out.value)))
            await Timer(SAMPLE, unit="ns")

    async def after_edges(self, count=1):
        for _ in range(count):
            await RisingEdge(self.dut.clk)
        await Timer(OFFSET, unit="ns")

    def set_wake(self, level):
        self.dut.wake.value = level
        self.wake.append((now(), level))

    def assert_reset(self):
        self.dut.rst_n.value = 0
        self.resets.append([now(), None])

    def release(self):
        self.dut.rst_n.value = 1
        self.resets[-1][1] = now()

    def stop_clock(self, left_on):
        """Stops clk at its present level. left_on names the outputs expected high until it runs again."""
        self.clock.stop()
        self.stops.append({"start": now(), "end": None, "left_on": tuple(left_on)})

    def restart_clock(self):
        # the clock carries on from the level it stopped at
        self.clock.start(start_high=str(self.dut.clk.value) != "1")
        self.stops[-1]["end"] = now()

    async def wake_up(self, hold=AWAKE):
        await self.after_edges()
        self.set_wake(1)
        if hold:
            await Timer(hold, unit="ns")

    async def sleep(self, hold=ASLEEP):
        await self.after_edges()
        self.set_wake(0)
        if hold:
            await Timer(hold, unit="ns")

    # waveform look-ups

    def level(self, name, time):
        value = "X"
        for at, new in self.changes[name]:
            if at > time:
                break
            value = new
        return value

    def edges(self, name, value, start, end):
        found = []
        previous = None
        for at, new in self.changes[name]:
            if start <= at < end and new == value and previous not in (None, value):
                found.append(at)
            previous = new
        return found

    def all_edges(self, value, start, end, names=OUTPUTS):
        return sorted((at, name) for name in names for at in self.edges(name, value, start, end))

    def clock_edge(self, time, count):
        """The count-th rising edge of clk after time, or None."""
        later = [at for at in self.clock_rises if at > time + 1e-3]
        return later[count - 1] if len(later) >= count else None

    def clock_edges(self, start, end):
        return [at for at in self.clock_rises if start < at < end]

    def window(self, start, end):
        return [sample for sample in self.samples if start <= sample[0] < end]

    def last_sample(self, before):
        earlier = [sample for sample in self.samples if sample[0] < before]
        return earlier[-1] if earlier else None

    # checks

    def check(self, condition, text):
        self.checks += 1
        if not condition:
            self.failures.append(text)
            log.error("%s: %s", self.case, text)
        return condition

    def check_edge(self, name, value, expected, start, end, tolerance, what):
        found = self.edges(name, value, start, end)
        kind = "rise" if value == "1" else "fall"
        if expected is None:
            return self.check(not found, f"{what}: {name} should not {kind}, but does at {found[0]:.2f} ns" if found else "")
        hits = [at for at in found if abs(at - expected) <= tolerance]
        return self.check(
            len(hits) == 1 and len(found) == 1,
            f"{what}: {name} should {kind} once at {expected:.2f} ns, "
            + (f"does at {', '.join(f'{at:.2f}' for at in found)} ns" if found else "does not"),
        )

    # analysis

    def segments(self, end_of_run):
        """Wake-ups and sleeps, each from the input change that starts it to the first output change of the next."""
        events = sorted(
            [(at, "wake" if level else "sleep") for at, level in self.wake[1:]]
            + [(start, "reset") for start, _ in self.resets]
            + [(release, "release") for _, release in self.resets if release is not None]
        )
        climbs = []
        descents = []
        for index, (at, kind) in enumerate(events):
            later = events[index + 1 :]
            next_reset = min([time for time, what in later if what == "reset"], default=end_of_run)
            if kind in ("wake", "release"):
                if kind == "release" and self.level_of_wake(at) != 1:
                    continue
                if kind == "wake" and self.in_reset(at):
                    continue
                turn = min([time for time, what in later if what == "sleep"], default=None)
                end = next_reset
                steady_end = next_reset
                if turn is not None and turn < next_reset:
                    steady_end = turn
                    falls = self.all_edges("0", turn, next_reset)
                    end = falls[0][0] if falls else next_reset
                latency = WAKE_LATENCY if kind == "wake" else RELEASE_LATENCY

                # a low of wake that no clock edge saw leaves the steps on, so rf_en is the first to return
                carried = False
                if kind == "wake":
                    fall = max([time for time, what in events[:index] if what == "sleep"], default=None)
                    if fall is not None and not self.clock_edges(fall, at) and self.level("rf_en", fall - 1e-3) == "1":
                        carried = True
                climbs.append(
                    {"start": at, "end": end, "steady_end": steady_end, "latency": latency, "carried": carried}
                )
            elif kind == "sleep":
                if self.in_reset(at):
                    continue
                turn = min([time for time, what in later if what == "wake"], default=None)
                end = next_reset
                asleep_end = next_reset
                low_end = next_reset
                if turn is not None and turn < next_reset:
                    rises = self.all_edges("1", turn, next_reset)
                    end = rises[0][0] if rises else next_reset
                    asleep_end = turn + PERIOD
                    low_end = turn
                descents.append({"start": at, "end": end, "asleep_end": asleep_end, "low_end": low_end})
        return climbs, descents

    def level_of_wake(self, time):
        level = None
        for at, value in self.wake:
            if at <= time:
                level = value
        return level

    def in_reset(self, time):
        return any(start <= time and (release is None or time < release) for start, release in self.resets)

    def finals(self, climb):
        """Bias level and envelope at the end of a completed wake-up, or None."""
        ready = self.edges("ready", "1", climb["start"], climb["end"])
        if not ready or climb["steady_end"] - ready[0] < STEADY:
            return None
        sample = self.last_sample(climb["steady_end"])
        return sample[1], sample[2]

    def check_climb(self, climb, reference, first_step):
        start, end = climb["start"], climb["end"]
        what = f"wake-up at {start:.2f} ns"
        rises = self.all_edges("1", start, end)
        edges = climb["latency"]
        due = self.clock_edge(start, edges)
        if not rises:
            self.check(due is None or due >= end - TOLERANCE, f"{what}: no step rises")
            return
        first = rises[0][0]
        self.check(
            due is not None and abs(first - due) <= TOLERANCE,
            f"{what}: first step rises at {first:.2f} ns, not on clock edge {edges} after it"
            + (f" at {due:.2f} ns" if due is not None else ""),
        )
        if climb["carried"]:
            self.check(rises[0][1] == "rf_en", f"{what}: {rises[0][1]} rises first, not rf_en")

        # order and spacing, in clock edges
        levels = {name: self.level(name, first - 1e-3) for name in OUTPUTS}
        missing = [name for name in OUTPUTS if levels[name] != "1"]
        if first_step is not None:
            self.check(
                missing and missing[0] == first_step,
                f"{what}: resumes at {missing[0] if missing else 'nothing'}, not at {first_step}",
            )
        expected = {}
        time = first
        for index, name in enumerate(missing):
            if index > 0 and time is not None:
                time = self.clock_edge(time, 2 if missing[index - 1] == "bias_en" else 1)
            expected[name] = time

        # rf_en and ready never rise once wake has fallen
        for name in OUTPUTS:
            limit = min(end, climb["steady_end"]) if name in UNCLOCKED else end
            if expected.get(name) is not None and expected[name] < limit - TOLERANCE:
                self.check_edge(name, "1", expected[name], start, end, TOLERANCE, what)
            else:
                self.check_edge(name, "1", None, start, end, TOLERANCE, what)
        falls = self.all_edges("0", first, climb["steady_end"])
        self.check(not falls, f"{what}: {falls[0][1]} falls at {falls[0][0]:.2f} ns while awake" if falls else "")

        # envelope
        if reference is None:
            return
        vcg_final, rf_final = reference
        own = self.finals(climb)
        if own is not None:
            vcg_final, rf_final = own
        unsettled = [
            sample for sample in self.window(start, end) if abs(sample[1] - vcg_final) > SETTLED * vcg_final
        ]
        early = [sample for sample in unsettled if sample[2] > ABSENT * rf_final]
        self.check(
            not early,
            f"{what}: output {early[0][2]:.4f} V at {early[0][0]:.2f} ns with vcg {early[0][1]:.4f} V "
            f"not yet within 1 % of {vcg_final:.4f} V"
            if early
            else "",
        )
        rf_rises = self.edges("rf_en", "1", start, end)
        if rf_rises:
            sample = self.last_sample(rf_rises[0] + 1e-3)
            self.measured.append(
                f"{what}: vcg {100 * (sample[1] / vcg_final - 1):+.3f} % from its final {vcg_final:.4f} V as rf_en rises"
            )
            rf_falls = self.edges("rf_en", "0", rf_rises[0], end)
            rf_high = self.window(rf_rises[0], rf_falls[0] if rf_falls else end)
            unsettled = [sample for sample in rf_high if abs(sample[1] - vcg_final) > SETTLED * vcg_final]
            self.check(
                not unsettled,
                f"{what}: rf_en high at {unsettled[0][0]:.2f} ns with vcg {unsettled[0][1]:.4f} V "
                f"not within 1 % of {vcg_final:.4f} V"
                if unsettled
                else "",
            )
        ready_rises = self.edges("ready", "1", start, end)
        if ready_rises:
            sample = self.last_sample(ready_rises[0] + 1e-3)
            self.measured.append(
                f"{what}: output {decibels(sample[2], rf_final):+.3f} dB from its final {rf_final:.4f} V as ready rises"
            )
            ready_falls = self.edges("ready", "0", ready_rises[0], end)
            ready_high = self.window(ready_rises[0], ready_falls[0] if ready_falls else end)
            outside = [sample for sample in ready_high if abs(decibels(sample[2], rf_final)) > ENVELOPE_DB]
            self.check(
                not outside,
                f"{what}: ready high at {outside[0][0]:.2f} ns with the output "
                f"{decibels(outside[0][2], rf_final):.2f} dB from its final envelope"
                if outside
                else "",
            )
        bias_rises = self.edges("bias_en", "1", start, end)
        if own is not None and bias_rises:
            steady = self.window(start, climb["steady_end"])
            settle = None
            for sample in reversed(steady):
                if abs(decibels(sample[2], rf_final)) > ENVELOPE_DB:
                    break
                settle = sample[0]
            if settle is not None:
                self.measured.append(f"{what}: output within 1 dB {settle - bias_rises[0]:.2f} ns after bias_en")
            self.check(
                settle is not None and settle - bias_rises[0] <= WAKE_LIMIT,
                f"{what}: output within 1 dB of its final envelope "
                + (f"{settle - bias_rises[0]:.2f} ns after bias_en" if settle is not None else "never")
                + f", limit {WAKE_LIMIT:.0f} ns",
            )

    def check_descent(self, descent, reference, reached_step):
        start, end = descent["start"], descent["end"]
        what = f"sleep at {start:.2f} ns"

        # rf_en and ready fall with wake, with no clock edge, and stay low while it is low
        rf_on = self.level("rf_en", start - 1e-3) == "1"
        ready_on = self.level("ready", start - 1e-3) == "1"
        self.check(rf_on or not ready_on, f"{what}: ready high without rf_en")
        for name in UNCLOCKED:
            expected = start if self.level(name, start - 1e-3) == "1" else None
            self.check_edge(name, "0", expected, start, end, RESET_TOLERANCE, what)
            rises = self.edges(name, "1", start, descent["low_end"])
            self.check(not rises, f"{what}: {name} rises at {rises[0]:.2f} ns while wake is low" if rises else "")

        # the steps turn on the third clock edge, once wake is low in both synchroniser flops
        second = self.clock_edge(start, 2)
        turn = self.clock_edge(start, 3)
        late = [
            (at, name)
            for at, name in self.all_edges("1", start, end, CLOCKED)
            if second is None or at > second + TOLERANCE
        ]
        self.check(not late, f"{what}: {late[0][1]} rises at {late[0][0]:.2f} ns" if late else "")

        # step reached
        # The RF step falls unseen on the turn when rf_en is already low, and drv_en then falls one edge later.
        probe = min(turn, end) if turn is not None else end
        high = [name for name in CLOCKED if self.level(name, probe - 1e-3) == "1"]
        top = high[-1] if high else None
        driver_off = self.edges("drv_en", "0", start, end)
        rf_reached = rf_on or (
            top == "drv_en" and turn is not None and bool(driver_off) and driver_off[0] > turn + TOLERANCE
        )
        reached = "rf_en" if rf_reached else top
        if reached_step is not None:
            self.check(reached == reached_step, f"{what}: turns at {reached}, not at {reached_step}")

        # order and spacing from the step reached, one clock edge apart
        expected = {}
        time = turn
        if reached is not None:
            for name in reversed(STEPS[: STEPS.index(reached) + 1]):
                if name in CLOCKED:
                    expected[name] = time
                time = self.clock_edge(time, 1) if time is not None else None
        for name in CLOCKED:
            if expected.get(name) is not None and expected[name] < end - TOLERANCE:
                self.check_edge(name, "0", expected[name], start, end, TOLERANCE, what)
            else:
                self.check_edge(name, "0", None, start, end, TOLERANCE, what)

        # clock gated once bias_en is off, until wake is back through the first flop
        bias_off = self.edges("bias_en", "0", start, end)
        if bias_off:
            quiet_start = bias_off[0] + PERIOD / 2
            pulses = self.edges("gated_clk", "1", quiet_start, descent["asleep_end"])
            self.check(
                not pulses,
                f"{what}: {len(pulses)} gated clock edges from {quiet_start:.2f} to {descent['asleep_end']:.2f} ns, "
                f"the first at {pulses[0]:.2f} ns"
                if pulses
                else "",
            )

        # output gone before the driver is switched off
        if driver_off and reference is not None:
            sample = self.last_sample(driver_off[0])
            self.measured.append(f"{what}: output {100 * sample[2] / reference[1]:.3f} % of its final as drv_en falls")
            self.check(
                sample[2] <= ABSENT * reference[1],
                f"{what}: output {sample[2]:.4f} V at {sample[0]:.2f} ns, as drv_en falls",
            )

    def check_reset(self, start, release, end):
        what = f"reset at {start:.2f} ns"
        held_end = release if release is not None else end
        for name in OUTPUTS:
            if self.level(name, start - 1e-3) == "1":
                self.check_edge(name, "0", start, start, held_end, RESET_TOLERANCE, what)
            level = self.level(name, start + RESET_TOLERANCE)
            self.check(level == "0", f"{what}: {name} is {level} while rst_n is low")
            rises = self.edges(name, "1", start, held_end)
            self.check(not rises, f"{what}: {name} rises at {rises[0]:.2f} ns while rst_n is low" if rises else "")

        # clock gated while rst_n is held, after the pulse in progress
        if release is not None:
            pulses = self.edges("gated_clk", "1", start + PERIOD, release)
            self.check(
                not pulses,
                f"{what}: {len(pulses)} gated clock edges while rst_n is low, the first at {pulses[0]:.2f} ns"
                if pulses
                else "",
            )

        # clock gated once the reset synchroniser is through, if wake is low
        if release is None or self.level_of_wake(release) != 0:
            return
        quiet_start = release + 2.5 * PERIOD
        quiet_end = min(
            [at + PERIOD for at, level in self.wake if level == 1 and at > release]
            + [at for at, _ in self.resets if at > release]
            + [end]
        )
        pulses = self.edges("gated_clk", "1", quiet_start, quiet_end)
        self.check(
            not pulses,
            f"{what}: {len(pulses)} gated clock edges from {quiet_start:.2f} to {quiet_end:.2f} ns after release, "
            f"the first at {pulses[0]:.2f} ns"
            if pulses
            else "",
        )

    def check_stop(self, stop, end_of_run):
        start = stop["start"]
        end = stop["end"] if stop["end"] is not None else end_of_run
        what = f"clock stopped at {start:.2f} ns"
        for name in OUTPUTS:
            level = self.level(name, start + 1e-3)
            wanted = "1" if name in stop["left_on"] else "0"
            self.check(level == wanted, f"{what}: {name} is {level}, not {wanted}")

        # nothing moves until clk runs again, but rf_en and ready as wake falls
        falls = [at for at, level in self.wake if level == 0 and start < at < end]
        for name in OUTPUTS:
            moves = sorted(self.edges(name, "0", start, end) + self.edges(name, "1", start, end))
            moves = [
                at
                for at in moves
                if not (name in UNCLOCKED and any(abs(at - fall) <= RESET_TOLERANCE for fall in falls))
            ]
            self.check(not moves, f"{what}: {name} changes at {moves[0]:.2f} ns" if moves else "")
        pulses = self.edges("gated_clk", "1", start, end)
        self.check(not pulses, f"{what}: gated clock edge at {pulses[0]:.2f} ns" if pulses else "")
        left = [name for name in OUTPUTS if self.level(name, end - 1e-3) == "1"]
        self.measured.append(f"{what} for {end - start:.2f} ns: {', '.join(left) if left else 'nothing'} left on")

    def finish(self, reached=(), resumed=()):
        """Checks every wake-up, sleep and reset of the run. reached and resumed name the expected turning steps."""
        end_of_run = now()
        climbs, descents = self.segments(end_of_run)
        completed = [values for values in map(self.finals, climbs) if values is not None]
        reference = completed[-1] if completed else None
        self.check(reference is not None, "no wake-up reaches a steady output")

        resumed = list(resumed) + [None] * (len(climbs) - len(resumed))
        reached = list(reached) + [None] * (len(descents) - len(reached))
        steps = (
            [(climb["start"], self.check_climb, (climb, reference, first)) for climb, first in zip(climbs, resumed)]
            + [(descent["start"], self.check_descent, (descent, reference, step)) for descent, step in zip(descents, reached)]
            + [(start, self.check_reset, (start, release, end_of_run)) for start, release in self.resets]
            + [(stop["start"], self.check_stop, (stop, end_of_run)) for stop in self.stops]
        )
        for _, method, arguments in sorted(steps, key=lambda step: step[0]):
            method(*arguments)

        path = os.environ.get("SEQUENCER_CHECKS")
        if path:
            with open(path, "a") as stream:
                stream.write(
                    json.dumps(
                        {"case": self.case, "checks": self.checks, "failures": self.failures, "measured": self.measured}
                    ) + "\n"
                )
        assert not self.failures, f"{len(self.failures)} of {self.checks} checks failed"


async def turn_case(dut, case, cycles, step):
    run = Run(dut, case)
    await run.start()
    await run.wake_up(hold=0)
    await run.after_edges(cycles)
    run.set_wake(0)
    await Timer(ASLEEP, unit="ns")
    await run.wake_up()
    await run.sleep()
    run.finish(reached=[step, "rf_en"], resumed=["bias_en", "bias_en"])


async def resume_case(dut, case, cycles, step):
    run = Run(dut, case)
    await run.start()
    await run.wake_up()
    await run.sleep(hold=0)
    await run.after_edges(cycles)
    run.set_wake(1)
    await Timer(AWAKE, unit="ns")
    await run.sleep()
    run.finish(reached=["rf_en", "rf_en"], resumed=["bias_en", step])


async def reset_case(dut, case, cycles):
    run = Run(dut, case)
    await run.start()
    await run.wake_up(hold=0)
    await run.after_edges(cycles)
    run.assert_reset()
    await run.after_edges(3)
    run.release()
    await Timer(AWAKE, unit="ns")
    await run.sleep()
    run.finish(reached=["rf_en"], resumed=["bias_en", "bias_en"])


async def glitch_case(dut, case, delay, low):
    """A low of wake during the burst, from delay ns after a rising clk edge."""
    run = Run(dut, case)
    await run.start()
    await run.wake_up()
    await RisingEdge(dut.clk)
    await Timer(delay, unit="ns")
    run.set_wake(0)
    await Timer(low, unit="ns")
    run.set_wake(1)
    await Timer(AWAKE, unit="ns")
    await run.sleep()
    run.finish(reached=["rf_en", "rf_en"], resumed=["bias_en", "rf_en"])


@cocotb.test()
async def wake_up_order(dut):
    run = Run(dut, "wake_up_order")
    await run.start()
    await run.wake_up()
    run.finish(resumed=["bias_en"])


@cocotb.test()
async def sleep_order(dut):
    run = Run(dut, "sleep_order")
    await run.start()
    await run.wake_up()
    await run.sleep()
    run.finish(reached=["rf_en"], resumed=["bias_en"])


# wake held for just long enough that the sequence turns once the step is reached
@cocotb.test()
async def turn_after_bias(dut):
    await turn_case(dut, "turn_after_bias", 1, "bias_en")


@cocotb.test()
async def turn_after_driver(dut):
    await turn_case(dut, "turn_after_driver", 3, "drv_en")


@cocotb.test()
async def turn_after_rf(dut):
    await turn_case(dut, "turn_after_rf", 4, "rf_en")


# wake back while the sleep sequence runs, so the wake-up resumes from the step still on
@cocotb.test()
async def resume_at_rf(dut):
    await resume_case(dut, "resume_at_rf", 1, "rf_en")


@cocotb.test()
async def resume_at_driver(dut):
    await resume_case(dut, "resume_at_driver", 2, "drv_en")


@cocotb.test()
async def resume_at_bias(dut):
    await resume_case(dut, "resume_at_bias", 3, "bias_en")


@cocotb.test()
async def reset_after_bias(dut):
    await reset_case(dut, "reset_after_bias", 3)


@cocotb.test()
async def reset_after_driver(dut):
    await reset_case(dut, "reset_after_driver", 5)


@cocotb.test()
async def reset_after_rf(dut):
    await reset_case(dut, "reset_after_rf", 6)


@cocotb.test()
async def reset_after_ready(dut):
    await reset_case(dut, "reset_after_ready", 7)


# clk stopped just after wake falls, so only wake itself can end the burst
@cocotb.test()
async def clock_stop_after_sleep(dut):
    run = Run(dut, "clock_stop_after_sleep")
    await run.start()
    await run.wake_up()
    await run.sleep(hold=0)
    await Timer(1, unit="ns")
    run.stop_clock(left_on=("bias_en", "drv_en"))
    await Timer(STOPPED, unit="ns")
    run.restart_clock()
    await Timer(ASLEEP, unit="ns")
    run.finish(reached=["rf_en"], resumed=["bias_en"])


# clk stopped low after drv_en has fallen and before bias_en falls
@cocotb.test()
async def clock_stop_mid_sleep(dut):
    run = Run(dut, "clock_stop_mid_sleep")
    await run.start()
    await run.wake_up()
    await run.sleep(hold=0)
    await run.after_edges(4)
    await Timer(PERIOD / 2, unit="ns")
    run.stop_clock(left_on=("bias_en",))
    await Timer(STOPPED, unit="ns")
    run.restart_clock()
    await Timer(ASLEEP, unit="ns")
    run.finish(reached=["rf_en"], resumed=["bias_en"])


# wake back while clk is stopped, so rf_en must wait for the clock
@cocotb.test()
async def wake_during_clock_stop(dut):
    run = Run(dut, "wake_during_clock_stop")
    await run.start()
    await run.wake_up()
    await run.sleep(hold=0)
    await Timer(1, unit="ns")
    run.stop_clock(left_on=("bias_en", "drv_en"))
    await Timer(STOPPED / 2, unit="ns")
    run.set_wake(1)
    await Timer(STOPPED / 2, unit="ns")
    run.restart_clock()
    await Timer(AWAKE, unit="ns")
    await run.sleep()
    run.finish(reached=["rf_en", "rf_en"], resumed=["bias_en", "rf_en"])


# short low of wake between clock edges, which the synchroniser never takes
@cocotb.test()
async def wake_glitch(dut):
    run = Run(dut, "wake_glitch")
    await run.start()
    await run.wake_up()
    await run.sleep(hold=0)
    await Timer(GLITCH, unit="ns")
    run.set_wake(1)
    await Timer(AWAKE, unit="ns")
    await run.sleep()
    run.finish(reached=["rf_en", "rf_en"], resumed=["bias_en", "rf_en"])


# the same low across a clock edge, so the first synchroniser flop takes it
@cocotb.test()
async def wake_glitch_at_edge(dut):
    await glitch_case(dut, "wake_glitch_at_edge", PERIOD - GLITCH / 2, GLITCH)


# longer low between two edges, starting just after one
@cocotb.test()
async def wake_glitch_long(dut):
    await glitch_case(dut, "wake_glitch_long", AFTER_EDGE, LONG_GLITCH)


# wake back just before an edge, which the synchroniser takes as high
@cocotb.test()
async def wake_rise_before_edge(dut):
    await glitch_case(dut, "wake_rise_before_edge", OFFSET, PERIOD - OFFSET - NEAR_EDGE)


# wake back just after an edge, which the synchroniser takes as low
@cocotb.test()
async def wake_rise_after_edge(dut):
    await glitch_case(dut, "wake_rise_after_edge", OFFSET, PERIOD - OFFSET + NEAR_EDGE)


# short low just after the edge that sets rf_en, while ready is about to follow
@cocotb.test()
async def wake_glitch_after_rf(dut):
    run = Run(dut, "wake_glitch_after_rf")
    await run.start()
    await run.wake_up(hold=0)
    await RisingEdge(dut.sequencer.rf_en)
    await Timer(AFTER_EDGE, unit="ns")
    run.set_wake(0)
    await Timer(GLITCH, unit="ns")
    run.set_wake(1)
    await Timer(AWAKE, unit="ns")
    await run.sleep()
    run.finish(reached=["rf_en", "rf_en"], resumed=["bias_en", "rf_en"])


# clk stopped low while transmitting, and wake low and high again during the stop
@cocotb.test()
async def clock_stop_before_sleep(dut):
    run = Run(dut, "clock_stop_before_sleep")
    await run.start()
    await run.wake_up()
    await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    run.stop_clock(left_on=OUTPUTS)
    await Timer(STOPPED / 4, unit="ns")
    run.set_wake(0)
    await Timer(STOPPED / 4, unit="ns")
    run.set_wake(1)
    await Timer(STOPPED / 2, unit="ns")
    run.restart_clock()
    await Timer(AWAKE, unit="ns")
    await run.sleep()
    run.finish(reached=["rf_en", "rf_en"], resumed=["bias_en", "rf_en"])
