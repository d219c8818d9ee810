"""Writes the results tables of README.md from the last whole sign-off run of each configuration."""
import datetime
import re
import sys
from pathlib import Path

from pendant_ramp import datasheet
from pendant_ramp.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results: written by python3 -m pendant_ramp.readme, do not edit by hand -->"
END = "<!-- end of results -->"

CONFIGURATIONS = [
    ("pendant_ramp", "The whole circuit, with the core, comparator, bridge, level shifters and bias simulated as "
                     "their capacitance-only extractions and the buffer as its schematic, because the "
                     "specification judges the buffer's phase margin on the schematic. signoff marks these "
                     "figures as met on the schematic because the buffer has no layout here."),
    ("core", "The drawn core alone, after DRC and LVS, with its ramp's INL simulated on the extraction and "
             "the project's own layout-rule measurement on its GDS."),
    ("comparator", "The drawn comparator alone, after DRC and LVS, with its static trip point simulated on the "
                   "extraction and its strobe from the extracted level shifter."),
    ("bridge", "The drawn bridge alone, after DRC and LVS, with its fine ratio simulated on the extraction, "
               "the core's extracted loads and the top level's estimate of the runs between the blocks."),
    ("level_shifter", "The drawn level shifter alone, after DRC and LVS, with its delay simulated on the "
                      "extraction into the extracted bridge and the core's init switch."),
    ("buffer", "The drawn buffer alone, after DRC and LVS, with its loop phase margin simulated on the extraction "
               "with the sampling switch open and closed."),
    ("bias", "The drawn bias alone, after DRC and LVS, with every copy's current simulated on the extraction "
             "into its block's diode load."),
    ("macro", "The drawn macro, after DRC, LVS against the top without its wire estimates, and signoff's check "
              "of its LEF, with the whole circuit simulated on its flat extraction, every wire between the "
              "blocks drawn, and the project's own layout-rule measurement on its GDS."),
]


def table_of(name):
    path = ROOT / "build" / "signoff" / name / "spec" / "table.md"
    if not path.exists():
        sys.exit(f"{path} is missing: run signoff run signoff/{name}.toml first")
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return path.read_text().strip(), stamp.strftime("%Y-%m-%d %H:%M UTC")


def section(source=None):
    lines = [START]
    if source:
        lines += ["", f"Every table comes from {source}."]
    for name, about in CONFIGURATIONS:
        table, stamp = table_of(name)
        lines += [
            "",
            f"`signoff run signoff/{name}.toml` of {stamp}, its specification table copied unchanged. {about}",
            "",
            table,
        ]
        if name == datasheet.MACRO[0]:
            cell = datasheet.MACRO[1]
            area = datasheet.cell_area(ROOT / "build" / "signoff", name, cell)
            goal = datasheet.MACRO_AREA_GOAL_UM2
            lines += ["", f"Area, {cell}.area_um2 of the same run: {area:,.0f} um2, against the plan's goal of"
                          f" {goal:,.0f} um2 (0.08 mm2) for the macro, a goal and no row."]
    lines += ["", "Rows marked open stand in signoff/pending with their reasons.", END]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        sys.exit("usage: python3 -m pendant_ramp.readme [text naming the run]")
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text:
        sys.exit("README.md has no results section")
    source = argv[0] if argv else None
    try:
        section(source)
    except MeasurementError as error:
        sys.exit(f"readme: {error}")
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: section(source), text, flags=re.S)
    readme.write_text(text)


if __name__ == "__main__":
    main()
