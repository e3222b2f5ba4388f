#!/usr/bin/env python3
"""Run files and the code-sequence comparison for lock_fsm in d_cosim."""

import argparse
import re
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

STIMULUS_KEYS = ("n", "tref", "cycles", "tau", "slope", "offset", "lock1", "lock2", "move",
                 "rst", "pd1_on", "pd1_off", "pd2_on", "pd2_off", "pd3_on", "pd3_off",
                 "pre_on", "pre_off", "preload")
TIMES = ("move", "rst", "pd1_on", "pd1_off", "pd2_on", "pd2_off", "pd3_on", "pd3_off",
         "pre_on", "pre_off")
INPUTS = ("clk", "rst_n", "pd", "early", "slow", "preload_en", "preload_code")
OUTPUTS = ("code", "locked")


class CosimError(Exception):
    pass


def read_stimulus(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise CosimError(f"{path}:{number}: cannot read '{line}'")
        key, text = match.groups()
        if key not in STIMULUS_KEYS:
            raise CosimError(f"{path}:{number}: unknown key {key}")
        try:
            values[key] = float(text)
        except ValueError:
            raise CosimError(f"{path}:{number}: {key} is not a number") from None
    missing = [key for key in STIMULUS_KEYS if key not in values]
    if missing:
        raise CosimError(f"{path}: missing {', '.join(missing)}")
    for key in ("n", "cycles", "preload"):
        if values[key] != int(values[key]):
            raise CosimError(f"{path}: {key} must be whole")
        values[key] = int(values[key])
    if not 0 <= values["preload"] < 2 ** values["n"]:
        raise CosimError(f"{path}: preload does not fit in {values['n']} bits")
    return values


def read_ports(header):
    """Ports of a verilated model, in the order of vlnggen's inputs.h or outputs.h."""
    ports = []
    for line in Path(header).read_text().splitlines():
        match = re.fullmatch(r"VL_DATA\((\d+),(\w+),(\d+),(\d+)\)", line.strip())
        if match:
            _, name, msb, lsb = match.groups()
            ports.append((name, int(msb), int(lsb)))
    if not ports:
        raise CosimError(f"{header}: no ports")
    return ports


def nodes(ports, expected, prefix):
    names = [name for name, _, _ in ports]
    if sorted(names) != sorted(expected):
        raise CosimError(f"model ports {names}, expected {list(expected)}")
    result = []
    for name, msb, lsb in ports:
        if msb == lsb == 0:
            result.append(name)
        else:
            # ngspice 45 hands d_cosim vector ports msb first
            result.extend(f"{prefix[name]}{bit}" for bit in range(msb, lsb - 1, -1))
    return result


def ports_spice(model_dir, n, preload):
    model_dir = Path(model_dir).resolve()
    library = model_dir / "lock_fsm.so"
    if not library.is_file():
        raise CosimError(f"{library} is missing")
    objects = model_dir / "lock_fsm_obj_dir"
    inputs = nodes(read_ports(objects / "inputs.h"), INPUTS, {"preload_code": "p"})
    outputs = nodes(read_ports(objects / "outputs.h"), OUTPUTS, {"code": "c"})
    if sum(1 for node in outputs if re.fullmatch(r"c\d+", node)) != n:
        raise CosimError(f"model code width differs from n = {n}")

    bits = list(range(n - 1, -1, -1))
    lines = [
        f".model fsm d_cosim simulation=\"{library}\" delay=1e-9",
        f"acosim [{' '.join(inputs)}] [{' '.join(outputs)}] fsm",
        "",
    ]
    lines += [f"vp{bit} p{bit}_a 0 {(preload >> bit) & 1}" for bit in bits]
    lines.append(f"apreload [{' '.join(f'p{bit}_a' for bit in bits)}] "
                 f"[{' '.join(f'p{bit}' for bit in bits)}] adc")
    lines.append("")
    lines += [f"aretime{bit} c{bit} clk NULL NULL q{bit} q{bit}_n dff" for bit in bits]
    lines.append(f"adac [{' '.join(f'c{bit}' for bit in bits)} locked] "
                 f"[{' '.join(f'c{bit}_a' for bit in bits)} locked_a] dac")
    lines.append(f"aretimed [{' '.join(f'q{bit}' for bit in bits)}] "
                 f"[{' '.join(f'q{bit}_a' for bit in bits)}] dac")
    lines.append("bcode code_a 0 v = " + " + ".join(f"v(c{bit}_a) * {1 << bit}" for bit in bits))
    lines.append("bretimed retimed_a 0 v = " + " + ".join(f"v(q{bit}_a) * {1 << bit}" for bit in bits))
    return "\n".join(lines) + "\n"


def params_spice(stimulus):
    tref = stimulus["tref"]
    lines = [f".param tref={tref:.6e}",
             f".param t_stop={(stimulus['cycles'] + 1) * tref:.6e}",
             f".param tau={stimulus['tau']}",
             f".param slope={stimulus['slope']}",
             f".param offset={stimulus['offset']}",
             f".param lock1={stimulus['lock1']}",
             f".param lock2={stimulus['lock2']}"]
    lines += [f".param t_{key}={stimulus[key] * tref:.9e}" for key in TIMES]
    return "\n".join(lines) + "\n"


def write_deck(run_dir, stimulus_path, model_dir):
    stimulus = read_stimulus(stimulus_path)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "params.spice").write_text(params_spice(stimulus))
    (run_dir / "ports.spice").write_text(ports_spice(model_dir, stimulus["n"], stimulus["preload"]))
    shutil.copy(HERE / "lock_cosim.cir", run_dir / "lock_cosim.cir")


