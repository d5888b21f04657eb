# ----------------------------------------------------------------------
# matched_caps.py   wiring capacitance imbalance of matched nets
# ----------------------------------------------------------------------
"""Wiring capacitance imbalance of matched nets in an extracted netlist.

A net's capacitance is the sum of every capacitor that touches it, the
coupling to its partner included.
"""

import argparse
import os
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(RuntimeError):
    """The netlist cannot be read or does not hold what is asked."""


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------


def value(text):
    """SPICE number with an optional scale suffix ("2.1f", "3e-16")."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"capacitor value '{text}' is not a number")
    number, suffix = float(match.group(1)), match.group(4).lower()
    if not suffix:
        return number
    if suffix.startswith("meg") or suffix[0] not in SCALE:
        raise NetlistError(f"capacitor value '{text}' has an unknown scale")
    return number * SCALE[suffix[0]]


def read_capacitors(path):
    """Return [(node, node, farads)] for every C line of the netlist."""
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from error
    capacitors = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"{path}:{number}: capacitor line has no value: {line.strip()}")
        capacitors.append((words[1], words[2], value(words[3])))
    return capacitors


def belongs(node, net):
    """A node is the net itself or one of its resistor-split pieces."""
    return node == net or node.startswith(net + "__")


def net_total(capacitors, net):
    return sum(farads for first, second, farads in capacitors
               if belongs(first, net) or belongs(second, net))


def imbalance(capacitors, first, second):
    """Percent difference of two nets' capacitance against their mean."""
    totals = [net_total(capacitors, net) for net in (first, second)]
    for net, total in zip((first, second), totals):
        if total <= 0:
            raise NetlistError(f"net '{net}' has no extracted capacitance")
    return 100.0 * abs(totals[0] - totals[1]) / ((totals[0] + totals[1]) / 2)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------


def pair(text):
    match = re.fullmatch(r"(\w+)=(\S+),(\S+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"pair '{text}' is not NAME=NET,NET")
    return match.groups()


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance imbalance of matched nets")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    parser.add_argument("--pair", type=pair, action="append", required=True)
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        print("matched_caps: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        capacitors = read_capacitors(arguments.netlist)
        if not capacitors:
            raise NetlistError(f"{arguments.netlist} holds no capacitor")
        for name, first, second in arguments.pair:
            print(f"{name}_pct = {imbalance(capacitors, first, second):.4g}")
    except NetlistError as error:
        print(f"matched_caps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
