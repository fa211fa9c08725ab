# Cell layout build

import argparse
import importlib.util
import sys
from pathlib import Path

from .cell import CellLayout
from .kit_bounds import read_kit

ROOT = Path(__file__).resolve().parent.parent


def load_recipe(cell_name, cells_dir=None):
    path = Path(cells_dir or ROOT / "cells") / cell_name / f"{cell_name}.py"
    if not path.is_file():
        raise SystemExit(f"no layout recipe {path}")
    spec = importlib.util.spec_from_file_location(f"recipe_{cell_name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(cell_name, out_dir, run_root, kit=None, cells_dir=None):
    recipe = load_recipe(cell_name, cells_dir)
    cell = CellLayout(cell_name, recipe.SITES, kit or read_kit())
    recipe.draw(cell)
    return cell.write(Path(out_dir) / f"{cell_name}.gds", Path(run_root) / cell_name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build row cell layouts")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--run", default="build/magic")
    args = parser.parse_args(argv)

    # Build each cell
    kit = read_kit()
    for cell_name in args.cells:
        path = build(cell_name, args.out, args.run, kit)
        print(f"built {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
