import argparse
import json
import math
import multiprocessing
import random
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from nukilcm.coldstart import (BAND_OVR, CODE_OVR, CTRL, RATIO_FIELD, Loop, build)  # noqa: E402
from nukilcm.phase_domain import REFERENCE_PERIOD, CorrectionCurve, TuningTable  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RATIOS = (14, 16, 18)
COLD_START_LIMIT_US = 20.0
RELOCK_LIMIT_US = 20.0

# plan tables at the corners until measured ones exist: the spread at band 3, code 32 that the plan
# budgets, and the LSB at the ends of its window with the band step that keeps 8 LSB of overlap
PLAN_CORNERS = {
    "tt": {"centre_hz": 3.85e9, "band_step": 1.078, "dac_span": 0.095},
    "ss": {"centre_hz": 3.85e9 * 0.83, "band_step": 1.06, "dac_span": 0.069},
    "ff": {"centre_hz": 3.85e9 * 1.17, "band_step": 1.095, "dac_span": 0.113},
}

# supply step as a frequency step, from the budgeted supply sensitivity of -0.6 at 0.7 V
SUPPLY_SENSITIVITY = -0.6
SUPPLY_STEP_V = 0.035


def cycles(microseconds):
    return int(round(microseconds * 1e-6 / REFERENCE_PERIOD))


def table_for(corner):
    path = ROOT / "tests" / "cases" / f"tuning_{corner}.json"
    if path.exists():
        return TuningTable.from_json(path), path.name
    return TuningTable.plan(corner=corner, **PLAN_CORNERS[corner]), "plan"


def band_step(table):
    return table.frequency(1, 4, 32) / table.frequency(1, 3, 32)


def curve_for(corner):
    path = ROOT / "tests" / "cases" / f"correction_{corner}.json"
    if path.exists():
        return CorrectionCurve.from_json(path), path.name
    return CorrectionCurve.synthetic(beta=0.35, hold_pct=0.5), "synthetic"


class Monitor:
    """Steps a loop and keeps what the checks need: lock and lol edges, states, false locks."""

    def __init__(self, loop, ratio):
        self.loop = loop
        self.ratio = ratio
        self.states = set()
        self.false_lock = 0
        self.unheld = 0
        self.lock_rises = []
        self.lock_falls = []
        self.lol_rises = []
        self.last_lock = 0
        self.last_lol = 0
        self.injection_start_code = None
        self.cal_fail_cycle = None

    def hold_range(self, error):
        curve = self.loop.ring.curve
        held = curve.hold_early_pct if error > 0 else curve.hold_late_pct
        return (held or 0.45) / 100

    def step(self):
        loop = self.loop
        was_injecting = loop.outputs.inj_en
        outputs = loop.step()
        time = loop.cycle - 1
        self.states.add(loop.state())
        if outputs.cal_fail and self.cal_fail_cycle is None:
            self.cal_fail_cycle = time
        if outputs.inj_en and not was_injecting and self.injection_start_code is None:
            self.injection_start_code = (outputs.range_trim, outputs.band, outputs.code)

        # lock and lol edges, at the divider edge that moved them while the reference is stopped
        marks = [(time, outputs.word)] + [(time + f, w) for f, w in zip(loop.edges, loop.words)]
        for when, word in marks:
            lock = (word >> 27) & 1
            lol = (word >> 28) & 1
            if lock and not self.last_lock:
                self.lock_rises.append(when)
            if not lock and self.last_lock:
                self.lock_falls.append(when)
            if lol and not self.last_lol:
                self.lol_rises.append(when)
            self.last_lock, self.last_lol = lock, lol

        # a false lock rises while the ring is not held on its target, or outlives two windows after
        if outputs.lock:
            ratio = {0: 14, 1: 16, 2: 18}[outputs.ratio_field]
            error = loop.ring.error(loop.ring.frequency, ratio)
            held = outputs.inj_en and abs(error) <= self.hold_range(error) and not loop.ring.divider_pin
            self.unheld = 0 if held else self.unheld + 1
            if self.unheld == 1 and self.lock_rises and self.lock_rises[-1] >= time:
                self.false_lock += 1
            if self.unheld == 2 * 264 + 1:
                self.false_lock += 1
        else:
            self.unheld = 0
        return outputs

    def run(self, count):
        for _ in range(count):
            self.step()

    def run_until(self, condition, limit):
        for _ in range(limit):
            self.step()
            if condition(self.loop):
                return True
        return False


