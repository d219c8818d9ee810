import argparse
import sys
from pathlib import Path

# the project's root, so that the command also runs without PYTHONPATH
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pendant_ramp import layout_rules
from pendant_ramp.layout_rules import LayoutError


def main():
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure when the file has more than one top cell")
    parser.add_argument("--netlist", help="netlist that must define a subcircuit of the measured cell")
    arguments = parser.parse_args()

    try:
        result = layout_rules.measure(arguments.gds, arguments.cell, arguments.netlist)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    x, y = result["farthest_um"]
    print(f"farthest N+ point from a substrate tie near ({x:.3f}, {y:.3f}) um")
    for name, box in result["wide_space_places"]:
        print(f"{name} space short of its rule at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um")
    print(f"tie_distance_um = {result['tie_distance_um']:.3f}")
    print(f"wide_space_violations = {len(result['wide_space_places'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
