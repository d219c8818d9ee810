import re
import sys
from pathlib import Path

# Icarus rejects the kit's specify blocks (ifnone on an edge-sensitive path). The run-time copy
# drops them and wires each timing check's delayed signal to the pin it delays.


def strip(text):
    blocks = len(re.findall(r"\bspecify\b", text))
    if blocks == 0:
        raise ValueError("no specify block in the cell models")
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    text = re.sub(r"^\s*wire\s+delayed_\w+(\s*,\s*delayed_\w+)*\s*;\s*$", "", text, flags=re.M)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    if "specify" in text or "delayed_" in text:
        raise ValueError("the cell models kept a specify block or a delayed signal")
    return text


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: cell_models.py KIT_MODELS COPY")
    try:
        Path(sys.argv[2]).write_text(strip(Path(sys.argv[1]).read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"cell models: {error}")
