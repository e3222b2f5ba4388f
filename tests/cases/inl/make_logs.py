PERIOD = 4e-9
LSB = PERIOD / 64
VDDL = {"lo": 1.39, "hi": 1.41}
LOCK = 1.40

# node spacing grows by this fraction for every volt that VDDL is below the lock
SLOPE = 5.0

# p0 after the third rising reference edge, and the lock taps after the nodes they follow
START = 2 * PERIOD + 0.9e-9
DETECTOR = 0.12e-9

NOISE = [
    "Circuit: phase core with mismatch",
    "",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "No. of Data Rows : 5211",
    "p0                  =  2.012500e-09",
    "lock_gap            =  -1.250000e-12",
]


def no_error(phase, vddl):
    return 0.0


def run_edges(vddl, lock=LOCK, error=no_error):
    """Edge times of one run, with error(phase, vddl) in LSB added to each phase.

    The nodes of both rails are spaced as the row delay at this VDDL gives, and the
    lock gap b16p - b0n follows the ideal row, zero at lock.
    """
    spacing = LSB * (1 + SLOPE * (lock - vddl))
    edges = {}
    for rail, start in (("p", START), ("n", START + PERIOD / 2)):
        for k in range(33):
            edges[f"{rail}{k}"] = start + k * spacing
            if k < 32:
                phase = k if rail == "p" else 32 + k
                edges[f"{rail}{k}"] += error(phase, vddl) * LSB
    edges["b0n"] = START + PERIOD / 2 + DETECTOR
    edges["b16p"] = edges["b0n"] + 32 * (spacing - LSB)
    return edges


def log_lines(vddl=VDDL, lock=LOCK, error=no_error, digits=None):
    """The log's lines, with full precision or as echo prints them, to the given digits."""
    def text(value):
        return repr(value) if digits is None else f"{value:.{digits - 1}E}"

    lines = list(NOISE[:4])
    lines.append(f"period {text(PERIOD)}")
    for run, value in vddl.items():
        lines.append(f"vddl {run} {text(value)}")
        lines.append(NOISE[4])
        for name, time in run_edges(value, lock, error).items():
            lines.append(f"edge {run} {name} {text(time)}")
        lines.append(NOISE[5])
    return lines


def write_log(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path
