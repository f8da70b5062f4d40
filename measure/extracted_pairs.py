"""Extracted wiring capacitance of each differential net against its twin."""

import argparse
import re
import sys
from collections import defaultdict

from .waveform import MeasureError, read_text

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
# Magic's names for nets that carry no label
UNNAMED = re.compile(r"^(net_[0-9n_]+|.*#.*)$")

RELATIVE = 0.10
ABSOLUTE_FF = 1.0


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def read_netlist(path):
    """Wiring capacitances by net pair (F), resistor terminals and every net of a flat extracted netlist."""
    lines = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))

    capacitances = defaultdict(float)
    resistors = []
    nets = set()
    subcircuits = 0
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
        elif head.startswith("."):
            continue
        elif head[0] == "c":
            if len(words) < 4:
                raise MeasureError(f"{path}:{number}: a capacitor needs two nets and a value: {line}")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {words[3]} is not a capacitance") from None
            if value < 0:
                raise MeasureError(f"{path}:{number}: negative capacitance {words[3]}")
            nets.update(words[1:3])
            if words[1] != words[2]:
                capacitances[frozenset(words[1:3])] += value
        elif head[0] == "r":
            if len(words) < 4:
                raise MeasureError(f"{path}:{number}: a resistor needs two nets and a value: {line}")
            resistors.append((words[1], words[2]))
            nets.update(words[1:3])
        elif head[0] == "x":
            models = [index for index, word in enumerate(words) if "=" not in word and index > 0]
            if len(models) < 3:
                raise MeasureError(f"{path}:{number}: a device needs nets and a model: {line}")
            model = words[models[-1]]
            nets.update(words[index] for index in models[:-1])
            if "__res_" in model:
                resistors.append((words[1], words[2]))
        elif head[0] in "md":
            nets.update(words[1:5] if head[0] == "m" else words[1:3])
        else:
            raise MeasureError(f"{path}:{number}: unknown element: {line}")
    if subcircuits != 1:
        raise MeasureError(f"{path} holds {subcircuits} subcircuits, not one flat cell")
    if not capacitances:
        raise MeasureError(f"{path} holds no wiring capacitance")
    return dict(capacitances), resistors, nets


def find_twins(nets, resistors, pairs, alone=()):
    """Twin and side (+1 for the p member, -1 for the n member, 0 for a net of its own) of every net.

    Names ending in _p and _n are twins, and so are the given pairs. A net that Magic left without
    a name is the twin of the node at the same place in the other resistor string."""
    twin, side = {}, {}
    given = {}
    for net in alone:
        if net not in nets:
            raise MeasureError(f"{net} is named as a net of its own, but the netlist does not hold it")
        given[net] = (net, 0)
    for first, second in pairs:
        for name in (first, second):
            if name not in nets:
                raise MeasureError(f"the pair {first} {second} names {name}, which the netlist does not hold")
            if name in given:
                raise MeasureError(f"{name} is in two pairs")
        given[first], given[second] = (second, 1), (first, -1)

    for net in nets:
        if net in given:
            twin[net], side[net] = given[net]
        elif re.search(r"_[pn]$", net):
            other = net[:-1] + ("n" if net.endswith("p") else "p")
            if other not in nets:
                raise MeasureError(f"{net} has no twin {other} in the netlist")
            twin[net], side[net] = other, 1 if net.endswith("p") else -1
        elif not UNNAMED.match(net):
            twin[net], side[net] = net, 0

    neighbours = defaultdict(set)
    for a, b in resistors:
        if a != b:
            neighbours[a].add(b)
            neighbours[b].add(a)

    # walk the two strings of every twin pair together
    changed = True
    while changed:
        changed = False
        for net in list(twin):
            other = twin[net]
            if other == net:
                continue
            ahead = [n for n in neighbours[net] if n not in twin and UNNAMED.match(n)]
            beside = [n for n in neighbours[other] if n not in twin and UNNAMED.match(n)]
            if len(ahead) == 1 and len(beside) == 1:
                a, b = ahead[0], beside[0]
                twin[a], twin[b] = b, a
                side[a], side[b] = (0, 0) if a == b else (side[net], side[other])
                changed = True

    lost = sorted(net for net in nets if net not in twin)
    if lost:
        raise MeasureError(f"no twin found for {len(lost)} unnamed nets: {' '.join(lost[:8])}")
    return twin, side


def net_table(capacitances, twin, side, ground):
    totals = defaultdict(float)
    for pair, value in capacitances.items():
        for net in pair:
            totals[net] += value
    rows = []
    for net in sorted(twin):
        if side[net] != 1:
            continue
        other = twin[net]
        rows.append({
            "net": net, "twin": other,
            "ground": capacitances.get(frozenset((net, ground)), 0.0),
            "twin_ground": capacitances.get(frozenset((other, ground)), 0.0),
            "total": totals[net], "twin_total": totals[other],
        })
    return rows


