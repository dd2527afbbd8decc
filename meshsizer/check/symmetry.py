"""Matched coupling of the net pairs of an extracted cell."""

import argparse
import re
import sys
from pathlib import Path

LIMIT_FF = 0.1
LIMIT_SHARE = 0.02
FLOATING = "(floating)"
FLOATING_OHM = 1e12

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class SymmetryError(RuntimeError):
    pass


def value(text):
    found = NUMBER.match(text)
    if found is None:
        raise ValueError(text)
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def base(node):
    """The schematic net of an extracted node: Magic names the pieces of NET as NET__something."""
    return node.split("__", 1)[0].upper()


def lines(path):
    """(line number, text) of every statement, with continuation lines joined."""
    joined = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if text.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            joined.append((number, text))
    return joined


def read(path):
    """Coupling between every two nets in farads: {(net, net): C}, both orders. Nets that reach ground only
    through a huge resistor (the floating dummies) are lumped into one."""
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"{path}: missing")

    statements = lines(path)
    floating = set()
    for number, text in statements:
        fields = text.split()
        if fields[0][0] in "rR" and len(fields) >= 4 and "0" in fields[1:3]:
            try:
                if value(fields[3]) >= FLOATING_OHM:
                    floating.add(base(fields[2] if fields[1] == "0" else fields[1]))
            except ValueError:
                raise SymmetryError(f"{path}:{number}: cannot read the resistance of {fields[0]}: {text}") from None

    couplings = {}
    for number, text in statements:
        fields = text.split()
        if fields[0][0] not in "cC":
            continue
        try:
            if len(fields) < 4:
                raise ValueError(text)
            farads = value(fields[3])
        except ValueError:
            raise SymmetryError(f"{path}:{number}: cannot read the capacitor {fields[0]}: {text}") from None
        first, second = (FLOATING if base(node) in floating else base(node) for node in fields[1:3])
        if first == second:
            continue
        for key in ((first, second), (second, first)):
            couplings[key] = couplings.get(key, 0.0) + farads
    return couplings


def limit(first, second):
    return max(LIMIT_FF, LIMIT_SHARE * max(abs(first), abs(second)))


def compare(couplings, pairs):
    """Rows (pair, third net, its mirror, first fF, second fF, within limit) for every pair. The first net of
    a pair is compared with its partner against the mirror of each third net, which is the net itself
    unless that net belongs to another pair. The row of the net "total" holds the whole capacitance."""
    mirror = {}
    for first, second in pairs:
        mirror[first], mirror[second] = second, first
    nets = sorted({net for key in couplings for net in key})

    rows = []
    seen = set()
    for first, second in pairs:
        for name in (first, second):
            if name not in nets:
                raise SymmetryError(f"net {name} of the pair {first}/{second} is not in the netlist")
        totals = [sum(farads for (net, _), farads in couplings.items() if net == own) * 1e15
                  for own in (first, second)]
        rows.append(((first, second), "total", "total", *totals, abs(totals[0] - totals[1]) <= limit(*totals)))

        for third in nets:
            other = mirror.get(third, third)
            if {third, other} & {first, second}:
                continue

            # a coupling between two pairs is reported once, under the pair given first
            key = frozenset((frozenset((first, third)), frozenset((second, other))))
            if key in seen:
                continue
            seen.add(key)

            values = (couplings.get((first, third), 0.0) * 1e15, couplings.get((second, other), 0.0) * 1e15)
            if values != (0.0, 0.0):
                rows.append(((first, second), third, other, *values, abs(values[0] - values[1]) <= limit(*values)))
    return rows


def pair(text):
    names = text.upper().split(":")
    if len(names) != 2 or not all(names) or names[0] == names[1]:
        raise argparse.ArgumentTypeError(f"{text!r} is not a pair of two nets such as DP:DN")
    return tuple(names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meshsizer.check.symmetry",
                                     description="compare the couplings of the net pairs of an extracted netlist")
    parser.add_argument("netlist", help="extracted SPICE netlist, such as build/extracted/comp.spice")
    parser.add_argument("pairs", nargs="+", type=pair, help="net pairs such as DP:DN")
    args = parser.parse_args(argv)

    try:
        rows = compare(read(args.netlist), args.pairs)
    except (SymmetryError, OSError, UnicodeDecodeError) as error:
        print(f"symmetry: error: {error}", file=sys.stderr)
        return 2

    print(f"{'pair':<12}{'net':<16}{'first fF':>10}{'second fF':>11}{'diff fF':>10}")
    failed = []
    for (first, second), third, other, one, two, within in rows:
        net = third if third == other else f"{third}/{other}"
        print(f"{first + '/' + second:<12}{net:<16}{one:>10.4f}{two:>11.4f}{abs(one - two):>10.4f}"
              f"{'' if within else '  FAIL'}")
        if not within:
            where = "in total" if third == "total" else f"to {net}"
            failed.append(f"{first}/{second} {where}: {one:.4f} fF against {two:.4f} fF, "
                          f"limit {limit(one, two):.4f} fF")

    for line in failed:
        print(f"symmetry: {line}", file=sys.stderr)
    verdict = f"FAIL, {len(failed)} of {len(rows)} couplings unmatched" if failed else f"PASS, {len(rows)} couplings"
    print(f"symmetry: {verdict} (limit {LIMIT_FF} fF or {LIMIT_SHARE:.0%} of the larger)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
