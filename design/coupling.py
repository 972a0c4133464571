"""Coupling of the macro's top-level switching lines into IN and OUT.

Magic's flat extraction of the macro holds every block's own coupling too, so each block's own
extraction, with its ports named as the macro's nets, is taken off.

    python3 design/coupling.py EXTRACTED_FOLDER
"""

import sys
from pathlib import Path

SWITCHING = ("CLK", "P1", "P1B", "FIRE", "FIREB", "DUMP", "DEC", "D")
SENSITIVE = ("IN", "OUT")
LIMIT_FF = 1.0

# each block's ports that are nets of the macro, by the macro's name
PORTS = {
    "lakelight_core": {net: net for net in ("IN", "OUT", "VREF", "P1", "P1B", "FIRE", "FIREB", "DUMP")},
    "lakelight_comparator": {"INP": "OUT", "INN": "VREF", "CLK": "CLK", "Q": "DEC"},
    "lakelight_phases": {net: net for net in ("CLK", "D", "P1", "P1B", "FIRE", "FIREB", "DUMP")},
}


class CouplingError(Exception):
    pass


def capacitances(path):
    """Every two-net capacitor of an extracted netlist, summed by the pair of nets, in fF."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no extracted netlist")
    pairs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) != 4:
            raise CouplingError(f"{path}:{number}: a capacitor that is not 'name net net value'")
        try:
            value = float(words[3])
        except ValueError:
            raise CouplingError(f"{path}:{number}: {words[3]!r} is not a capacitance in farads") from None
        key = frozenset((words[1].upper(), words[2].upper()))
        pairs[key] = pairs.get(key, 0.0) + value * 1e15
    if not pairs:
        raise CouplingError(f"{path}: no capacitor, so not an extraction with parasitics")
    return pairs


def top_level(macro, blocks):
    """The macro's coupling between each switching line and IN or OUT, less what the blocks hold inside."""
    result = {}
    for line in SWITCHING:
        for net in SENSITIVE:
            pair = frozenset((line, net))
            own = 0.0
            for name, pairs in blocks.items():
                ports = {port.upper(): macro_net for port, macro_net in PORTS[name].items()}
                for key, value in pairs.items():
                    if len(key) == 2 and all(node in ports for node in key) and frozenset(ports[node] for node in key) == pair:
                        own += value
            result[(line, net)] = macro.get(pair, 0.0) - own
    return result


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.split("\n\n")[-1].strip())
    folder = Path(sys.argv[1])
    try:
        macro = capacitances(folder / "lakelight.spice")
        blocks = {name: capacitances(folder / f"{name}.spice") for name in PORTS}
    except CouplingError as error:
        sys.exit(f"coupling: {error}")
    result = top_level(macro, blocks)
    for (line, net), value in result.items():
        print(f"coupling_{line.lower()}_{net.lower()}_ff = {value:.4f}")
    worst = max(result, key=lambda key: abs(result[key]))
    print(f"coupling_worst_ff = {abs(result[worst]):.4f} ({worst[0]} to {worst[1]})")
    if abs(result[worst]) >= LIMIT_FF:
        sys.exit(f"coupling: {worst[0]} to {worst[1]} is {result[worst]:.3f} fF, not under {LIMIT_FF} fF")


if __name__ == "__main__":
    main()
