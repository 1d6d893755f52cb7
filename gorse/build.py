"""Write build/gds/CELL.gds for each cell named, or for all."""

import argparse
from pathlib import Path

from gorse.cells import NAMES, module


def main():
    parser = argparse.ArgumentParser(prog="python -m gorse.build")
    parser.add_argument("cells", nargs="*", default=NAMES)
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in NAMES:
            raise SystemExit(f"gorse.build: {name} is not a gorse cell")
        module(name).draw().write(out / f"{name}.gds")


if __name__ == "__main__":
    main()
