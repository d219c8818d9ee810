import re
import sys

# Only the forms that ip/pendant_ramp.sp uses are accepted, so that a new kind
# of line fails the build rather than being dropped or kept by accident.
INSTANCE = re.compile(r"^x\S+(\s+\S+)+$", re.IGNORECASE)
ESTIMATE = re.compile(r"^xwire_\S*\s", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def statements(lines):
    """Each statement as (first line number, text with continuations joined, lines)."""
    current = None
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        stripped = text.strip()
        if stripped.startswith("+"):
            if current is None or current[1] is None:
                raise NetlistError(f"line {number}: continuation without a statement")
            current[1] += " " + stripped[1:].strip()
            current[2].append(text)
            continue
        if current is not None:
            yield tuple(current)
        if not stripped or stripped.startswith("*"):
            current = [number, None, [text]]
        else:
            current = [number, stripped, [text]]
    if current is not None:
        yield tuple(current)


def strip_estimates(lines):
    """The lines without the xwire_ instances, and how many were left out."""
    kept = []
    removed = 0
    depth = 0
    for number, statement, original in statements(lines):
        if statement is None:
            kept.extend(original)
            continue
        word = statement.split()[0].lower()
        if word == ".subckt":
            if depth:
                raise NetlistError(f"line {number}: nested .subckt")
            depth = 1
        elif word == ".ends":
            if not depth:
                raise NetlistError(f"line {number}: .ends without .subckt")
            depth = 0
        elif INSTANCE.match(statement) and depth:
            if ESTIMATE.match(statement):
                removed += 1
                continue
        else:
            raise NetlistError(f"line {number}: cannot read '{statement}'")
        kept.extend(original)
    if depth:
        raise NetlistError("the last .subckt has no .ends")
    if removed == 0:
        raise NetlistError("no xwire_ instance found")
    return kept, removed


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: bare_top.py SOURCE OUTPUT")
    source, output = sys.argv[1:]
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
        kept, removed = strip_estimates(lines)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"bare_top.py: {source}: {error}")
    with open(output, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    print(f"wrote {output} from {source} without {removed} wire estimates")


if __name__ == "__main__":
    main()
