import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = [
    ("sequencer_tb", "failures"),
    ("sequencer_reset_tb", "unknown_outputs"),
]


def count(text, name):
    """The one count printed as 'name = N' on a line of its own."""
    values = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.M)
    if len(values) != 1:
        raise ValueError(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def run(command, log, minutes):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=minutes * 60)
    text = Path(log).read_text()
    if result.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def simulate(top, name, sources, folder):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *map(str, sources)],
        folder / f"{top}_compile.log", 2)
    text = run(["vvp", "-n", str(image)], folder / f"{top}.log", 10)
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    return count(text, name)


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "sequencer")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    design = root / "rtl" / "sequencer.sv"
    figures = {}
    for top, name in BENCHES:
        figures[name] = simulate(top, name, [root / "benches" / f"{top}.sv", design], folder)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        sys.exit(f"sequencer bench: {error}")