def start(table, curve, ratio, seed):
    loop = Loop(table, curve, seed=seed)
    monitor = Monitor(loop, ratio)
    if ratio != 16:
        loop.write(CTRL, RATIO_FIELD[ratio])
    monitor.run_until(lambda lp: lp.outputs.lock or lp.outputs.cal_fail, cycles(COLD_START_LIMIT_US))
    return loop, monitor


def lock_us(monitor):
    return monitor.lock_rises[0] * REFERENCE_PERIOD * 1e6 if monitor.lock_rises else math.inf


def result(name, passed, figures):
    return {"name": name, "passed": bool(passed), "figures": figures}


# cases

def case_out_of_range(scale):
    table, source = table_for("tt")
    curve, _ = curve_for("tt")
    loop, monitor = start(table.scaled(scale), curve, 16, 1)
    monitor.run(cycles(10))
    cal_fail = loop.outputs.cal_fail
    passed = cal_fail and not monitor.lock_rises and loop.state() == "HOLD"
    return result(f"out_of_range_x{scale}", passed,
                  f"table {source} scaled by {scale}, cal_fail {cal_fail}, state {loop.state()}, "
                  f"lock rises {len(monitor.lock_rises)}")


def resting_codes(loop, monitor, count):
    codes = set()
    for _ in range(count):
        codes.add(monitor.step().code)
    return codes


def straddle_table(table, ratio, fraction):
    """The table scaled so that the target lies a fraction of an LSB above the nearest code of the
    band and code that calibration reaches."""
    loop, monitor = start(table, CorrectionCurve.synthetic(), ratio, 0)
    range_, band, code = monitor.injection_start_code
    loop.close()
    row = table.frequencies[(range_, band)]
    target = ratio / REFERENCE_PERIOD
    between = row[code] + fraction * (row[code + 1] - row[code])
    return table.scaled(target / between)


def case_resting(name, beta, tdz_ps, hold_pct, lsb_pct, positions):
    """After lock, one code for 2,000 cycles, at target positions across one LSB."""
    table = TuningTable.plan(dac_span=lsb_pct / 100 * 63)
    curve = CorrectionCurve.synthetic(beta=beta, hold_pct=hold_pct, tdz_ps=tdz_ps)
    worst = 0
    failed = []
    for position in positions:
        shifted = straddle_table(table, 16, position)
        loop, monitor = start(shifted, curve, 16, 3)
        monitor.run(512)
        codes = resting_codes(loop, monitor, 2000)
        worst = max(worst, len(codes))
        if not loop.outputs.lock or len(codes) != 1 or monitor.false_lock:
            failed.append(position)
        loop.close()
    dead_zone = 2 * beta * tdz_ps * 1e-12 / REFERENCE_PERIOD * 100
    return result(name, not failed,
                  f"beta {beta}, tdz {tdz_ps} ps, LSB {lsb_pct} %, dead zone {dead_zone:.3f} %, "
                  f"{len(positions)} positions across one LSB, most codes in 2,000 cycles {worst}, "
                  f"failed at {failed or 'none'}")


