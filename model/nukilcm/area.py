import glob
import os
import re
import sys

from nukilcm.waveform import MeasurementError

# footprint of a device of one finger: its fins at the 27 nm fin pitch, across its gate and
# one contact on either side at the 54 nm gate pitch, before wells and routing
FIN_PITCH = 27e-9
CONTACT = 33e-9
# no capacitor device on this kit, so a filter capacitor is taken as a gate capacitor
CAPACITOR_DENSITY = 10e-15 / 1e-12

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise MeasurementError(f"unreadable value {text}")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def joined(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_cells(folder):
    """{subcircuit: {"devices": [(nfin, length)], "capacitors": [farads], "instances": [cell]}}
    from every .sp file of a folder. Wire loads (capacitors named Cw) are routes, not devices."""
    cells = {}
    paths = sorted(glob.glob(os.path.join(folder, "*.sp")))
    if not paths:
        raise MeasurementError(f"no cells in {folder}")
    for path in paths:
        with open(path) as stream:
            lines = joined(stream.read())
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = cells.setdefault(words[1], {"devices": [], "capacitors": [], "instances": []})
            elif keyword == ".ends":
                current = None
            elif current is None:
                continue
            elif keyword[0] == "n":
                settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
                if "nfin" not in settings or "l" not in settings:
                    raise MeasurementError(f"{path}: device without nfin or l: {line}")
                current["devices"].append((int(settings["nfin"]), number(settings["l"])))
            elif keyword[0] == "c" and not keyword.startswith("cw"):
                match = re.match(r"\{?([0-9.]+(?:e[-+]?\d+)?(?:meg|[fpnumk])?)", words[3].lower())
                if not match:
                    raise MeasurementError(f"{path}: unreadable capacitor {line}")
                current["capacitors"].append(number(match.group(1)))
            elif keyword[0] == "x":
                current["instances"].append(words[-1])
    return cells


def device_area(nfin, length):
    return nfin * FIN_PITCH * 2 * (length + CONTACT)


def totals(cells, name):
    """Device footprint and capacitance of one subcircuit with everything below it."""
    if name not in cells:
        raise MeasurementError(f"no subcircuit {name}")
    cell = cells[name]
    devices = sum(device_area(nfin, length) for nfin, length in cell["devices"])
    capacitance = sum(cell["capacitors"])
    for child in cell["instances"]:
        below = totals(cells, child)
        devices += below[0]
        capacitance += below[1]
    return devices, capacitance


def blocks(cells, top):
    """Rows (block, count, device um2, capacitance pF, capacitor um2) for the top's instances."""
    counts = {}
    for child in cells[top]["instances"]:
        counts[child] = counts.get(child, 0) + 1
    rows = []
    for child, count in counts.items():
        devices, capacitance = totals(cells, child)
        rows.append((child, count, count * devices * 1e12, count * capacitance * 1e12,
                     count * capacitance / CAPACITOR_DENSITY * 1e12))
    return rows


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m nukilcm.area CELL_FOLDER TOP", file=sys.stderr)
        return 2
    try:
        cells = read_cells(arguments[0])
        if arguments[1] not in cells:
            raise MeasurementError(f"no subcircuit {arguments[1]}")
        rows = blocks(cells, arguments[1])
    except (MeasurementError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("| block | instances | devices (um2) | capacitors (pF) | capacitors (um2) |")
    print("|---|---|---|---|---|")
    for name, count, devices, capacitance, capacitor_area in rows:
        print(f"| {name} | {count} | {devices:.1f} | {capacitance:.2f} | {capacitor_area:.0f} |")
    print(f"| total | | {sum(r[2] for r in rows):.1f} | {sum(r[3] for r in rows):.2f} | {sum(r[4] for r in rows):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
