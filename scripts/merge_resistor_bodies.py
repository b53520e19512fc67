"""Fold the floating resistor-body nodes of a Magic extraction into the well under each bar."""
import argparse
import sys
from collections import defaultdict

# Magic gives every poly bar a node of its own that only capacitors reach, and signoff ties each
# such node to ground through 1e15 ohm (Rfloat). The bar's capacitance to its well is already in
# the kit's resistor model, lumped at the bar ends, and the floating nodes made each Newton
# iteration about 4.5 times slower here. Each such node is merged into the rail it couples to most,
# which drops that duplicate and keeps every other coupling on the rail.


class NetlistError(Exception):
    pass


def parse(lines):
    """Split a flat subcircuit into its header, device lines and capacitor lines."""
    header = None
    devices = []
    capacitors = []
    ties = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise NetlistError(f"line {number}: a second .subckt")
            header = words
        elif head == ".ends":
            continue
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nodes and a value: {text}")
            try:
                value = float(words[3])
            except ValueError:
                raise NetlistError(f"line {number}: capacitor value {words[3]!r} is not a number")
            capacitors.append((words[0], words[1], words[2], value))
        elif head.startswith("rfloat"):
            if len(words) != 4 or words[2] != "0":
                raise NetlistError(f"line {number}: a floating-node tie goes from one node to 0: {text}")
            ties.append((words[1], line.rstrip("\n")))
        elif head.startswith("x"):
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    break
                nodes.append(word)
            if len(nodes) < 2:
                raise NetlistError(f"line {number}: an instance needs nodes and a model: {text}")
            devices.append((words[0], nodes[:-1], line.rstrip("\n")))
        elif head.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not handled")
        else:
            raise NetlistError(f"line {number}: unexpected line: {text}")
    if header is None:
        raise NetlistError("no .subckt line")
    return header, devices, capacitors, ties


def merge(lines, rails):
    header, devices, capacitors, ties = parse(lines)
    ports = set(header[2:])
    missing = [rail for rail in rails if rail not in ports]
    if missing:
        raise NetlistError(f"rails {missing} are not ports of {header[1]}")
    device_nodes = {node for _, nodes, _ in devices for node in nodes}

    floating = set()
    for _, a, b, _ in capacitors:
        for node in (a, b):
            if node not in device_nodes and node not in ports:
                floating.add(node)

    to_rail = defaultdict(float)
    for _, a, b, value in capacitors:
        if a in floating and b in rails:
            to_rail[a, b] += value
        if b in floating and a in rails:
            to_rail[b, a] += value
    target = {}
    for node in sorted(floating):
        couplings = [(to_rail[node, rail], rail) for rail in rails if (node, rail) in to_rail]
        if not couplings:
            raise NetlistError(f"floating node {node} couples to no rail")
        target[node] = max(couplings)[1]

    kept = []
    dropped = 0.0
    for name, a, b, value in capacitors:
        a = target.get(a, a)
        b = target.get(b, b)
        if a == b:
            dropped += value
        else:
            kept.append((name, a, b, value))

    total = sum(value for *_, value in capacitors)
    out = [" ".join(header)]
    out += [line for _, _, line in devices]
    out += [line for node, line in ties if node not in target]
    out += [f"{name} {a} {b} {value:.6g}" for name, a, b, value in kept]
    out.append(f".ends {header[1]}")
    return out, len(floating), dropped, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--rail", action="append", required=True, help="a rail port, given once each")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            lines = handle.readlines()
        out, merged, dropped, total = merge(lines, args.rail)
    except (OSError, NetlistError) as error:
        print(f"{args.source}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {lines[0].lstrip('* ').rstrip()}, resistor bodies merged by "
                     "scripts/merge_resistor_bodies.py\n")
        handle.write("\n".join(out) + "\n")
    print(f"{args.output}: {merged} floating nodes merged, {dropped * 1e15:.1f} of "
          f"{total * 1e15:.1f} fF dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
