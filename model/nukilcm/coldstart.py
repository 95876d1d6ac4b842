import argparse
import ctypes
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from nukilcm.phase_domain import (REFERENCE_PERIOD, CorrectionCurve, ModelError, Ring, TuningTable)

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build" / "logic" / "lib" / "libilcm.so"
HARNESS = ROOT / "bench" / "logic" / "harness.cpp"

# harness inputs
CLK_REF, DIV, RST_N, EARLY, LATE, REG_WE, REG_ADDR, REG_WDATA = range(8)

# registers
CTRL, BAND_OVR, CODE_OVR, STATUS, BAND, CODE = range(6)
RATIO_FIELD = {14: 0, 16: 1, 18: 2}
STATES = ("BIAS", "RANGE", "BAND", "CODE", "INJECT", "TRACK", "HOP", "HOLD")

MAX_EDGES = 16


class LogicError(RuntimeError):
    pass


def _sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [HARNESS]


def build(library=LIBRARY):
    """Verilate the whole logic with the harness into a shared library, unless it is newer than its sources."""
    sources = _sources()
    if library.exists() and all(library.stat().st_mtime >= source.stat().st_mtime for source in sources):
        return library
    for tool in ("verilator", "g++"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} not found")
    library.parent.mkdir(parents=True, exist_ok=True)
    # build aside and rename, so that parallel runs never load a half-written library
    with tempfile.TemporaryDirectory(dir=library.parent) as work:
        work = Path(work)
        objects = work / "obj"
        root = subprocess.run(["verilator", "--getenv", "VERILATOR_ROOT"], capture_output=True, text=True,
                              check=True).stdout.strip()
        commands = [
            ["verilator", "--cc", "--build", "-j", "2", "-O3", "--top-module", "ilcm_ctrl",
             "-CFLAGS", "-fPIC -O2", "--Mdir", str(objects)] + [str(s) for s in sources[:-1]],
            ["g++", "-shared", "-fPIC", "-O2", "-std=c++17", "-I", str(objects), "-I", f"{root}/include",
             "-I", f"{root}/include/vltstd", str(HARNESS), str(objects / "Vilcm_ctrl__ALL.a"),
             str(objects / "libverilated.a"), "-pthread", "-o", str(work / library.name)],
        ]
        for command in commands:
            result = subprocess.run(command, capture_output=True, text=True)
            if result.returncode != 0:
                raise LogicError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
        os.replace(work / library.name, library)
    return library


class Outputs:
    __slots__ = ("word",)

    def __init__(self, word):
        self.word = word

    rdata = property(lambda self: self.word & 0xFF)
    band = property(lambda self: bin((self.word >> 8) & 0x7F).count("1"))
    thermometer = property(lambda self: (self.word >> 8) & 0x7F)
    range_trim = property(lambda self: (self.word >> 15) & 3)
    code = property(lambda self: (self.word >> 17) & 0x3F)
    inj_en = property(lambda self: (self.word >> 23) & 1)
    ratio_field = property(lambda self: (self.word >> 24) & 3)
    div_rst_n = property(lambda self: (self.word >> 26) & 1)
    lock = property(lambda self: (self.word >> 27) & 1)
    lol = property(lambda self: (self.word >> 28) & 1)
    cal_fail = property(lambda self: (self.word >> 29) & 1)


class Logic:
    """The verilated ilcm_ctrl, stepped one reference period at a time."""

    def __init__(self, library=None):
        path = library or build()
        self.library = ctypes.CDLL(str(path))
        self.library.logic_new.restype = ctypes.c_void_p
        self.library.logic_free.argtypes = [ctypes.c_void_p]
        self.library.logic_set.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_int]
        self.library.logic_outputs.argtypes = [ctypes.c_void_p]
        self.library.logic_outputs.restype = ctypes.c_uint32
        self.library.logic_period.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_int,
                                              ctypes.c_int, ctypes.POINTER(ctypes.c_uint32)]
        self.handle = ctypes.c_void_p(self.library.logic_new())
        self.words = (ctypes.c_uint32 * (MAX_EDGES + 1))()
        self.set(REG_ADDR, STATUS)

    def close(self):
        if self.handle:
            self.library.logic_free(self.handle)
            self.handle = None

    def __del__(self):
        self.close()

    def set(self, signal, value):
        self.library.logic_set(self.handle, signal, int(value))

    def outputs(self):
        return Outputs(self.library.logic_outputs(self.handle))

    def period(self, reference, early, late, edges):
        if edges > MAX_EDGES:
            raise LogicError(f"{edges} divider edges in one reference period")
        self.library.logic_period(self.handle, int(reference), int(early), int(late), edges, self.words)
        return self.words


