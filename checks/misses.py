import re
import sys

RESULT = re.compile(r"^(PASS|FAIL) (\S+)")
EXIT = re.compile(r"^exit (\d+)$")


class MissError(Exception):
    pass


def listed(pending, group):
    """The case names that the pending list holds as misses of this group, with reasons."""
    try:
        with open(pending) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MissError(f"cannot read the pending list {pending}: {error}")
    rows = {}
    prefix = f"miss:{group}:"
    for line in lines:
        key, _, reason = line.strip().partition(" ")
        if key.startswith(prefix):
            name = key[len(prefix):]
            if not name or not reason.strip():
                raise MissError(f"{pending}: the row '{line.strip()}' needs a case name and a reason")
            rows[name] = reason.strip()
    return rows


def results(path):
    """PASS and FAIL lines of one driver's output and the driver's exit status."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MissError(f"cannot read {path}: {error}")
    passed, failed, status = set(), set(), None
    for line in lines:
        match = RESULT.match(line)
        if match:
            (passed if match.group(1) == "PASS" else failed).add(match.group(2))
            continue
        match = EXIT.match(line)
        if match:
            if status is not None:
                raise MissError(f"{path}: a second exit line")
            status = int(match.group(1))
    if status is None:
        raise MissError(f"{path}: no exit line, so the driver did not finish")
    if not passed and not failed:
        raise MissError(f"{path}: no PASS or FAIL line")
    if status != 0 and not failed:
        raise MissError(f"{path}: the driver exited with {status} but printed no FAIL line")
    both = passed & failed
    if both:
        raise MissError(f"{path}: {', '.join(sorted(both))} both passed and failed")
    return passed, failed


def judge(pending, group, paths):
    rows = listed(pending, group)
    passed, failed = set(), set()
    for path in paths:
        more_passed, more_failed = results(path)
        passed |= more_passed
        failed |= more_failed
    problems = []
    for name in sorted(failed):
        if name in rows:
            print(f"MISS {name}: {rows[name]}")
        else:
            problems.append(f"FAIL {name} is not listed as miss:{group}:{name}")
    for name in sorted(rows):
        if name in passed:
            problems.append(f"miss:{group}:{name} is listed but the case passes; drop the row")
        elif name not in failed:
            problems.append(f"miss:{group}:{name} is listed but no case of that name ran")
    return problems


def main(arguments):
    if len(arguments) < 3:
        print("usage: misses.py PENDING GROUP RESULTS...", file=sys.stderr)
        return 2
    try:
        problems = judge(arguments[0], arguments[1], arguments[2:])
    except MissError as error:
        print(f"misses: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"misses: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