def meets(value, other):
    difference = abs(value - other)
    return difference <= ABSOLUTE_FF * 1e-15 or difference <= RELATIVE * max(value, other)


def leading_side(nets, side):
    return next((side[net] for net in nets if side[net] != 0), 0)


def coupling_table(capacitances, twin, side, ground):
    """Every coupling between two nets against the coupling of their twins, largest difference first."""
    seen, rows = set(), []
    for pair in capacitances:
        a, b = sorted(pair)
        if ground in pair:
            continue
        mirrored = frozenset((twin[a], twin[b]))
        if mirrored == pair or pair in seen:
            continue
        seen.update((pair, mirrored))
        # the p member leads
        a, b = min((sorted(pair), sorted((twin[a], twin[b]))), key=lambda nets: -leading_side(nets, side))
        value = capacitances.get(frozenset((a, b)), 0.0)
        other = capacitances.get(frozenset((twin[a], twin[b])), 0.0)
        rows.append({"a": a, "b": b, "value": value, "twin_a": twin[a], "twin_b": twin[b], "twin_value": other})
    rows.sort(key=lambda row: (-abs(row["value"] - row["twin_value"]), row["a"], row["b"]))
    return rows


def fmt(value):
    return f"{value * 1e15:.2f}"


def report(path, twin, side, nets_rows, coupling_rows, ground, floor_ff):
    lines = [f"Extracted wiring capacitance of {path}, in fF (devices' own capacitance not included)."]
    strings = sorted(net for net in twin if UNNAMED.match(net) and side[net] == 1)
    if strings:
        lines.append("Unnamed resistor-string nodes, paired by their place in the string: "
                     + ", ".join(f"{net}/{twin[net]}" for net in strings))
    lines += ["", f"Net totals (to {ground} and over every coupling)",
              f"{'net':<24} {'twin':<24} {'to ' + ground:>9} {'twin':>9} {'total':>9} {'twin':>9}"]
    for row in nets_rows:
        lines.append(f"{row['net']:<24} {row['twin']:<24} {fmt(row['ground']):>9} {fmt(row['twin_ground']):>9} "
                     f"{fmt(row['total']):>9} {fmt(row['twin_total']):>9}")

    shown = [row for row in coupling_rows if max(row["value"], row["twin_value"]) >= floor_ff * 1e-15]
    lines += ["", f"Couplings against their twins ({len(shown)} of {len(coupling_rows)}, those of {floor_ff:g} fF "
              f"or more), largest difference first. A pair is met within {RELATIVE:.0%} or {ABSOLUTE_FF:g} fF.",
              f"{'net':<24} {'other':<24} {'C':>8}   {'twin':<24} {'twin other':<24} {'C':>8} {'diff':>8}  met"]
    for row in shown:
        lines.append(f"{row['a']:<24} {row['b']:<24} {fmt(row['value']):>8}   {row['twin_a']:<24} "
                     f"{row['twin_b']:<24} {fmt(row['twin_value']):>8} {fmt(row['value'] - row['twin_value']):>8}  "
                     f"{'yes' if meets(row['value'], row['twin_value']) else 'no'}")

    missed = [row for row in coupling_rows if not meets(row["value"], row["twin_value"])]
    ground_missed = [row for row in nets_rows if not meets(row["ground"], row["twin_ground"])]
    lines.append("")
    if coupling_rows:
        worst = coupling_rows[0]
        lines.append(f"Worst coupling pair: {worst['a']} to {worst['b']} {fmt(worst['value'])} fF against "
                     f"{worst['twin_a']} to {worst['twin_b']} {fmt(worst['twin_value'])} fF")
    lines.append(f"Coupling pairs missed: {len(missed)} of {len(coupling_rows)}; "
                 f"ground pairs missed: {len(ground_missed)} of {len(nets_rows)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.extracted_pairs", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--ground", required=True, help="the net that the totals are taken to")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("P", "N"),
                        help="two nets that are twins without _p and _n names")
    parser.add_argument("--alone", action="append", default=[], metavar="NET",
                        help="a net whose name ends in _p or _n but which has no twin")
    parser.add_argument("--floor-ff", type=float, default=0.1, help="smallest coupling printed")
    args = parser.parse_args(argv)
    try:
        capacitances, resistors, nets = read_netlist(args.netlist)
        if args.ground not in nets:
            raise MeasureError(f"the netlist has no net {args.ground}")
        twin, side = find_twins(nets, resistors, args.pair, args.alone)
        if twin[args.ground] != args.ground:
            raise MeasureError(f"the ground {args.ground} has a twin")
        print(report(args.netlist, twin, side, net_table(capacitances, twin, side, args.ground),
                     coupling_table(capacitances, twin, side, args.ground), args.ground, args.floor_ff))
    except MeasureError as error:
        print(f"error: extracted_pairs: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
