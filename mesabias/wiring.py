import argparse
import re
import sys
from collections import Counter
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpn]?)$")


class WiringError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise WiringError(f"{where}: '{text}' is no capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def base(net):
    """A net without the piece suffix that an extraction with resistance adds."""
    return net.split("__")[0]


def capacitances(text, where="netlist"):
    """The capacitors of an extracted netlist (C elements, never device instances) as farads by pair of nets."""
    pairs = Counter()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) < 4:
            raise WiringError(f"{where}:{number}: a capacitor without two nets and a value")
        ends = tuple(sorted(base(net) for net in words[1:3]))
        if ends[0] != ends[1]:
            pairs[ends] += value(words[3], f"{where}:{number}")
    if not pairs:
        raise WiringError(f"{where} holds no capacitor")
    return pairs


def on_net(pairs, net):
    """The whole capacitance on net, and its share to each other net, largest first."""
    shares = Counter({ends[1] if ends[0] == net else ends[0]: farads for ends, farads in pairs.items() if net in ends})
    if not shares:
        raise WiringError(f"no capacitor touches {net}")
    return sum(shares.values()), shares.most_common()


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance of nets of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--nets", default="y,vg,x,src")
    parser.add_argument("--shares", type=int, default=3, help="how many partner nets to print")
    args = parser.parse_args()
    try:
        pairs = capacitances(Path(args.netlist).read_text(), args.netlist)
        for net in args.nets.split(","):
            total, shares = on_net(pairs, net)
            parts = ", ".join(f"{other} {farads * 1e15:.1f}" for other, farads in shares[:args.shares])
            print(f"{net} = {total * 1e15:.1f} fF ({parts})")
    except (OSError, WiringError) as error:
        print(f"wiring: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
