import math
import os
import re
import sys

RUNS = ("lo", "hi")
NODES = 33
PHASES = 64
NAMES = [f"{rail}{k}" for rail in "pn" for k in range(NODES)] + ["b16p", "b0n"]

# The runs sit about 10 mV either side of the typical lock and the delay bends with VDDL,
# so the straight line through them is trusted at most half their spacing beyond either run.
# A sample whose lock lies further out fails, because its figure would be an extrapolation.
REACH = 0.5

# An edge taken from another period is a whole period (64 LSB) off, while mismatch in the
# tap buffers and sharpeners can put a node a few LSB ahead of the one before it, so a
# node counts as out of order only this many LSB ahead of an earlier node of its rail.
REVERSAL = 8.0

# runs closer than this, in volts, count as one VDDL
SAME_VDDL = 1e-6

KEYWORD = re.compile(r"\s*(edge|vddl|period)", re.IGNORECASE)


class InlError(Exception):
    pass


def number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise InlError(f"{where}: {what} '{text}' is not a finite number")
    return value


def read_log(path):
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise InlError(f"no log at {path}")
    except OSError as error:
        raise InlError(f"cannot read {path}: {error}")

    period = None
    vddl = {}
    edges = {run: {} for run in RUNS}
    for index, line in enumerate(lines, 1):
        if not KEYWORD.match(line):
            continue
        where = f"{path}:{index}"
        words = line.split()
        keys = [word.lower() for word in words]
        if keys[0] == "edge" and len(keys) == 4 and keys[1] in RUNS and keys[2] in NAMES:
            run, name = keys[1], keys[2]
            if name in edges[run]:
                raise InlError(f"{where}: second edge {run} {name}")
            edges[run][name] = number(words[3], f"edge {run} {name}", where)
        elif keys[0] == "vddl" and len(keys) == 3 and keys[1] in RUNS:
            if keys[1] in vddl:
                raise InlError(f"{where}: second vddl for run {keys[1]}")
            vddl[keys[1]] = number(words[2], f"vddl {keys[1]}", where)
        elif keys[0] == "period" and len(keys) == 2:
            if period is not None:
                raise InlError(f"{where}: second period line")
            period = number(words[1], "period", where)
        else:
            raise InlError(f"{where}: cannot parse '{line.strip()}'")

    if period is None:
        raise InlError(f"no period line in {path}")
    if period <= 0:
        raise InlError(f"period {period:g} s in {path} is not positive")
    for run in RUNS:
        if not edges[run] and run not in vddl:
            raise InlError(f"run {run} is missing from {path}")
        if run not in vddl:
            raise InlError(f"no vddl line for run {run} in {path}")
        missing = [name for name in NAMES if name not in edges[run]]
        if missing:
            shown = " ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
            raise InlError(f"run {run} in {path} lacks {len(missing)} edges: {shown}")
    return period, vddl, edges


def check_order(times, lsb, what):
    # Each node is held against the latest before it on its rail, so that an edge taken
    # from another period shows even where its neighbours are out of order too.
    for rail in "pn":
        latest = times[f"{rail}0"]
        for k in range(1, NODES):
            time = times[f"{rail}{k}"]
            if time < latest - REVERSAL * lsb:
                raise InlError(f"{what}: {rail}{k} comes {(latest - time) / lsb:.2f} LSB before an "
                               f"earlier node of its rail, which suggests an edge of another period")
            latest = max(latest, time)


def find_lock(vddl, edges):
    low, high = vddl["lo"], vddl["hi"]
    if abs(high - low) < SAME_VDDL:
        raise InlError(f"both runs are at vddl = {low:g} V")
    gap = {run: edges[run]["b16p"] - edges[run]["b0n"] for run in RUNS}
    if gap["lo"] == gap["hi"]:
        raise InlError(f"b16p - b0n is {gap['lo']:g} s in both runs, so it has no crossing")
    fraction = gap["lo"] / (gap["lo"] - gap["hi"])
    lock = low + fraction * (high - low)
    if not -REACH <= fraction <= 1 + REACH:
        raise InlError(f"b16p - b0n crosses zero at vddl = {lock:.4f} V, more than {REACH:.0%} of the "
                       f"spacing beyond the runs at {low:g} and {high:g} V")
    return fraction, lock


def nonlinearity(times, period):
    lsb = period / PHASES
    phases = [times[f"p{k}"] for k in range(PHASES // 2)] + [times[f"n{k}"] for k in range(PHASES // 2)]
    offsets = [time - c * lsb for c, time in enumerate(phases)]
    mean = math.fsum(offsets) / PHASES
    inl = [(offset - mean) / lsb for offset in offsets]
    closed = phases + [phases[0] + period]
    dnl = [(closed[c + 1] - closed[c]) / lsb - 1 for c in range(PHASES)]
    return inl, dnl


def analyse(path):
    period, vddl, edges = read_log(path)
    lsb = period / PHASES
    for run in RUNS:
        check_order(edges[run], lsb, f"run {run}")
    fraction, lock = find_lock(vddl, edges)

    times = {name: edges["lo"][name] + fraction * (edges["hi"][name] - edges["lo"][name]) for name in NAMES}
    check_order(times, lsb, "at the lock vddl")

    inl, dnl = nonlinearity(times, period)
    worst = max(range(PHASES), key=lambda c: abs(inl[c]))
    return {
        "inl": inl, "dnl": dnl, "worst": worst, "lock_vddl": lock, "fraction": fraction, "times": times,
        "inl_max_lsb": abs(inl[worst]), "dnl_max_lsb": max(abs(value) for value in dnl),
    }


def main(arguments):
    if len(arguments) == 1:
        path = arguments[0]
    elif not arguments and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("usage: inl.py [LOG], or with SIGNOFF_DIR set and no argument", file=sys.stderr)
        return 2
    try:
        result = analyse(path)
    except InlError as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    print(f"inl_max_lsb = {result['inl_max_lsb']:.6g}")
    print(f"inl_worst_phase = {result['worst']}")
    print(f"dnl_max_lsb = {result['dnl_max_lsb']:.6g}")
    print(f"lock_vddl = {result['lock_vddl']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
