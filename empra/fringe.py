# MIM plate-to-plate fringe removal

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from . import spiceout
from .spiceout import SpiceOutputError

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
FRINGE_F_PER_UM = 0.19e-15
SOURCE = Path("build/extracted/csa_pair.spice")
TARGET = Path("build/fringe/csa_pair.spice")



class FringeError(ValueError):
    pass


def value(text, where):
    try:
        return spiceout.number(text)
    except SpiceOutputError:
        raise FringeError(f"{where}: cannot read the number {text!r}") from None


def logical_lines(text):
    """Lines with their '+' continuations joined, each with the index of its first physical line."""
    lines = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and lines:
            lines[-1][1].append(line[1:])
        else:
            lines.append((index, [line]))
    return [(index, " ".join(parts)) for index, parts in lines]


def pair_key(first, second):
    return tuple(sorted((first.lower(), second.lower())))


def unit_fringe(words, where):
    """The plate nets of one MIM instance and the fringe that Magic adds between them."""
    params = {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
    if "w" not in params or "l" not in params:
        raise FringeError(f"{where}: MIM unit without w and l")

    # extracted sizes are in um; a 'u' suffix means the same
    sizes = []
    for key in ("w", "l"):
        text = params[key]
        size = value(text, where) * (1e6 if text.lower().endswith("u") else 1.0)
        if not 0.5 < size < 1000:
            raise FringeError(f"{where}: MIM {key} = {text} is no size in um")
        sizes.append(size)
    copies = 1
    for key in ("m", "mult", "mf"):
        if key in params:
            copies *= int(round(value(params[key], where)))
    width, length = sizes
    return copies * FRINGE_F_PER_UM * 2 * (width + length)


def remove_fringe(text, name="netlist"):
    """The netlist less each MIM unit's plate-to-plate fringe, and what was removed per plate pair."""
    lines = logical_lines(text)

    # find the MIM units and sum their fringe per plate pair
    fringe = defaultdict(float)
    units = defaultdict(int)
    shorted = 0
    for index, line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        if not any(word.lower() == MIM_MODEL for word in words):
            continue
        where = f"{name}:{index + 1}"
        model_at = [word.lower() for word in words].index(MIM_MODEL)
        if model_at != 3:
            raise FringeError(f"{where}: MIM unit without exactly two plate nets")
        top, bottom = words[1], words[2]
        if top.lower() == bottom.lower():
            shorted += 1
            continue
        key = pair_key(top, bottom)
        fringe[key] += unit_fringe(words[4:], where)
        units[key] += 1
    if not units:
        raise FringeError(f"{name}: no {MIM_MODEL} unit between two nets")

    # collect the parasitic capacitors between each pair of plate nets
    capacitors = defaultdict(list)
    for position, (index, line) in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise FringeError(f"{name}:{index + 1}: capacitor line cannot be read: {line!r}")
        key = pair_key(words[1], words[2])
        if key in fringe:
            capacitors[key].append([position, value(words[3], f"{name}:{index + 1}")])

    # take each pair's fringe off its capacitors, largest first
    removed = {}
    for key, amount in sorted(fringe.items()):
        found = capacitors.get(key, [])
        total = sum(capacitance for _, capacitance in found)
        if not found:
            raise FringeError(f"{name}: no parasitic capacitor between {key[0]} and {key[1]}, "
                              f"which hold {units[key]} MIM unit(s)")
        if total < amount:
            raise FringeError(f"{name}: {key[0]}-{key[1]} has {total * 1e15:.3f} fF, less than the "
                              f"{amount * 1e15:.3f} fF fringe of its {units[key]} MIM unit(s)")
        left = amount
        for entry in sorted(found, key=lambda item: -item[1]):
            taken = min(entry[1], left)
            entry[1] -= taken
            left -= taken
        removed[key] = (units[key], amount, total)

    # rewrite the changed capacitor lines
    changed = {}
    for found in capacitors.values():
        for position, capacitance in found:
            changed[position] = capacitance
    out = []
    for position, (index, line) in enumerate(lines):
        if position in changed:
            words = line.split()
            if changed[position] <= 0:
                out.append(f"* {words[0]} {words[1]} {words[2]} held only MIM fringe, removed")
                continue
            words[3] = f"{changed[position]:.6g}"
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n", removed, shorted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m empra.fringe",
                                     description="Remove Magic's MIM plate-to-plate fringe from an extracted netlist")
    parser.add_argument("source", nargs="?", type=Path, default=SOURCE)
    parser.add_argument("target", nargs="?", type=Path, default=TARGET)
    args = parser.parse_args(argv)

    if not args.source.is_file():
        print(f"fringe: {args.source}: no such file", file=sys.stderr)
        return 1
    print(f"fringe: reading {args.source}")
    try:
        text, removed, shorted = remove_fringe(args.source.read_text(), str(args.source))
    except FringeError as error:
        print(f"fringe: {error}", file=sys.stderr)
        return 1

    # report per plate pair
    print(f"fringe: {FRINGE_F_PER_UM * 1e15:.2f} fF per um of each unit's edge; "
          f"{shorted} unit(s) with shorted plates skipped")
    print(f"{'plates':<20} {'units':>5} {'removed fF':>11} {'before fF':>10} {'after fF':>9}")
    for (first, second), (count, amount, total) in sorted(removed.items()):
        print(f"{first + '-' + second:<20} {count:>5} {amount * 1e15:>11.3f} {total * 1e15:>10.3f} "
              f"{(total - amount) * 1e15:>9.3f}")

    header = f"* written by python3 -m empra.fringe from {args.source}, less the MIM plate-to-plate fringe\n"
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(header + text)
    print(f"fringe: wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