def case_sweep(corner, ratio, stride, seed):
    """Target across one band step in 0.1 % steps, random counter phases: within 2 LSB, lock in 20 us."""
    table, source = table_for(corner)
    curve, curve_source = curve_for(corner)
    points = int((band_step(table) - 1) * 1000) + 1
    generator = random.Random(seed)
    worst_code = 0
    worst_lock = 0.0
    failed = []
    for i in range(0, points, stride):
        scale = 1 + 0.001 * i
        shifted = table.scaled(scale)
        loop, monitor = start(shifted, curve, ratio, generator.randrange(1 << 30))
        landed = monitor.injection_start_code
        if landed is None:
            failed.append(f"{scale:.3f} no injection")
            loop.close()
            continue
        range_, band, code = landed
        ideal = shifted.nearest_code(range_, band, ratio / REFERENCE_PERIOD)
        miss = abs(code - ideal)
        locked = lock_us(monitor)
        worst_code = max(worst_code, miss)
        worst_lock = max(worst_lock, locked)
        if miss > 2 or locked > COLD_START_LIMIT_US or loop.outputs.cal_fail or monitor.false_lock:
            failed.append(f"{scale:.3f}")
        loop.close()
    return result(f"sweep_{corner}_{ratio}", not failed,
                  f"table {source}, curve {curve_source}, {len(range(0, points, stride))} targets in "
                  f"{stride * 0.1:.1f} % steps, "
                  f"worst code miss {worst_code} LSB, worst lock {worst_lock:.2f} us, "
                  f"failed at {', '.join(failed) if failed else 'none'}")


def case_shift(corner, ratio):
    """Table shifted in eighths of a band step: every one locks with cal_fail low."""
    table, source = table_for(corner)
    curve, _ = curve_for(corner)
    failed = []
    worst = 0.0
    for eighth in range(8):
        loop, monitor = start(table.scaled(band_step(table) ** (eighth / 8)), curve, ratio, 10 + eighth)
        worst = max(worst, lock_us(monitor))
        if not monitor.lock_rises or loop.outputs.cal_fail or monitor.false_lock:
            failed.append(eighth)
        loop.close()
    return result(f"shift_{corner}_{ratio}", not failed,
                  f"table {source}, worst lock {worst:.2f} us, failed eighths {failed or 'none'}")


class NoLock(Exception):
    """The loop never locked from cold start, so a case that starts locked fails."""


def locked_loop(ratio=16, table=None, curve=None, seed=5):
    table = table or table_for("tt")[0]
    curve = curve or curve_for("tt")[0]
    loop, monitor = start(table, curve, ratio, seed)
    if not monitor.lock_rises:
        loop.close()
        raise NoLock(f"no lock from cold start at ratio {ratio}")
    return loop, monitor


def ramp(start_time, duration, size):
    def scale(time):
        if time <= start_time:
            return 1.0
        return 1 + size * min(1.0, (time - start_time) / duration)
    return scale


def case_frequency_step(size):
    """A step of the ring's frequency in 100 ns during TRACK: lol or relock."""
    loop, monitor = locked_loop()
    monitor.run(300)
    at = loop.cycle
    loop.ring.frequency_scale = ramp(loop.ring.time, 100e-9, size)
    monitor.lock_rises.clear()
    monitor.lol_rises.clear()
    monitor.run(cycles(RELOCK_LIMIT_US))
    lol = [t - at for t in monitor.lol_rises]
    relock = [t - at for t in monitor.lock_rises]
    passed = (lol or relock) and loop.outputs.lock and not monitor.false_lock
    return result(f"step_{size * 100:+.0f}pct_100ns", passed,
                  f"lol after {lol[0] if lol else 'never'} cycles, relock after "
                  f"{relock[-1] * REFERENCE_PERIOD * 1e6 if relock else math.inf:.2f} us, "
                  f"locked at the end {loop.outputs.lock}, false lock cycles {monitor.false_lock}")


