import argparse
import inspect
import sys

import numpy as np

from nukilcm import loop
from nukilcm.waveform import MeasurementError, average_power, print_figures, read_table

# rows of the table, by the cell each instance is of
GROUPS = [
    ("refbuf", "reference receiver"),
    ("bias", "bias"),
    ("idac", "DAC"),
    ("ring", "ring"),
    ("pulsegen", "pulse generator"),
    ("injector", "injector"),
    ("phasebuf", "phase buffers"),
    ("outbuf", "tap buffers"),
    ("divider", "divider"),
    ("spd", "detector"),
]

# largest difference of the meters' sum from the supplies, and from the loop bench's power
SUPPLY_TOLERANCE = 0.01
LOOP_TOLERANCE = 0.02


def parse_instance(item):
    """NAME:CELL of one instance."""
    name, _, cell = item.partition(":")
    if not name or not cell or ":" in cell:
        raise MeasurementError(f"unreadable instance {item}")
    return name, cell


# the loop bench's first quiet period, where its power window starts
QUIET_FROM = inspect.signature(loop.step_run_figures).parameters["quiet_from"].default


def power_window(table, vdd, ratio, reference, first_step, stop):
    """Start and end of the loop bench's power window, from its first quiet period to
    the step run's first step, in a run that must have reached stop and must hold
    ratio clock cycles in each period of the window."""
    periods = first_step - QUIET_FROM
    edges, lock = loop.run_lock(table, vdd, ratio, stop, window=periods)
    counts = lock["counts"][QUIET_FROM:first_step]
    if periods < 1 or len(counts) < periods or np.any(counts != ratio):
        raise MeasurementError(f"clock cycles {list(counts)} in the power window, {ratio} in each needed")
    start = edges[QUIET_FROM]
    return start, start + periods / reference


def window_power(table, supply, ring_supply, vdd, ratio, reference, first_step, stop):
    """Power in W drawn through two supply currents over the loop bench's power window."""
    start, end = power_window(table, vdd, ratio, reference, first_step, stop)
    return (average_power(table["time"], supply, vdd, start, end)
            + average_power(table["time"], ring_supply, vdd, start, end))


def block_powers(table, names, vdd, ratio, reference, first_step, stop):
    """{instance: W} from the meters, whose current is positive into the block. A
    meter that reads no current or a negative mean is wired the wrong way round or
    not at all."""
    powers = {}
    idle = np.zeros(len(table["time"]))
    for name in names:
        # negated, as the loop bench's supplies read current out of their positive terminal
        power = window_power(table, -table[name], idle, vdd, ratio, reference, first_step, stop)
        if not power > 0:
            raise MeasurementError(f"the meter of {name} reads {power * 1e3:.4g} mW")
        powers[name] = power
    return powers


def group_rows(meters, unmetered, powers):
    """Rows (label, instances, W or None) in the order of GROUPS, None for a group
    without a supply pin. Every group must have an instance, and every instance a group."""
    cells = dict(GROUPS)
    names = [name for name, _ in meters + unmetered]
    if len(set(names)) != len(names):
        raise MeasurementError(f"an instance is named twice in {names}")
    for name, cell in meters + unmetered:
        if cell not in cells:
            raise MeasurementError(f"instance {name} is of {cell}, which no row of the table holds")
    rows = []
    for cell, label in GROUPS:
        metered = [name for name, of in meters if of == cell]
        bare = [name for name, of in unmetered if of == cell]
        if metered and bare:
            raise MeasurementError(f"some instances of {cell} have a supply pin and some do not")
        if not metered and not bare:
            raise MeasurementError(f"no instance of {cell}")
        total = sum(powers[name] for name in metered) if metered else None
        rows.append((label, len(metered) + len(bare), total))
    return rows


def differences(meters, supplies, deck, loop_power):
    """Relative differences of the meters' sum from the metered deck's supplies, from
    the loop bench's deck's supplies and from its power figure, all in W."""
    return {
        "meters_vs_supplies_pct": 100 * (meters / supplies - 1),
        "meters_vs_deck_pct": 100 * (meters / deck - 1),
        "meters_vs_loop_pct": 100 * (meters / loop_power - 1),
    }


def failures(figures):
    """The differences that exceed their tolerance."""
    limits = {
        "meters_vs_supplies_pct": SUPPLY_TOLERANCE,
        "meters_vs_deck_pct": SUPPLY_TOLERANCE,
        "meters_vs_loop_pct": LOOP_TOLERANCE,
    }
    return [f"{key} = {figures[key]:.3g}, more than {100 * limit:g} %"
            for key, limit in limits.items() if not abs(figures[key]) <= 100 * limit]


def supply_power(table, vdd, ratio, reference, first_step, stop):
    return window_power(table, table["supply"], table["ring_supply"], vdd, ratio, reference, first_step, stop)


def table_text(rows, total):
    lines = ["| block | instances | power (mW) | share (%) |", "|---|---|---|---|"]
    for label, count, power in rows:
        if power is None:
            lines.append(f"| {label} | {count} | no supply pin | |")
        else:
            lines.append(f"| {label} | {count} | {1e3 * power:.4f} | {100 * power / total:.1f} |")
    lines.append(f"| sum | {sum(count for _, count, _ in rows)} | {1e3 * total:.4f} | 100.0 |")
    return "\n".join(lines) + "\n"


def measure(options):
    meters = [parse_instance(item) for item in options.meter]
    unmetered = [parse_instance(item) for item in options.unmetered]
    if not meters:
        raise MeasurementError("no meters")
    names = [name for name, _ in meters]
    table = read_table(options.meters, ["ref", "ph0", "supply", "ring_supply"] + names)
    window = (options.vdd, options.ratio, options.reference, options.first_step, options.stop)
    powers = block_powers(table, names, *window)
    rows = group_rows(meters, unmetered, powers)
    total = sum(powers.values())

    deck = read_table(options.deck, loop.COLUMNS)
    figures = {
        "meters_mw": 1e3 * total,
        "supplies_mw": 1e3 * supply_power(table, *window),
        "deck_mw": 1e3 * supply_power(deck, *window),
        "loop_power_mw": options.loop_power_mw,
    }
    figures.update(differences(figures["meters_mw"], figures["supplies_mw"], figures["deck_mw"],
                               figures["loop_power_mw"]))
    return rows, total, figures


def parse_arguments(arguments=None):
    parser = argparse.ArgumentParser(description="power of each block of the ilcm from its supply meters")
    parser.add_argument("--meters", required=True,
                        help="wrdata file of v(ref) v(ph0) i(vdd) i(vring) and then each meter's current")
    parser.add_argument("--meter", action="append", default=[], help="NAME:CELL of a metered instance, in column order")
    parser.add_argument("--unmetered", action="append", default=[], help="NAME:CELL of an instance without a supply pin")
    parser.add_argument("--deck", required=True, help="the loop bench's wrdata file of the same run, without meters")
    parser.add_argument("--loop-power-mw", type=float, required=True, help="the loop bench's power_mw")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True, help="the run's stop time, s")
    parser.add_argument("--first-step", type=int, required=True,
                        help="reference edge of the run's first step, where the power window ends")
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--reference", type=float, default=250e6)
    return parser.parse_args(arguments)


def main(arguments=None):
    rows, total, figures = measure(parse_arguments(arguments))
    sys.stdout.write(table_text(rows, total))
    print_figures(figures)
    failed = failures(figures)
    if failed:
        raise MeasurementError(", ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"power: {error}")
