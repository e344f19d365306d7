import argparse
import re
import sys
from collections import Counter
from pathlib import Path

# wire loads that the schematic carried before the core was drawn, in fF
ESTIMATES = {"gate": 10.0, "xboot_ct": 5.0, "xboot_cb": 10.0, "top": 10.0}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def wiring(netlist):
    """Total extracted wiring capacitance on each net, from a netlist's C lines."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{netlist}: {error.strerror or error}") from None
    total = Counter()
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "c" or len(words) != 4:
            continue
        value = farads(words[3])
        total[words[1]] += value
        total[words[2]] += value
    if not total:
        raise ValueError(f"{netlist} holds no capacitors")
    return total


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Extracted wiring capacitance of the core's critical nets.")
    parser.add_argument("netlist")
    args = parser.parse_args(arguments)
    try:
        total = wiring(args.netlist)
        missing = [net for net in ESTIMATES if net not in total]
        if missing:
            raise ValueError(f"{args.netlist} has no capacitance on {', '.join(missing)}")
    except ValueError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    print(f"{'net':10} {'extracted':>10} {'estimated':>10}")
    for net, estimate in ESTIMATES.items():
        print(f"{net:10} {total[net] * 1e15:7.2f} fF {estimate:7.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