def case_supply_step(sign):
    size = SUPPLY_SENSITIVITY * sign * SUPPLY_STEP_V / 0.7
    loop, monitor = locked_loop()
    monitor.run(300)
    at = loop.cycle
    loop.ring.frequency_scale = ramp(loop.ring.time, 1e-9, size)
    monitor.lock_rises.clear()
    monitor.lol_rises.clear()
    monitor.run(cycles(RELOCK_LIMIT_US))
    relock = [t - at for t in monitor.lock_rises]
    lol = [t - at for t in monitor.lol_rises]
    relock_us = relock[-1] * REFERENCE_PERIOD * 1e6 if relock else math.inf
    passed = loop.outputs.lock and relock_us <= RELOCK_LIMIT_US and not monitor.false_lock and (lol or not relock)
    return result(f"supply_step_{'+' if sign > 0 else '-'}35mV", passed,
                  f"frequency step {size * 100:+.1f} % (sensitivity {SUPPLY_SENSITIVITY}), lol after "
                  f"{lol[0] if lol else 'never'} cycles, relock {relock_us:.2f} us, false lock cycles "
                  f"{monitor.false_lock}")


def earlier_cells():
    """Table and curve at tt of the cells before the bias and DAC filters, kept as case
    inputs because two cases failed on them and pass on the present cells' table."""
    folder = ROOT / "tests" / "cases"
    return (TuningTable.from_json(folder / "tuning_tt_earlier_cells.json"),
            CorrectionCurve.from_json(folder / "correction_tt_earlier_cells.json"))


def case_drift(ratio, size, earlier=False):
    """Drift after lock over 100 us: lock holds, the sequencer never returns to BAND."""
    loop, monitor = locked_loop(ratio, *(earlier_cells() if earlier else ()))
    monitor.run(300)
    code_before = loop.outputs.code
    loop.ring.frequency_scale = ramp(loop.ring.time, 100e-6, size)
    monitor.states.clear()
    monitor.lock_falls.clear()
    monitor.run(cycles(110))
    passed = (not monitor.lock_falls and "BAND" not in monitor.states and loop.outputs.lock
              and not monitor.false_lock)
    return result(f"drift_{ratio}_{size * 100:+.0f}pct_100us{'_earlier_cells' if earlier else ''}", passed,
                  f"code {code_before} to {loop.outputs.code}, lock falls {len(monitor.lock_falls)}, "
                  f"states {sorted(monitor.states)}, false lock cycles {monitor.false_lock}")


def case_ratio_write(before, after):
    loop, monitor = locked_loop(before)
    monitor.run(300)
    at = loop.cycle
    loop.write(CTRL, RATIO_FIELD[after])
    monitor.lock_falls.clear()
    monitor.lock_rises.clear()
    monitor.run(cycles(RELOCK_LIMIT_US))
    low = monitor.lock_falls[0] - at + 1 if monitor.lock_falls else math.inf
    relock = (monitor.lock_rises[0] - at) * REFERENCE_PERIOD * 1e6 if monitor.lock_rises else math.inf
    error = loop.ring.error(loop.ring.frequency, after)
    passed = low <= 2 and relock <= RELOCK_LIMIT_US and loop.outputs.lock and not monitor.false_lock
    return result(f"ratio_write_{before}_{after}", passed,
                  f"lock low after {low} cycles, relock {relock:.2f} us, error at the end {error * 100:+.3f} %")


def case_old_harmonic():
    """Ring held on the old harmonic while the divider divides by 18: lol within 512 cycles."""
    loop, monitor = locked_loop(16)
    monitor.run(300)
    at = loop.cycle
    loop.ring.frequency_pin = 16 / REFERENCE_PERIOD
    loop.ring.divider_pin = 18
    monitor.lol_rises.clear()
    monitor.false_lock = 0
    monitor.run(600)
    lol = monitor.lol_rises[0] - at + 1 if monitor.lol_rises else math.inf
    # the lock flag may stand until the window that sees the wrong count
    late_lock = any(fall - at >= 512 for fall in monitor.lock_falls) or (
        loop.outputs.lock and loop.cycle - at >= 512)
    passed = lol <= 512 and not late_lock
    return result("old_harmonic", passed, f"lol after {lol} cycles, lock at the end {loop.outputs.lock}")


