import json
import math
import shlex
import sys

from nukilcm.waveform import MeasurementError, print_figures, tuning_figures

RANGES = range(4)
BANDS = range(8)
CODES = range(64)
TABLE_CODES = (0, 32, 63)


def read_log(path):
    """Everything a tuning log holds, from the lines that tune_ring writes:

    'tune_corner NAME', 'tune RANGE BAND CODE FREQUENCY',
    'starve RANGE BAND CODE CURRENT' (the vsn diode's mean current in the run),
    'power RANGE BAND CODE WATTS' (the ring supply's mean power in the run) and
    'supply RANGE BAND CODE SCALE FREQUENCY' (a run with the ring supply scaled).
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    log = {"corner": None, "points": {}, "current": {}, "power": {}, "supply": {}}
    kinds = {"tune": ("points", 1), "starve": ("current", 1), "power": ("power", 1), "supply": ("supply", 2)}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "tune_corner":
            if len(words) != 2 or log["corner"] not in (None, words[1]):
                raise MeasurementError(f"unreadable or second corner line: {line}")
            log["corner"] = words[1]
            continue
        if words[0] not in kinds:
            continue
        key, values = kinds[words[0]]
        try:
            if len(words) != 4 + values:
                raise ValueError
            setting = tuple(int(word) for word in words[1:4])
            numbers = tuple(float(word) for word in words[4:])
        except ValueError as error:
            raise MeasurementError(f"unreadable tuning line: {line}") from error
        check_setting(*setting)
        if not all(math.isfinite(number) and number > 0 for number in numbers):
            raise MeasurementError(f"tuning line without a positive value: {line}")
        if values == 2:
            setting, numbers = setting + numbers[:1], numbers[1:]
        if setting in log[key]:
            raise MeasurementError(f"{words[0]} at {setting} measured twice")
        log[key][setting] = numbers[0]
    if not log["points"]:
        raise MeasurementError(f"{path} holds no tuning line")
    return log


def read_tuning_log(path):
    """Tuning table {(range, band, code): frequency in Hz} of a log."""
    return read_log(path)["points"]


def check_setting(range_, band, code):
    if range_ not in RANGES or band not in BANDS or code not in CODES:
        raise MeasurementError(f"range {range_}, band {band}, code {code} out of bounds")


def check_table(table):
    """Each (range, band) present has all eight bands and codes 0, 32 and 63."""
    ranges = sorted({range_ for range_, _, _ in table})
    if not ranges:
        raise MeasurementError("tuning table is empty")
    for range_ in ranges:
        for band in BANDS:
            for code in TABLE_CODES:
                if (range_, band, code) not in table:
                    raise MeasurementError(f"tuning table lacks range {range_} band {band} code {code}")
    return ranges


def write_table(table, corner, made_by, path):
    check_table(table)
    points = [
        {"range": range_, "band": band, "code": code, "frequency_hz": table[(range_, band, code)]}
        for range_, band, code in sorted(table)
    ]
    with open(path, "w") as stream:
        json.dump({"corner": corner, "made_by": made_by, "points": points}, stream, indent=1)
        stream.write("\n")


def read_table(path):
    """Corner and {(range, band, code): frequency} of a tuning table JSON file."""
    try:
        with open(path) as stream:
            data = json.load(stream)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    try:
        corner, made_by, points = data["corner"], data["made_by"], data["points"]
        table = {}
        for point in points:
            setting = (point["range"], point["band"], point["code"])
            frequency = float(point["frequency_hz"])
            if not all(isinstance(value, int) for value in setting):
                raise ValueError(f"setting {setting} is not integer")
            check_setting(*setting)
            if not math.isfinite(frequency) or frequency <= 0 or setting in table:
                raise ValueError(f"bad or repeated point {point}")
            table[setting] = frequency
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path} is not a tuning table: {error}") from error
    if not isinstance(corner, str) or not isinstance(made_by, str):
        raise MeasurementError(f"{path} lacks its corner or made_by")
    check_table(table)
    return corner, table


def coverage(table, range_):
    """Lowest and highest frequency of one range setting, band 0 code 0 and band 7 code 63."""
    try:
        return table[(range_, 0, 0)], table[(range_, 7, 63)]
    except KeyError as error:
        raise MeasurementError(f"range {range_} lacks band 0 code 0 or band 7 code 63") from error


def nearest_range(table, target):
    """The range whose coverage has its geometric middle nearest the target."""
    ranges = sorted({range_ for range_, band, code in table if (band, code) == (0, 0)})
    if not ranges:
        raise MeasurementError("no range measured at band 0 code 0")

    def distance(range_):
        low, high = coverage(table, range_)
        return abs(math.log(target / math.sqrt(low * high)))

    return min(ranges, key=distance)


def nearest_band(table, range_, target, code=32):
    """The band whose frequency at code lies nearest the target, in one range."""
    bands = [band for r, band, c in table if (r, c) == (range_, code)]
    if not bands:
        raise MeasurementError(f"no band measured at range {range_} code {code}")
    return min(bands, key=lambda band: abs(table[(range_, band, code)] - target))


def preset_code(table, range_, band, target):
    """DAC code for the target in one band, interpolated between codes 0 and 63
    and clamped to them."""
    try:
        low, high = table[(range_, band, 0)], table[(range_, band, 63)]
    except KeyError as error:
        raise MeasurementError(f"range {range_} band {band} lacks code 0 or 63") from error
    if not high > low > 0:
        raise MeasurementError(f"range {range_} band {band} does not rise with the code")
    return min(63, max(0, round(63 * (target - low) / (high - low))))


def nearest_code(table, range_, band, target):
    """Of the codes measured in one band, the one whose frequency lies nearest the target."""
    codes = [code for r, b, code in table if (r, b) == (range_, band)]
    if not codes:
        raise MeasurementError(f"no code measured at range {range_} band {band}")
    return min(codes, key=lambda code: abs(table[(range_, band, code)] - target))


# design steps of the frequency plan, for the first guess of each search only: range
# settings about 1.15 apart, bands about 6 % and the LSB about 0.13 %
RANGE_STEP = 1.15
BAND_STEP = 1.06
CODE_STEP = 1.0013
MIDDLE_CODE = 32


def next_indices(values, target, lowest, highest, step):
    """Settings still to measure before the one nearest the target is known, for a
    frequency that rises with its setting: empty once the measured settings hold an
    adjacent pair either side of the target, or an end setting beyond it. Otherwise
    the one or two unmeasured settings nearest a guess, which interpolates log
    frequency between the two measured settings nearest the target, or steps from
    one by step."""
    if not values:
        raise MeasurementError("no setting measured to start the search from")
    below = [index for index, value in values.items() if value <= target]
    above = [index for index, value in values.items() if value >= target]
    low = max(below) if below else lowest - 1
    high = min(above) if above else highest + 1
    if low > high:
        raise MeasurementError(f"settings {sorted(values)} do not rise with the frequency")
    if low >= high - 1 or (low < lowest and high == lowest) or (high > highest and low == highest):
        return []
    nearest = sorted(values, key=lambda index: abs(math.log(values[index] / target)))[:2]
    if len(nearest) == 2 and values[nearest[0]] != values[nearest[1]]:
        nearer, farther = nearest
        guess = nearer + (farther - nearer) * math.log(target / values[nearer]) / math.log(values[farther] / values[nearer])
    else:
        guess = nearest[0] + math.log(target / values[nearest[0]]) / math.log(step)
    guess = min(high - 1, max(low + 1, guess))
    return sorted({min(high - 1, math.floor(guess)), max(low + 1, math.ceil(guess))})


def range_middles(table):
    """Geometric middle of the coverage of every range with band 0 code 0 and band 7
    code 63 measured."""
    return {
        range_: math.sqrt(table[(range_, 0, 0)] * table[(range_, 7, 63)])
        for range_ in RANGES
        if (range_, 0, 0) in table and (range_, 7, 63) in table
    }


def preset_search(table, target, start_range=1):
    """Next step of the search for the range, band and code nearest the target.

    Returns ("range" | "band" | "near", runs) while runs are still needed, and
    ("preset", (range, band, code, frequency)) once each choice is bracketed by
    adjacent measured settings. The choices are those of nearest_range, nearest_band
    and nearest_code over every setting, since the frequency rises with the range,
    the band and the code."""
    middles = range_middles(table)
    if not middles:
        return "range", [(start_range, 0, 0), (start_range, 7, 63)]
    ranges = next_indices(middles, target, RANGES[0], RANGES[-1], RANGE_STEP)
    if ranges:
        return "range", [(range_, band, code) for range_ in ranges for band, code in ((0, 0), (7, 63))]
    range_ = nearest_range(table, target)
    bands = {band: table[(range_, band, MIDDLE_CODE)] for band in BANDS if (range_, band, MIDDLE_CODE) in table}
    if not bands:
        low, high = coverage(table, range_)
        if not high > low:
            raise MeasurementError(f"range {range_} falls from band 0 code 0 to band 7 code 63")
        guess = len(BANDS) * math.log(target / low) / math.log(high / low) - 0.5
        guess = min(BANDS[-1], max(BANDS[0], guess))
        return "band", [(range_, band, MIDDLE_CODE) for band in sorted({math.floor(guess), math.ceil(guess)})]
    more = next_indices(bands, target, BANDS[0], BANDS[-1], BAND_STEP)
    if more:
        return "band", [(range_, band, MIDDLE_CODE) for band in more]
    band = nearest_band(table, range_, target, MIDDLE_CODE)
    codes = {code: table[(range_, band, code)] for code in CODES if (range_, band, code) in table}
    more = next_indices(codes, target, CODES[0], CODES[-1], CODE_STEP)
    if more:
        return "near", [(range_, band, code) for code in more]
    code = nearest_code(table, range_, band, target)
    return "preset", (range_, band, code, table[(range_, band, code)])


def sensitivity_figures(log, target=4.0e9):
    """d ln f / d ln I between neighbouring codes of the runs with a starving current,
    and d ln f / d ln vdd from the runs with a scaled ring supply at the setting nearest
    the target, with the ring supply's power at that setting."""
    figures = {}
    current = log["current"]
    pairs = {}
    for setting in current:
        if setting in log["points"]:
            pairs.setdefault(setting[:2], []).append(setting)
    slopes = []
    for settings in pairs.values():
        settings.sort()
        for low, high in zip(settings[:-1], settings[1:]):
            change = math.log(current[high] / current[low])
            if change == 0:
                raise MeasurementError(f"equal starving currents at {low} and {high}")
            slopes.append(math.log(log["points"][high] / log["points"][low]) / change)
    if slopes:
        figures["current_sensitivity_min"] = min(slopes)
        figures["current_sensitivity_max"] = max(slopes)
    supply = {}
    for range_, band, code, scale in log["supply"]:
        supply.setdefault((range_, band, code), []).append(scale)
    slopes = []
    for setting, scales in supply.items():
        if len(scales) < 2:
            raise MeasurementError(f"one supply run only at {setting}")
        low, high = min(scales), max(scales)
        slope = math.log(log["supply"][setting + (high,)] / log["supply"][setting + (low,)]) / math.log(high / low)
        slopes.append((abs(log["points"].get(setting, target) - target), slope, setting))
    if slopes:
        _, slope, setting = min(slopes)
        figures["supply_sensitivity"] = slope
        figures["supply_frequency_ghz"] = log["points"].get(setting, math.nan) / 1e9
        if setting in log["power"]:
            figures["supply_power_mw"] = log["power"][setting] * 1e3
    return figures


