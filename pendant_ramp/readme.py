"""Writes the results tables of README.md from the last whole sign-off run of each configuration."""
import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results: written by python3 -m pendant_ramp.readme, do not edit by hand -->"
END = "<!-- end of results -->"

CONFIGURATIONS = [
    ("pendant_ramp", "The whole circuit, with the core simulated as its capacitance-only extraction and "
                     "the other blocks as schematics with their estimated wire loads. signoff marks these "
                     "figures as met on the schematic because those other blocks have no layout."),
    ("core", "The drawn core alone, after DRC and LVS, with its ramp's INL simulated on the extraction and "
             "the project's own layout-rule measurement on its GDS."),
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
        lines += ["", f"Both tables come from {source}."]
    for name, about in CONFIGURATIONS:
        table, stamp = table_of(name)
        lines += [
            "",
            f"`signoff run signoff/{name}.toml` of {stamp}, its specification table copied unchanged. {about}",
            "",
            table,
        ]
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
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: section(source), text, flags=re.S)
    readme.write_text(text)


if __name__ == "__main__":
    main()