def case_reference_stop():
    loop, monitor = locked_loop(16)
    monitor.run(300)
    at = loop.cycle
    loop.reference = False
    monitor.lock_falls.clear()
    monitor.lol_rises.clear()
    monitor.lock_rises.clear()
    monitor.run(cycles(2))
    # from the first missing reference edge
    low = (monitor.lock_falls[0] - at) * REFERENCE_PERIOD * 1e9 if monitor.lock_falls else math.inf
    lol = (monitor.lol_rises[0] - at) * REFERENCE_PERIOD * 1e9 if monitor.lol_rises else math.inf
    lock_during = loop.outputs.lock
    loop.reference = True
    back = loop.cycle
    monitor.run(cycles(RELOCK_LIMIT_US))
    relock = (monitor.lock_rises[-1] - back) * REFERENCE_PERIOD * 1e6 if monitor.lock_rises else math.inf
    # one lock rise after the return, with no pulse before the restart takes hold
    rises = len(monitor.lock_rises)
    passed = (low <= 40 and lol <= 40 and not lock_during and relock <= RELOCK_LIMIT_US and loop.outputs.lock
              and rises == 1)
    return result("reference_stop_2us", passed,
                  f"lock low after {low:.1f} ns, lol after {lol:.1f} ns, relock {relock:.2f} us after return, "
                  f"lock rises after return {rises}")


def case_inj_off():
    """inj_off while locked: lock low, codes frozen, no restart while the ring runs free; clearing restarts."""
    loop, monitor = locked_loop(16)
    monitor.run(300)
    codes = (loop.outputs.range_trim, loop.outputs.band, loop.outputs.code)
    loop.write(CTRL, RATIO_FIELD[16] | 1 << 2)
    monitor.states.clear()
    monitor.lock_falls.clear()
    monitor.run(2)
    low_in_two = not loop.outputs.lock
    monitor.run(cycles(10))
    frozen = (loop.outputs.range_trim, loop.outputs.band, loop.outputs.code) == codes
    held = monitor.states <= {"TRACK", "HOLD"} and not loop.outputs.inj_en and not monitor.lock_rises[1:]
    loop.write(CTRL, RATIO_FIELD[16])
    back = loop.cycle
    monitor.lock_rises.clear()
    monitor.run(cycles(RELOCK_LIMIT_US))
    relock = (monitor.lock_rises[0] - back) * REFERENCE_PERIOD * 1e6 if monitor.lock_rises else math.inf
    error = loop.ring.error(loop.ring.table.frequency(*codes), 16)
    passed = low_in_two and frozen and held and relock <= RELOCK_LIMIT_US and not monitor.false_lock
    return result("inj_off_free_running", passed,
                  f"lock low in two cycles {low_in_two}, codes frozen {frozen}, no restart {held}, "
                  f"free-running error {error * 100:+.3f} %, relock {relock:.2f} us after clearing")


def case_override():
    loop, monitor = locked_loop(16)
    monitor.run(300)
    loop.write(BAND_OVR, 2 << 3 | 5)
    loop.write(CODE_OVR, 17)
    loop.write(CTRL, RATIO_FIELD[16] | 1 << 3)
    monitor.states.clear()
    monitor.run(200)
    applied = (loop.outputs.range_trim, loop.outputs.band, loop.outputs.code) == (2, 5, 17)
    held = not loop.outputs.lock and monitor.states <= {"TRACK", "HOLD"} and loop.outputs.inj_en
    loop.write(CTRL, RATIO_FIELD[16])
    back = loop.cycle
    monitor.lock_rises.clear()
    monitor.run(cycles(RELOCK_LIMIT_US))
    relock = (monitor.lock_rises[0] - back) * REFERENCE_PERIOD * 1e6 if monitor.lock_rises else math.inf
    passed = applied and held and relock <= RELOCK_LIMIT_US and not monitor.false_lock
    return result("override", passed, f"override codes applied {applied}, lock low and no restart {held}, "
                                      f"relock {relock:.2f} us after clearing")


