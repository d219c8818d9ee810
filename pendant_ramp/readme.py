"""Writes the results table of README.md from the last whole sign-off run."""
import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results: written by python3 -m pendant_ramp.readme, do not edit by hand -->"
END = "<!-- end of results -->"


def section(table, stamp):
    return "\n".join([
        START,
        f"The table is signoff's specification table from `signoff run signoff/pendant_ramp.toml` of {stamp},",
        "copied unchanged. Every figure comes from the schematic, because no block is drawn yet.",
        "Rows marked open stand in signoff/pending with their reasons.",
        "",
        table.strip(),
        END,
    ])


def main():
    table_path = ROOT / "build" / "signoff" / "pendant_ramp" / "spec" / "table.md"
    if not table_path.exists():
        sys.exit(f"{table_path} is missing: run signoff run signoff/pendant_ramp.toml first")
    stamp = datetime.datetime.fromtimestamp(table_path.stat().st_mtime, datetime.timezone.utc)
    readme = ROOT / "README.md"
    text = readme.read_text()
    new = section(table_path.read_text(), stamp.strftime("%Y-%m-%d %H:%M UTC"))
    if START in text:
        text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: new, text, flags=re.S)
    elif "\nRESULTS\n" in text:
        text = text.replace("\nRESULTS\n", "\n" + new + "\n")
    else:
        sys.exit("README.md has no results section")
    readme.write_text(text)


if __name__ == "__main__":
    main()
