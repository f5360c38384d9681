"""Merge the parallel fingers of an extracted block: python3 tools/merge_fingers.py IN.spice OUT.spice

Magic extracts every finger of a multi-finger transistor as a device of its own,
so an extracted block has far more devices than its schematic, and every one of
them is evaluated at every time point of every column run.

Fingers are one device with m equal to their number when they share gate and
bulk, and their drain and source nets with the area and perimeter of each. A
finger written with drain and source the other way round is the same device:
the kit's PSP model is symmetric in drain and source and its junctions are too
(swjunasym = 0). The kit's models multiply by m, so the merge is exact in a
nominal run. With mismatch, the kit draws one offset of width, length and
threshold for each instance, the last scaled by 1/sqrt(m), so a merged group
varies as one multiplied instance of the schematic does, not as fingers drawn
one by one.

A transistor whose four terminals are one net carries no current and loads no
other node, so it is dropped: the dummies tied to their own supply.

Every other line is copied as it stands. A line that this script can't read,
a transistor without its width or length, or a file without one whole .subckt
fails.
"""

import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sg13_(lv|hv)_[np]mos")
JUNCTION = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def parameters(words, line_number):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"line {line_number}: {word!r} is not a parameter")
        values[key.lower()] = value
    return values


def count(value, line_number):
    try:
        number = float(value)
    except ValueError:
        raise NetlistError(f"line {line_number}: m={value} is not a number") from None
    if number <= 0 or number != int(number):
        raise NetlistError(f"line {line_number}: m={value} is not a whole number of devices")
    return int(number)


def merge(text):
    """(merged text, transistors read, devices written, dummies dropped)."""
    out, entries, groups, inside, subcircuits = [], [], {}, False, 0
    read = dropped = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head.startswith("+"):
            raise NetlistError(f"line {line_number}: continuation lines are not read")
        if head == ".subckt":
            if inside:
                raise NetlistError(f"line {line_number}: .subckt inside .subckt")
            inside, groups, subcircuits = True, {}, subcircuits + 1
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"line {line_number}: .ends without .subckt")
            inside = False
            out.append(line)
            continue
        if head.startswith("."):
            if head != ".global":
                raise NetlistError(f"line {line_number}: {words[0]} is not read")
            out.append(line)
            continue
        if not inside:
            raise NetlistError(f"line {line_number}: an element outside .subckt")
        if head[0] in "cr":
            if len(words) < 4:
                raise NetlistError(f"line {line_number}: {words[0]} needs two nets and a value")
            out.append(line)
            continue
        if head[0] != "x":
            raise NetlistError(f"line {line_number}: {words[0]} is not a device that is read")
        model = next((word for word in words[1:] if TRANSISTOR.fullmatch(word)), None)
        if model is None:
            out.append(line)
            continue
        if words.index(model) != 5:
            raise NetlistError(f"line {line_number}: a transistor needs four nets before {model}")
        drain, gate, source, bulk = words[1:5]
        values = parameters(words[6:], line_number)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"line {line_number}: {words[0]} has no w or l")
        read += 1
        if drain == gate == source == bulk:
            dropped += 1
            continue
        number = count(values.pop("m", "1"), line_number)
        sides = sorted([(drain, values.get("ad", ""), values.get("pd", "")), (source, values.get("as", ""), values.get("ps", ""))])
        rest = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTION))
        key = (model, gate, bulk, tuple(sides), rest)
        if key in groups:
            groups[key][1] += number
            continue
        # The group's line is written where its first finger stood, once its number is known.
        groups[key] = [len(out), number, words[:6] + [word for word in words[6:] if word.partition("=")[0].lower() != "m"]]
        entries.append(groups[key])
        out.append(None)
    if inside:
        raise NetlistError("the last .subckt has no .ends")
    if subcircuits == 0:
        raise NetlistError("no .subckt")
    for index, number, words in entries:
        out[index] = " ".join(words + ([f"m={number}"] if number > 1 else []))
    return "\n".join(out) + "\n", read, len(entries), dropped


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = source.read_text()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    try:
        merged, read, written, dropped = merge(text)
    except NetlistError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* written by tools/merge_fingers.py from {source}\n" + merged)
    print(f"{source} -> {target}: {read} transistors, {dropped} shorted dummies dropped, "
          f"{read - dropped} fingers written as {written} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