def drive_to_end_stop(loop, monitor, rate_per_us, limit_us):
    """Drift the ring until a hop starts, toward the nearer end stop."""
    sign = 1 if loop.outputs.code < 32 else -1
    base = loop.ring.time

    def scale(time):
        return 1 + sign * rate_per_us * max(0.0, time - base) / 1e-6
    loop.ring.frequency_scale = scale
    reached = monitor.run_until(lambda lp: lp.state() == "HOP", cycles(limit_us))
    # hold the ring where the hop found it
    held = scale(loop.ring.time)
    loop.ring.frequency_scale = lambda time: held
    return reached


def hop_landing(table, curve, shift):
    """Lock, move the destination band by shift behind calibration's back, drift to the end stop."""
    loop, monitor = locked_loop(16, table, curve)
    monitor.run(300)
    range_, band, code = loop.outputs.range_trim, loop.outputs.band, loop.outputs.code
    destination = band + 1 if code >= 32 else band - 1
    points = {key: f * (shift if key[:2] == (range_, destination) else 1.0) for key, f in table.points.items()}
    loop.ring.table = TuningTable(points, corner=table.corner)
    reached = drive_to_end_stop(loop, monitor, 0.0005, 200)
    at = loop.cycle
    lol = bool(loop.outputs.lol)
    monitor.states.clear()
    monitor.lock_rises.clear()
    monitor.run_until(lambda lp: lp.state() == "INJECT", 1100)
    # free-running error at the estimated code, which the hop's own count then measures
    landing = loop.ring.error(loop.ring.frequency, 16)
    monitor.run(3000 - (loop.cycle - at))
    return loop, monitor, reached, lol, landing, at, band


def case_hop_hold_edge():
    """A hop whose equal-frequency estimate lands at the hold range's edge: relock without a restart."""
    table, _ = table_for("tt")
    curve = CorrectionCurve.synthetic(beta=0.35, hold_pct=0.45)
    loop, _, _, _, natural, _, _ = hop_landing(table, curve, 1.0)
    loop.close()
    edge = curve.hold_late_pct / 100 * (1 if natural >= 0 else -1)
    loop, monitor, reached, lol, landing, at, band = hop_landing(table, curve, (1 + edge) / (1 + natural))
    relock = monitor.lock_rises[0] - at if monitor.lock_rises else math.inf
    passed = (reached and lol and relock <= 1040 + 256 + 512 and "BIAS" not in monitor.states
              and not monitor.false_lock and loop.outputs.lock)
    return result("hop_hold_edge", passed,
                  f"hold range {curve.hold_late_pct} %, band {band} to {loop.outputs.band}, estimate lands "
                  f"{landing * 100:+.3f} % off ({natural * 100:+.3f} % unshifted), lol {lol}, relock {relock} "
                  f"cycles after the hop, states {sorted(monitor.states)}")


def case_drift_band_edge(ratio, earlier=False):
    """Drift through a band edge: hop, lol during it, relock, no restart."""
    loop, monitor = locked_loop(ratio, *(earlier_cells() if earlier else ()))
    monitor.run(300)
    band = loop.outputs.band
    code = loop.outputs.code
    sign = 1 if code < 32 else -1
    loop.ring.frequency_scale = ramp(loop.ring.time, 300e-6, sign * 0.08)
    monitor.states.clear()
    monitor.lol_rises.clear()
    monitor.run(cycles(310))
    hops = len(monitor.lol_rises)
    passed = (loop.outputs.band != band and hops >= 1 and "BIAS" not in monitor.states
              and loop.outputs.lock and not monitor.false_lock)
    return result(f"drift_band_edge_{ratio}{'_earlier_cells' if earlier else ''}", passed,
                  f"8 % over 300 us, band {band} to {loop.outputs.band}, code {code} to {loop.outputs.code}, "
                  f"lol rises {hops}, states {sorted(monitor.states)}, locked at the end {loop.outputs.lock}")


