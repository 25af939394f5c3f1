#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lvs_banks.py         INT1's bank cells with their unit sizes written in
# ----------------------------------------------------------------------------

import ast
import json
import operator
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_PATH = ROOT / "design" / "aaf_values.json"

# wrapper cell, bank leaf
INT1_BANKS = (("aaf_cint", "aaf_intbank"), ("aaf_cc13", "aaf_bank"))

EXPRESSION = re.compile(r"\{([^{}]*)\}")
SUBCKT_LINE = re.compile(r"^(\.subckt \S+(?: [^\s=]+)*)((?: \w+=\S+)+)$", re.MULTILINE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class LvsError(Exception):
    pass


def bank_parameters(values):
    """Every parameter of each bank as the derivation gives it, unit size and switch widths."""
    found = {}
    for wrapper, bank in INT1_BANKS:
        try:
            item = values["capacitors"][wrapper]
            if item["bank"] != bank:
                raise LvsError(f"{wrapper} uses {item['bank']}, not {bank}")
            parameters = {"w": float(item["w_um"]), "l": float(item["l_um"])}
            parameters.update({name: float(width) for name, width in item.get("switches_um", {}).items()})
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise LvsError(f"no unit size for {wrapper} ({error})") from None
        found[bank] = parameters
    return found


def evaluate(expression, parameters):
    """Value of a parameter expression of numbers, names and + - * /."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in parameters:
            return parameters[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise LvsError(f"cannot resolve {{{expression}}}")

    try:
        return value(ast.parse(expression.strip(), mode="eval").body)
    except (SyntaxError, ZeroDivisionError):
        raise LvsError(f"cannot resolve {{{expression}}}") from None


def resolve(netlist, parameters):
    """Write every parameter in as a number and drop the parameters from the .subckt line.

    Each parameter on the .subckt line must be given, so that no default of the
    schematic stands in for a size that the derivation sets."""
    if "{w}" not in netlist or "{l}" not in netlist:
        raise LvsError("the bank has no {w} and {l} unit parameters")
    lines = SUBCKT_LINE.findall(netlist)
    if len(lines) != 1:
        raise LvsError("the bank's .subckt line has no w and l defaults")
    defaults = dict(pair.split("=", 1) for pair in lines[0][1].split())
    if missing := sorted(set(defaults) - set(parameters)):
        raise LvsError(f"no value for the bank parameters {', '.join(missing)}")
    if unknown := sorted(set(parameters) - set(defaults)):
        raise LvsError(f"the bank has no parameters {', '.join(unknown)}")
    text = SUBCKT_LINE.sub(r"\1", netlist)
    return EXPRESSION.sub(lambda match: f"{evaluate(match.group(1), parameters):.6g}", text)


def wrapper(name, bank):
    return f".subckt {name} vdd vss rng bot top\nxbank vdd vss rng bot top {bank}\n.ends {name}\n"


def main(argv):
    if len(argv) != 2:
        print("usage: lvs_banks.py INTBANK_NETLIST BANK_NETLIST", file=sys.stderr)
        return 2
    try:
        parameters = bank_parameters(json.loads(VALUES_PATH.read_text()))
        out = []
        for (name, bank), path in zip(INT1_BANKS, argv):
            out.append(wrapper(name, bank))
            out.append(resolve(Path(path).read_text(), parameters[bank]))
    except (OSError, ValueError, LvsError) as error:
        print(f"lvs_banks.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