class Loop:
    """The real logic closed around the phase-domain ring, one reference period a step."""

    def __init__(self, table, curve, seed=0, library=None):
        self.ring = Ring(table, curve, seed=seed)
        self.logic = Logic(library)
        self.cycle = 0
        self.reference = True
        self.write_queue = []
        self.outputs = self.logic.outputs()
        self.status_word = 0
        self.words = []
        self.logic.set(RST_N, 0)
        self.logic.set(CLK_REF, 1)
        self.logic.set(CLK_REF, 0)
        self.logic.set(RST_N, 1)
        self.outputs = self.logic.outputs()

    @property
    def time(self):
        return self.cycle * REFERENCE_PERIOD

    def write(self, address, data):
        """Register write on the next reference edge."""
        self.write_queue.append((address, data))

    def status(self):
        """STATUS as last read: lock, lol, cal_fail and the state, one reference edge late."""
        return self.status_word

    def state(self):
        return STATES[(self.status_word >> 3) & 7]

    def step(self):
        outputs = self.outputs
        writing = bool(self.write_queue) and self.reference
        if writing:
            address, data = self.write_queue.pop(0)
            self.logic.set(REG_WE, 1)
            self.logic.set(REG_ADDR, address)
            self.logic.set(REG_WDATA, data)
        ratio = {0: 14, 1: 16, 2: 18}.get(outputs.ratio_field)
        if ratio is None:
            raise LogicError("reserved ratio on r1 r0")
        early, late, edges = self.ring.period(outputs.range_trim, outputs.band, outputs.code, outputs.inj_en,
                                              ratio, outputs.div_rst_n, self.reference)
        words = self.logic.period(self.reference, early, late, len(edges))
        if writing:
            self.logic.set(REG_WE, 0)
            self.logic.set(REG_ADDR, STATUS)
        self.outputs = Outputs(words[0])
        if not writing:
            self.status_word = self.outputs.rdata
        self.words = [words[i] for i in range(1, len(edges) + 1)]
        self.edges = edges
        self.cycle += 1
        return self.outputs

    def run_until(self, condition, limit):
        """Step until condition(loop) holds or limit periods pass; True if it held."""
        for _ in range(limit):
            self.step()
            if condition(self):
                return True
        return False

    def close(self):
        self.logic.close()


def cold_start(table, curve, ratio=16, seed=0, limit_us=40.0, library=None):
    """Cycle of the first lock from reset, cal_fail, and the loop left where it stopped."""
    loop = Loop(table, curve, seed=seed, library=library)
    if ratio != 16:
        loop.write(CTRL, RATIO_FIELD[ratio])
    limit = int(round(limit_us * 1e-6 / REFERENCE_PERIOD))
    locked = loop.run_until(lambda lp: lp.outputs.lock or lp.outputs.cal_fail, limit)
    lock_cycle = loop.cycle - 1 if locked and loop.outputs.lock else None
    return lock_cycle, loop.outputs.cal_fail, loop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nukilcm.coldstart",
                                     description="reset to lock with the real logic around the phase-domain ring")
    parser.add_argument("--tuning", required=True)
    parser.add_argument("--correction", required=True)
    parser.add_argument("--ratio", type=int, choices=sorted(RATIO_FIELD), default=16)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--limit-us", type=float, default=40.0)
    args = parser.parse_args(argv)
    try:
        table = TuningTable.from_json(args.tuning)
        curve = CorrectionCurve.from_json(args.correction)
        lock_cycle, cal_fail, loop = cold_start(table, curve, args.ratio, args.seed, args.limit_us)
    except (ModelError, LogicError) as error:
        print(f"coldstart: {error}", file=sys.stderr)
        return 2
    loop.close()
    lock_us = math.inf if lock_cycle is None else lock_cycle * REFERENCE_PERIOD * 1e6
    print(f"lock_us = {lock_us:.3f}")
    print(f"cal_fail = {cal_fail}")
    if lock_cycle is None:
        print(f"coldstart: no lock within {args.limit_us} us", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
