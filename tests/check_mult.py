#!/usr/bin/env python3
"""Every multi-unit kit device carries `mult` equal to its `m` (a review of the first cut, F2).

    python3 tests/check_mult.py FILE.spice [FILE.spice ...]

The kit scales a device's mismatch by 1/sqrt(l w mult), and mult defaults to 1: a device
written with m = 16 alone mismatches like one finger. Reads each SPICE file (continuation
lines joined, comments dropped), takes every instance whose model is a kit device
(sky130_fd_pr__...), and fails (exit 1) on one whose m is above 1 without an equal mult,
or whose m or mult is not a plain number. Prints the count of instances read and of
multi-unit ones; a file with no kit instance at all is an error, so a wrong path or an
unread format never passes.
"""
import re
import sys

KIT = re.compile(r"^sky130_fd_pr__\w+$", re.I)


def instances(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        tok = line.split()
        if not tok[0].lower().startswith("x"):
            continue
        names = [t for t in tok[1:] if "=" not in t]
        if names and KIT.match(names[-1]):
            params = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
            yield tok[0], params


def main():
    if len(sys.argv) < 2:
        print("check_mult.py: error: name the SPICE files")
        return 1
    bad = 0
    for path in sys.argv[1:]:
        with open(path) as fh:
            found = list(instances(fh.read()))
        if not found:
            print(f"check_mult.py: error: {path}: no kit device instance read")
            bad += 1
            continue
        multi = 0
        for name, p in found:
            m, mult = p.get("m", "1"), p.get("mult", "1")
            try:
                m_v, mult_v = float(m), float(mult)
            except ValueError:
                print(f"check_mult.py: {path}: {name}: m={m} mult={mult} is not a plain number")
                bad += 1
                continue
            if m_v > 1:
                multi += 1
            if m_v != mult_v:
                print(f"check_mult.py: {path}: {name}: m={m} but mult={mult}")
                bad += 1
        print(f"check_mult.py: {path}: {len(found)} kit instances, {multi} multi-unit")
    print(f"check_mult.py: {'FAIL' if bad else 'PASS'} ({bad} faults)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
