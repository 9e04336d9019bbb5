# Tian probe in a cell's netlist

import dataclasses
import fnmatch
import re
from pathlib import Path

PROBE_SIDE = "_tian"

# elements whose node count follows from their letter
FIXED_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "w": 2,
               "j": 3, "z": 3, "m": 4, "s": 4, "t": 4}
SOURCE_FORMS = ("value", "vol", "cur", "poly", "table", "laplace", "freq")


class ProbeError(ValueError):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    words: list


@dataclasses.dataclass
class Probed:
    text: str
    moved: list


def cards(text):
    """The netlist's lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def expand(text, folder, seen=()):
    """The netlist with every .include written in place, so that a cell given as an included file can be probed."""
    lines = []
    for line in text.splitlines():
        found = re.fullmatch(r"""(?i)\s*\.inc(?:lude)?\s+(['"]?)(.+?)\1\s*""", line)
        if not found:
            lines.append(line)
            continue
        path = (Path(folder) / found[2]).resolve()
        if not path.is_file():
            raise ProbeError(f"the netlist includes {path}, which does not exist")
        if path in seen:
            raise ProbeError(f"{path} includes itself")
        lines.append(expand(path.read_text(errors="replace"), path.parent, (*seen, path)).rstrip("\n"))
    return "\n".join(lines) + "\n"


def _before_parameters(words):
    """Index of the first parameter (name=value, or the params: keyword), or the card's length."""
    return next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))


def terminals(words):
    """How many words after an element's name are its nodes, or None where the card does not say."""
    letter = words[0][0].lower()
    if letter in FIXED_NODES:
        return min(FIXED_NODES[letter], len(words) - 1)
    if letter in "xq":
        # every word up to the model, which stands before the first parameter
        return _before_parameters(words) - 2
    if letter in "eg":
        linear = len(words) >= 6 and not any(mark in word for word in words[3:5] for mark in "=({")
        return 4 if linear and words[3].lower() not in SOURCE_FORMS else 2
    return None


def _ports(words):
    return [word.lower() for word in words[2:_before_parameters(words)]]


def _matches(node, patterns):
    return any(fnmatch.fnmatchcase(node, pattern) for pattern in patterns)


def elements(netlist, cell):
    """Every element in the subcircuit cell, nodes in lower case (None where the card does not say)."""
    found, inside = [], False
    for card in cards(netlist):
        words = card.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
        elif head.startswith(".ends"):
            inside = False
        elif inside and head and head[0] not in "*.":
            count = terminals(words)
            nodes = [word.lower() for word in words[1:1 + count]] if count is not None else None
            found.append(Element(words[0], nodes, words))
    return found


def insert(netlist, cell, net, feedback):
    """The netlist with the loop of cell broken at net, and the names of the elements that moved.

    Every element with a terminal on net and another on a feedback net (glob patterns allowed) is on the
    feedback side: its terminals on net move to net_tian. The probe is a voltage source vtian from net to net_tian
    and a current source itian into net, with AC levels tian_volts and tian_amps. Copies of both sides' voltages
    on the inner nodes tian_amplifier and tian_feedback keep their names when net is a port.
    """
    net, far = net.lower(), net.lower() + PROBE_SIDE
    patterns = [pattern.lower() for pattern in feedback]
    lines, inside, found, ports, out = cards(netlist), False, False, [], []
    moved, nets, left = [], set(), 0
    for card in lines:
        words = card.split()
        head = words[0].lower() if words else ""

        # open and close the cell
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
            if inside:
                found, ports = True, _ports(words)
                nets.update(ports)
        elif head.startswith(".ends") and inside:
            out += [f"vtian {net} {far} dc 0 ac {{tian_volts}}", f"itian 0 {net} dc 0 ac {{tian_amps}}",
                    f"etian_amplifier tian_amplifier 0 {net} 0 1", f"etian_feedback tian_feedback 0 {far} 0 1"]
            inside = False

        # move the feedback side's terminals
        elif inside and head and head[0] not in "*.":
            count = terminals(words)
            if count is None:
                if net in (word.lower() for word in re.findall(r"[^\s\[\](){}=,%~]+", card)[1:]):
                    raise ProbeError(f"cannot tell the terminals of {words[0]} in {cell}, which names {net}")
                out.append(card)
                continue
            nodes = [word.lower() for word in words[1:1 + count]]
            nets.update(nodes)
            if far in nodes:
                raise ProbeError(f"{cell} already has a net {far}")
            if net in nodes and any(_matches(node, patterns) for node in nodes if node != net):
                words[1:1 + count] = [far if node.lower() == net else node for node in words[1:1 + count]]
                card = " ".join(words)
                moved.append(words[0])
            elif net in nodes:
                left += 1
        out.append(card)

    # refuse a probe that breaks nothing
    if not found:
        raise ProbeError(f"the netlist has no subcircuit {cell}")
    if net not in nets:
        raise ProbeError(f"{cell} has no net {net}")
    for pattern in patterns:
        if not any(fnmatch.fnmatchcase(node, pattern) for node in nets - {net}):
            raise ProbeError(f"{cell} has no net {pattern}")
    split = sorted(node for node in nets if "__" in node and _matches(node.partition("__")[0], [net, *patterns]))
    if split:
        raise ProbeError(f"{', '.join(split)} in {cell} are pieces of a net split by wire resistance, which the probe cannot break")
    if not moved:
        raise ProbeError(f"no element in {cell} joins {net} to {', '.join(patterns)}")
    if not left and net not in ports:
        raise ProbeError(f"every element on {net} in {cell} is on the feedback side, so the amplifier drives nothing")
    return Probed("\n".join(out) + "\n", moved)


def loop_gain(voltage_run, current_run):
    """Return ratio T from the two probe runs (Middlebrook's general feedback theorem).

    voltage_run: (v at net, v at net_tian) with tian_volts = 1 and tian_amps = 0.
    current_run: i(vtian) with tian_volts = 0 and tian_amps = 1.
    """
    amplifier_side, feedback_side = voltage_run
    through = current_run
    voltage_ratio = -amplifier_side / feedback_side
    current_ratio = (1 - through) / through
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
