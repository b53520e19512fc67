#!/usr/bin/env python3
"""A d_cosim wrapper's port lists against the ports of the module that it runs, its bridges' pairs, and the
kit buffer of every port."""
import argparse
import re
import sys
from pathlib import Path


def module_ports(vvp, module):
    """Bit names in the order that ivlng hands them over, inputs and outputs apart."""
    text = Path(vvp).read_text()
    scope = re.search(rf'^\S+ \.scope module, "{module}" "{module}" .*$', text, re.M)
    if scope is None:
        raise SystemExit(f"{vvp}: no module {module}")
    ports = {"INPUT": [], "OUTPUT": []}
    for line in text[scope.end():].splitlines()[1:]:
        match = re.match(r'\s*\.port_info \d+ /(\w+) (\d+) "(\w+)";', line)
        if match is None:
            if ports["INPUT"] or ports["OUTPUT"]:
                break
            continue
        direction, width, name = match.group(1), int(match.group(2)), match.group(3)
        if direction not in ports:
            raise SystemExit(f"{vvp}: port {name} is {direction}")
        if width == 1:
            ports[direction].append(name)
        else:
            # a name that ends in a digit takes an underscore before the bit, as bank0_3
            separator = "_" if name[-1].isdigit() else ""
            ports[direction] += [f"{name}{separator}{bit}" for bit in range(width - 1, -1, -1)]
    return ports["INPUT"], ports["OUTPUT"]


def statements(spice, letter):
    """Each instance line that starts with letter, its continuation lines joined."""
    lines = Path(spice).read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.startswith(letter):
            continue
        text = line
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            text += " " + following[1:]
        yield text


def instances(spice):
    """Each A instance of the wrapper with its bracketed lists."""
    found = {}
    for text in statements(spice, "A"):
        found[text.split()[0]] = [part.split() for part in re.findall(r"\[([^\]]*)\]", text)]
    return found


def stem(name):
    return re.sub(r"^d_|_buf$|_bridge$", "", name)


def wrapper_ports(spice, instance):
    """The two bracketed lists of the d_cosim instance, without the d_ prefix."""
    lists = instances(spice).get(instance, [])
    if len(lists) != 2:
        raise SystemExit(f"{spice}: {instance} has not two port lists")
    names = []
    for bits in lists:
        if any(not bit.startswith("d_") for bit in bits):
            raise SystemExit(f"{spice}: {instance} has a port without d_")
        names.append([bit[2:] for bit in bits])
    return names


def kit_buffers(spice):
    """Nodes of each kit buffer instance."""
    found = []
    for text in statements(spice, "X"):
        words = text.split()
        if words[-1].startswith("sg13g2_buf_") and len(words) == 6:
            found.append(tuple(words[1:3]))
    return found


def unbuffered(spice, inputs, outputs):
    """Ports without a kit buffer between the analog net and their bridge, as X and A of sg13g2_buf."""
    buffers = set(kit_buffers(spice))
    missing = [name for name in inputs if (f"{name}_buf", name) not in buffers]
    missing += [name for name in outputs if (name, f"{name}_bridge") not in buffers]
    return missing


def unbridged(spice, instance, inputs, outputs):
    """Ports of the d_cosim instance that no bridge instance carries."""
    carried = set()
    for name, lists in instances(spice).items():
        if name != instance and len(lists) == 2:
            carried.update(stem(n) for part in lists for n in part if n.startswith("d_"))
    return [name for name in inputs + outputs if name not in carried]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vvp", required=True)
    parser.add_argument("--module", required=True)
    parser.add_argument("--wrapper", required=True)
    parser.add_argument("--instance", default="Artl")
    arguments = parser.parse_args()
    expected = module_ports(arguments.vvp, arguments.module)
    found = wrapper_ports(arguments.wrapper, arguments.instance)
    status = 0
    # every bridge joins the buffer, the digital node and the output of one name
    for name, lists in instances(arguments.wrapper).items():
        if name == arguments.instance:
            continue
        if len(lists) != 2 or [stem(n) for n in lists[0]] != [stem(n) for n in lists[1]]:
            print(f"{arguments.wrapper}: {name} joins nets of different names", file=sys.stderr)
            status = 1
    for name in unbridged(arguments.wrapper, arguments.instance, *found):
        print(f"{arguments.wrapper}: {name} has no bridge", file=sys.stderr)
        status = 1
    for name in unbuffered(arguments.wrapper, *found):
        print(f"{arguments.wrapper}: {name} has no kit buffer", file=sys.stderr)
        status = 1
    for kind, want, have in zip(("inputs", "outputs"), expected, found):
        if want != have:
            print(f"{arguments.wrapper}: {arguments.instance} {kind} differ from {arguments.module}'s ports",
                  file=sys.stderr)
            print(f"  module:  {' '.join(want)}", file=sys.stderr)
            print(f"  wrapper: {' '.join(have)}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
