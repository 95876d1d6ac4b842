import sys

from nukilcm.waveform import MeasurementError, print_figures, tuning_figures


def read_tuning_log(path):
    """Tuning table from the ring bench's log lines 'tune BAND CODE FREQUENCY'."""
    table = {}
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for line in lines:
        words = line.split()
        if not words or words[0] != "tune":
            continue
        try:
            band, code, frequency = int(words[1]), int(words[2]), float(words[3])
        except (IndexError, ValueError) as error:
            raise MeasurementError(f"unreadable tuning line: {line}") from error
        if (band, code) in table:
            raise MeasurementError(f"band {band} code {code} measured twice")
        table[(band, code)] = frequency
    return table


def nearest_band(table, target, code=32):
    """The band whose frequency at code lies nearest the target."""
    bands = [band for band, measured_code in table if measured_code == code]
    if not bands:
        raise MeasurementError(f"no band measured at code {code}")
    return min(bands, key=lambda band: abs(table[(band, code)] - target))


def preset_code(table, band, target):
    """DAC code for the target in one band, interpolated between codes 0 and 63
    and clamped to them."""
    try:
        low, high = table[(band, 0)], table[(band, 63)]
    except KeyError as error:
        raise MeasurementError(f"band {band} lacks code 0 or 63") from error
    if not high > low > 0:
        raise MeasurementError(f"band {band} does not rise with the code")
    return min(63, max(0, round(63 * (target - low) / (high - low))))


def nearest_code(table, band, target):
    """Of the codes measured in one band, the one whose frequency lies nearest the target."""
    codes = [code for measured_band, code in table if measured_band == band]
    if not codes:
        raise MeasurementError(f"no code measured in band {band}")
    return min(codes, key=lambda code: abs(table[(band, code)] - target))


def main(arguments):
    if len(arguments) == 1:
        print_figures(tuning_figures(read_tuning_log(arguments[0])))
    elif len(arguments) == 3 and arguments[0] == "band":
        print(nearest_band(read_tuning_log(arguments[1]), float(arguments[2])))
    elif len(arguments) == 4 and arguments[0] == "code":
        table = read_tuning_log(arguments[1])
        print(preset_code(table, int(arguments[2]), float(arguments[3])))
    elif len(arguments) == 4 and arguments[0] == "nearest":
        table = read_tuning_log(arguments[1])
        print(nearest_code(table, int(arguments[2]), float(arguments[3])))
    else:
        raise SystemExit("usage: python3 -m nukilcm.tuning LOG | band LOG TARGET | code LOG BAND TARGET | nearest LOG BAND TARGET")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        raise SystemExit(f"tuning: {error}")