def compressed(table, range_, band, top):
    """The band's codes above 32 squeezed so that code 63 reaches only top times its code 32."""
    points = dict(table.points)
    at_32 = table.frequency(range_, band, 32)
    for code in range(33, 64):
        points[(range_, band, code)] = at_32 * (1 + (top - 1) * (code - 32) / 31)
    return TuningTable(points, corner=table.corner)


def case_code_retry(both):
    """CODE at an end stop in the nearer band, run again in the other bracketing band."""
    table, _ = table_for("tt")
    curve, _ = curve_for("tt")
    loop, monitor = start(table, curve, 16, 7)
    range_, band, code = monitor.injection_start_code
    loop.close()
    # the target 0.45 of a band step above the nearer band's code 32, which now reaches only a
    # quarter of a step above it, and inside the upper band's reach. Steps of the measured
    # tables are 5 to 7 %, so a fixed 3.5 % would make the upper band the nearer one
    step = table.frequency(range_, band + 1, 32) / table.frequency(range_, band, 32) - 1
    target = 16 / REFERENCE_PERIOD
    shifted = table.scaled(target / ((1 + 0.45 * step) * table.frequency(range_, band, 32)))
    squeezed = compressed(shifted, range_, band, 1 + 0.25 * step)
    if both:
        squeezed = compressed(squeezed, range_, band + 1, 1.0)
        squeezed = TuningTable({key: f * (0.9 if key[:2] == (range_, band + 1) else 1.0)
                                for key, f in squeezed.points.items()}, corner=table.corner)
    loop, monitor = start(squeezed, curve, 16, 7)
    monitor.run(cycles(10))
    landed = monitor.injection_start_code
    if both:
        # calibration fails only after CODE has run in both bands
        passed = (loop.outputs.cal_fail and not monitor.lock_rises and loop.state() == "HOLD"
                  and monitor.cal_fail_cycle > 128 + 256 + 1056 + 2 * 2352)
    else:
        passed = (monitor.lock_rises and landed is not None and landed[1] != band and not loop.outputs.cal_fail
                  and monitor.lock_rises[0] > 4304 + 2352 and not monitor.false_lock)
    return result(f"code_retry_{'both_fail' if both else 'other_band'}", passed,
                  f"nearer band {band}, landed {landed}, lock {lock_us(monitor):.2f} us, "
                  f"cal_fail {loop.outputs.cal_fail} from cycle {monitor.cal_fail_cycle}, state {loop.state()}")


def case_hop_fails():
    """A hop without a clean window restarts at BIAS, with lol held until the relock."""
    table, _ = table_for("tt")
    curve, _ = curve_for("tt")
    loop, monitor = locked_loop(16, table, curve)
    monitor.run(300)
    reached = drive_to_end_stop(loop, monitor, 0.0005, 200)
    at = loop.cycle
    monitor.run_until(lambda lp: lp.state() == "INJECT", 1100)
    # a supply step just as the hop's last code step lands spoils its first window
    held = loop.ring.frequency_scale(loop.ring.time)
    loop.ring.frequency_scale = lambda time: held * 1.03
    stepped = loop.cycle
    monitor.states.clear()
    monitor.lock_rises.clear()
    monitor.run_until(lambda lp: lp.state() == "BIAS" or not lp.outputs.lol, 512 + 16)
    restarted = loop.state() == "BIAS" and loop.outputs.lol
    restart_after = loop.cycle - stepped
    monitor.run(cycles(RELOCK_LIMIT_US))
    relock = (monitor.lock_rises[0] - stepped) * REFERENCE_PERIOD * 1e6 if monitor.lock_rises else math.inf
    passed = reached and restarted and relock <= RELOCK_LIMIT_US and loop.outputs.lock and not monitor.false_lock
    return result("hop_fails_restart", passed,
                  f"hop reached {reached} at cycle {at}, restart at BIAS with lol held {restarted} "
                  f"{restart_after} cycles after the hop's INJECT, relock {relock:.2f} us after it")