def main(arguments):
    command, rest = (arguments[0], arguments[1:]) if arguments else ("", [])
    if command == "figures" and len(rest) == 1:
        log = read_log(rest[0])
        print_figures(tuning_figures(log["points"]), sys.stdout)
        print_figures(sensitivity_figures(log), sys.stdout)
    elif command == "sensitivity" and len(rest) == 1:
        print_figures(sensitivity_figures(read_log(rest[0])), sys.stdout)
    elif command == "table" and len(rest) in (2, 4) and (len(rest) == 2 or rest[2] == "--made-by"):
        log = read_log(rest[0])
        if log["corner"] is None:
            raise MeasurementError(f"{rest[0]} has no tune_corner line")
        made_by = rest[3] if len(rest) == 4 else shlex.join(["python3", "-m", "nukilcm.tuning", "table", *rest])
        write_table(log["points"], log["corner"], made_by, rest[1])
    elif command == "range" and len(rest) == 2:
        print(nearest_range(read_tuning_log(rest[0]), float(rest[1])))
    elif command == "band" and len(rest) == 3:
        print(nearest_band(read_tuning_log(rest[0]), int(rest[1]), float(rest[2])))
    elif command == "code" and len(rest) == 4:
        print(preset_code(read_tuning_log(rest[0]), int(rest[1]), int(rest[2]), float(rest[3])))
    elif command == "nearest" and len(rest) == 4:
        table = read_tuning_log(rest[0])
        range_, band = int(rest[1]), int(rest[2])
        code = nearest_code(table, range_, band, float(rest[3]))
        print(code, table[(range_, band, code)])
    elif command == "preset" and rest:
        table = {}
        for path in rest[1:]:
            for setting, value in read_tuning_log(path).items():
                if setting in table:
                    raise MeasurementError(f"{setting} measured twice in the preset's logs")
                table[setting] = value
        stage, result = preset_search(table, float(rest[0]))
        if stage == "preset":
            print("preset", *result)
        else:
            print("stage", stage)
            for run in result:
                print("run", *run)
    else:
        raise SystemExit(
            "usage: python3 -m nukilcm.tuning figures LOG | sensitivity LOG | table LOG OUT.json [--made-by TEXT]"
            " | range LOG TARGET | band LOG RANGE TARGET | code LOG RANGE BAND TARGET"
            " | nearest LOG RANGE BAND TARGET | preset TARGET [LOG ...]"
        )


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        raise SystemExit(f"tuning: {error}")