# the deck's own event delays: the dac sees a code one period and about 3 ps
# after its edge, and the detector samples about 1.5 ps after the falling edge
DAC_DELAY = 3e-12
SAMPLE_DELAY = 1.5e-12
VARIANTS = {"nominal": (0.0, 0.0), "early": (-2e-12, -1e-12), "late": (2e-12, 2e-12)}


def icarus_args(stimulus_path, variant, out):
    stimulus = read_stimulus(stimulus_path)
    tref = stimulus["tref"]
    dac_shift, sample_shift = VARIANTS[variant]
    latency = 1.0 + (DAC_DELAY + dac_shift) / tref
    sample_delay = (SAMPLE_DELAY + sample_shift) / tref
    args = [f"+out={out}", f"+latency={latency:.6f}", f"+sample_delay={sample_delay:.6f}"]
    args += [f"+{key}={stimulus[key]}" for key in STIMULUS_KEYS if key not in ("n", "tref")]
    return args


def spice_table(path, stimulus_path):
    """Code and locked after every rising edge, from the deck's wrdata file.

    Edge k is at (k + 0.5) tref and its outputs reach the deck at the next
    falling edge, so they are read at (k + 1.25) tref, sample 4k + 5 of the
    quarter-period grid.
    """
    stimulus = read_stimulus(stimulus_path)
    tref = stimulus["tref"]
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CosimError(f"{path}:{number}: not numbers") from None
        if len(values) != 6:
            raise CosimError(f"{path}:{number}: {len(values)} columns, expected 6")
        rows.append(values)

    table = []
    for edge in range(stimulus["cycles"]):
        index = 4 * edge + 5
        if index >= len(rows):
            raise CosimError(f"{path}: ends before edge {edge}")
        time, code, _, locked, _, _ = rows[index]
        if abs(time - (edge + 1.25) * tref) > 1e-3 * tref:
            raise CosimError(f"{path}: sample {index} at {time:.6e} s, expected edge {edge}")
        if abs(code - round(code)) > 0.01 or abs(locked - round(locked)) > 0.01 or \
                round(locked) not in (0, 1):
            raise CosimError(f"{path}: edge {edge}: code {code} locked {locked} between levels")
        table.append((edge, int(round(code)), int(round(locked))))
    return table


def read_table(path):
    table = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise CosimError(f"{path}:{number}: cannot read '{line}'")
        table.append(tuple(int(field) for field in fields))
    for expected, row in enumerate(table):
        if row[0] != expected:
            raise CosimError(f"{path}: edge {row[0]} where {expected} was due")
    return table


def compare(first, second):
    """Differences between two tables of (edge, code, locked), as text lines."""
    if not first or not second:
        return ["a table is empty"]
    differences = []
    for row_a, row_b in zip(first, second):
        if row_a != row_b:
            differences.append(f"edge {row_a[0]}: code {row_a[1]} locked {row_a[2]} "
                               f"against code {row_b[1]} locked {row_b[2]}")
    if len(first) != len(second):
        differences.append(f"{len(first)} edges against {len(second)}")
    return differences


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    deck = commands.add_parser("deck", help="fill a run folder for lock_cosim.cir")
    deck.add_argument("run_dir")
    deck.add_argument("stimulus")
    deck.add_argument("model_dir")

    args_command = commands.add_parser("icarus-args", help="plusargs of tb_cosim for a stimulus")
    args_command.add_argument("stimulus")
    args_command.add_argument("variant", choices=sorted(VARIANTS))
    args_command.add_argument("out")

    table = commands.add_parser("table", help="code table from the deck's wrdata file")
    table.add_argument("wrdata")
    table.add_argument("stimulus")
    table.add_argument("out")

    check = commands.add_parser("compare", help="compare two code tables edge by edge")
    check.add_argument("first")
    check.add_argument("second")

    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            write_deck(args.run_dir, args.stimulus, args.model_dir)
        elif args.command == "icarus-args":
            print(" ".join(icarus_args(args.stimulus, args.variant, args.out)))
        elif args.command == "table":
            rows = spice_table(args.wrdata, args.stimulus)
            Path(args.out).write_text("".join(f"{edge} {code} {locked}\n" for edge, code, locked in rows))
        else:
            differences = compare(read_table(args.first), read_table(args.second))
            for line in differences[:10]:
                print(line)
            if differences:
                print(f"{len(differences)} differences between {args.first} and {args.second}")
                return 1
            print(f"{args.first} and {args.second} agree")
    except (CosimError, OSError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