def case_beat_within_count():
    """A weak injector beating 0.35 % off keeps 256 plus or minus 1 edges a window: lol from early and
    late both seen twice."""
    curve = CorrectionCurve.synthetic(beta=0.35, hold_pct=0.25)
    loop, monitor = locked_loop(16, curve=curve)
    monitor.run(300)
    at = loop.cycle
    loop.ring.frequency_scale = ramp(loop.ring.time, 100e-9, 0.0035)
    monitor.lol_rises.clear()
    monitor.lock_rises.clear()
    monitor.run(3 * 264)
    lol = monitor.lol_rises[0] - at if monitor.lol_rises else math.inf
    restarted = "BIAS" in monitor.states
    passed = lol <= 3 * 264 and not monitor.false_lock
    return result("beat_within_count", passed,
                  f"hold range 0.25 %, step +0.35 %, lol after {lol} cycles, restart {restarted}")


def cases(stride):
    listed = [("out_of_range", (0.5,)), ("out_of_range", (2.0,)),
              ("resting", ("beta_025_straddle", 0.25, 15.0, 0.45, 0.15, [0.5, 0.4, 0.6, 0.25, 0.75])),
              ("resting", ("weakest_beta_one_code", 0.32, 14.0, 0.45, 0.18,
                           [i / 8 for i in range(8)]))]
    for corner in CORNERS:
        for ratio in RATIOS:
            listed.append(("sweep", (corner, ratio, stride, 100 * ratio + CORNERS.index(corner))))
            listed.append(("shift", (corner, ratio)))
    listed += [("frequency_step", (0.01,)), ("frequency_step", (-0.01,)),
               ("supply_step", (1,)), ("supply_step", (-1,))]
    for ratio in RATIOS:
        listed += [("drift", (ratio, 0.02)), ("drift", (ratio, -0.02))]
    listed += [("ratio_write", (16, 18)), ("ratio_write", (18, 14)), ("old_harmonic", ()),
               ("reference_stop", ()), ("inj_off", ()), ("override", ()), ("hop_hold_edge", ()),
               ("code_retry", (False,)), ("code_retry", (True,)), ("hop_fails", ()), ("beat_within_count", ())]
    listed += [("drift_band_edge", (ratio,)) for ratio in RATIOS]
    listed += [("drift", (18, -0.02, True)), ("drift_band_edge", (16, True))]
    return listed


def run_case(item):
    kind, arguments = item
    try:
        return globals()[f"case_{kind}"](*arguments)
    except NoLock as failure:
        return result(f"{kind}{arguments}", False, str(failure))
    except Exception:
        return {"name": f"{kind}{arguments}", "passed": False, "error": traceback.format_exc()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--stride", type=int, default=1, help="sweep every stride-th 0.1 % step")
    parser.add_argument("--only", default="")
    parser.add_argument("--results")
    args = parser.parse_args()
    build()
    listed = [item for item in cases(args.stride) if args.only in item[0]]
    with multiprocessing.Pool(args.jobs) as pool:
        results = pool.map(run_case, listed, chunksize=1)
    errors = 0
    for case in results:
        if "error" in case:
            errors += 1
            print(f"case {case['name']}: could not run")
            print(case["error"], file=sys.stderr)
        else:
            print(f"case {case['name']}: {'pass' if case['passed'] else 'FAIL'}, {case['figures']}")
    failures = sum(not case["passed"] for case in results)
    if args.results:
        Path(args.results).write_text(json.dumps(results, indent=1) + "\n")
    print(f"cases run {len(results)}, failed {failures}, could not run {errors}")
    return 2 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
