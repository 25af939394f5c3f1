#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lvs_banks.py         INT1's bank cells with their unit sizes written in
# ----------------------------------------------------------------------------

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_PATH = ROOT / "design" / "aaf_values.json"

# wrapper cell, bank leaf
INT1_BANKS = (("aaf_cint", "aaf_intbank"), ("aaf_cc13", "aaf_bank"))


class LvsError(Exception):
    pass


def unit_sizes(values):
    sizes = {}
    for wrapper, bank in INT1_BANKS:
        try:
            item = values["capacitors"][wrapper]
            if item["bank"] != bank:
                raise LvsError(f"{wrapper} uses {item['bank']}, not {bank}")
            sizes[bank] = (float(item["w_um"]), float(item["l_um"]))
        except (KeyError, TypeError, ValueError) as error:
            raise LvsError(f"no unit size for {wrapper} ({error})") from None
    return sizes


def resolve(netlist, width, length):
    """Replace the unit parameters and drop them from the .subckt line."""
    if "{w}" not in netlist or "{l}" not in netlist:
        raise LvsError("the bank has no {w} and {l} unit parameters")
    text = netlist.replace("{w}", f"{width:.4f}").replace("{l}", f"{length:.4f}")
    text, count = re.subn(r"^(\.subckt \S+ [^\n]*?) w=\S+ l=\S+$", r"\1", text, flags=re.MULTILINE)
    if count != 1:
        raise LvsError("the bank's .subckt line has no w and l defaults")
    return text


def wrapper(name, bank):
    return f".subckt {name} vdd vss rng bot top\nxbank vdd vss rng bot top {bank}\n.ends {name}\n"


def main(argv):
    if len(argv) != 2:
        print("usage: lvs_banks.py INTBANK_NETLIST BANK_NETLIST", file=sys.stderr)
        return 2
    try:
        sizes = unit_sizes(json.loads(VALUES_PATH.read_text()))
        out = []
        for (name, bank), path in zip(INT1_BANKS, argv):
            out.append(wrapper(name, bank))
            out.append(resolve(Path(path).read_text(), *sizes[bank]))
    except (OSError, ValueError, LvsError) as error:
        print(f"lvs_banks.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
