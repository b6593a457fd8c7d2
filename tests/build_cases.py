# ------------------------------------------------------------------------------
# build_cases.py   writes the GDS and LEF of each generator case
# ------------------------------------------------------------------------------

import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

from dehyst.layout.generator import Generator, LayoutError
from dehyst.layout.rules import RuleError
from dehyst.views.lef import LefError, write_cell

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).parents[1] / "signoff" / "cases.toml"
NAMES = tomllib.loads(CONFIG.read_text())["library"]["cells"]


def load_case(name):
    path = CASES / f"{name}.py"
    if not path.is_file():
        raise FileNotFoundError(f"case {name} has no description {path}")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS and LEF of each generator case")
    parser.add_argument("out", type=Path)
    parser.add_argument("names", nargs="*", default=NAMES)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.names:
        try:
            cell = load_case(name)
            gds = args.out / f"{name}.gds"
            Generator(cell).build().write(gds)
            write_cell(cell, gds, args.out / f"{name}.lef", writer="tests/build_cases.py from the case's GDS")
        except (LayoutError, RuleError, LefError, FileNotFoundError) as error:
            print(f"build_cases: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
