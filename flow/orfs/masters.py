import argparse
import re
import sys
from pathlib import Path

INSTANCE = re.compile(r"^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)


class NetlistError(Exception):
    pass


def swante_instances(path: Path) -> dict:
    """Instance name -> master of every swante_* instance in a structural Verilog netlist."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    if not re.search(r"^\s*module\s", text, re.M) or not re.search(r"^\s*endmodule\b", text, re.M):
        raise NetlistError(f"{path} holds no Verilog module")
    found = {}
    for master, name in INSTANCE.findall(text):
        if not master.startswith("swante_"):
            continue
        name = name.lstrip("\\")
        if name in found:
            raise NetlistError(f"{path}: instance {name} appears twice")
        found[name] = master
    return found


def compare(synthesised: dict, final: dict) -> list:
    """One line per synthesised swante instance that the final netlist lacks or changed."""
    problems = []
    for name in sorted(synthesised):
        if name not in final:
            problems.append(f"{name} ({synthesised[name]}) is missing from the final netlist")
        elif final[name] != synthesised[name]:
            problems.append(f"{name} was {synthesised[name]} and is {final[name]}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("synthesised", type=Path)
    parser.add_argument("final", type=Path)
    args = parser.parse_args(argv)
    try:
        synthesised = swante_instances(args.synthesised)
        final = swante_instances(args.final)
    except NetlistError as error:
        print(f"masters: {error}", file=sys.stderr)
        return 1
    if not synthesised:
        print(f"masters: {args.synthesised} holds no swante instance", file=sys.stderr)
        return 1
    problems = compare(synthesised, final)
    for line in problems:
        print(f"masters: {line}", file=sys.stderr)
    if problems:
        return 1
    print(f"masters: {len(synthesised)} swante instances keep their synthesised masters "
          f"({len(final)} in the final netlist)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
