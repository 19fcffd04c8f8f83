# Nevtik drawn core

import argparse
import importlib
import os
import sys
import traceback

import klayout.db as db

CELLS = {
    "nevtik_generator": "generator",
    "nevtik_startup": "startup",
}


def build(name, out_dir):
    # Remove the old drawing first, so that a failed run leaves none behind
    path = os.path.join(out_dir, f"{name}.gds")
    if os.path.exists(path):
        os.remove(path)

    # Import the cell's module here, so that a missing or broken one stops the run
    module = importlib.import_module(CELLS[name])
    layout = db.Layout()
    layout.dbu = 0.001
    cell = module.draw(layout)
    if cell.name != name:
        raise RuntimeError(f"{module.__name__}.draw made {cell.name}, not {name}")
    if cell.bbox().empty():
        raise RuntimeError(f"{name} is empty")
    layout.write(path)
    box = cell.dbbox()
    print(f"wrote {path} ({box.width():.2f} x {box.height():.2f} um)")


def main():
    parser = argparse.ArgumentParser(description="Draw the generator and start-up layouts.")
    parser.add_argument("--only", choices=sorted(CELLS), action="append",
                        help="draw only this cell (repeatable)")
    parser.add_argument("--out", default="build/layout", help="folder for the GDS files")
    args = parser.parse_args()

    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(args.out, exist_ok=True)
    # Draw every cell asked for, then fail if any of them failed
    failed = []
    for name in args.only or sorted(CELLS):
        print(f"drawing {name}")
        try:
            build(name, args.out)
        except Exception:
            traceback.print_exc()
            failed.append(name)
    if failed:
        sys.exit(f"failed to draw: {', '.join(failed)}")


if __name__ == "__main__":
    main()
