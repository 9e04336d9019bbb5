# ENC at G = 0 split by source

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, tian
from .measure import ELECTRON
from .post import LOG, height, shaped
from .spiceout import SpiceOutputError, read_values

RAW = "noise_split.raw"
KIT_PREFIX = "sky130_fd_pr__"
TOTAL = "onoise_spectrum"

GROUPS = {
    "input_white": "Input device, white",
    "input_flicker": "Input device, 1/f",
    "sensor": "Sensor parallel (bias resistors, bulk current)",
    "reset": "Reset Mf and its replica",
    "chain_other": "Collecting chain, other devices",
    "nc_chain": "Non-collecting chain",
    "diffamp": "Difference amplifier",
    "shaper": "Shaper",
    "bias": "Bias cell",
    "rest": "Rest (trigger, bench)",
}

# the generators that ngspice reports inside one device, BSIM4, resistor and diode
COMPONENTS = {"rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "id", "igs", "igd", "igb",
              "1overf", "thermal"}
FLICKER = "1overf"
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "f": 2, "h": 2, "b": 2, "e": 4, "g": 4, "m": 4}

# the device totals must add up to the output spectrum within this
TOLERANCE = 1e-3


class SplitError(ValueError):
    pass


def read_raw(path):
    """Vectors of an ASCII ngspice raw file of one real plot: (names in order, {name: array})."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: no such file, so the deck did not write it")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, text = lines[index].partition(":")
        header[key.strip()] = text.strip()
        index += 1
    if index == len(lines):
        raise SplitError(f"{path}: no 'Variables:' line, so this is no ASCII raw file")
    if header.get("Flags", "").lower() != "real":
        raise SplitError(f"{path}: flags {header.get('Flags')!r}, where a real plot was written")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise SplitError(f"{path}: the header gives no number of variables and points") from None

    # variable names
    names = []
    for number, line in enumerate(lines[index + 1:index + 1 + count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise SplitError(f"{path}: variable {number} cannot be read: {line.strip()[:80]}")
        names.append(words[1])
    if len(set(names)) != count:
        raise SplitError(f"{path}: {count - len(set(names))} variable names repeat")
    start = index + 1 + count
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise SplitError(f"{path}: no 'Values:' line after the {count} variables")

    # values, each point an index then one number per variable
    words = " ".join(lines[start + 1:]).split()
    if len(words) != points * (count + 1):
        raise SplitError(f"{path}: {len(words)} numbers where {points} points of {count} variables need "
                         f"{points * (count + 1)}; the run was cut short or garbled")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SplitError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SplitError(f"{path}: the point indices do not count up from 0")
    if not np.all(np.isfinite(table)):
        raise SplitError(f"{path}: a value is not finite")
    return names, {name: table[:, column + 1] for column, name in enumerate(names)}


def logical_lines(text):
    """Cards with each quoted or braced expression made one word."""
    return [re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'|\{[^}]*\}", "0", line)) for line in tian.cards(text)]


def parse_netlist(texts):
    """Subcircuits {name: (ports, elements)} and the top-level elements; each element is (name, nodes, model)."""
    subckts, top = {}, []
    scope = top
    control = False
    for line in logical_lines("\n".join(texts).lower()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0]
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            scope = []
            subckts[words[1]] = (ports, scope)
        elif head == ".ends":
            scope = top
        elif head.startswith("."):
            continue
        elif head[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise SplitError(f"instance without nodes and subcircuit: {line[:80]}")
            scope.append((head, plain[:-1], plain[-1]))
        elif head[0] in NODE_COUNTS:
            count = NODE_COUNTS[head[0]]
            if len(words) < count + 1:
                raise SplitError(f"element with fewer than {count} nodes: {line[:80]}")
            scope.append((head, words[1:1 + count], words[1 + count] if len(words) > 1 + count else ""))
        else:
            raise SplitError(f"element of unknown kind: {line[:80]}")
    return subckts, top


def leaves(subckts, top):
    """Every primitive element and kit device by its path, with its nodes in its own cell and the cells above it."""
    found = {}

    def walk(elements, prefix, cells):
        for name, nodes, model in elements:
            path = prefix + [name]
            if name[0] == "x" and model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nodes):
                    raise SplitError(f"{'.'.join(path)}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                walk(body, path, cells + [model])
            elif name[0] == "x" and not model.startswith(KIT_PREFIX):
                raise SplitError(f"{'.'.join(path)}: subcircuit {model} is not in the netlist")
            else:
                found[".".join(path)] = (nodes, model, cells)

    walk(top, [], [])
    return found


def device_vectors(names):
    """Each device's output-noise vector with its generators: {device: (total name, {component: name})}."""
    present = set(names)
    devices = {}
    for name in names:
        if not name.startswith("onoise") or name == TOTAL:
            continue
        for separator in (".", "_"):
            base, _, tail = name.rpartition(separator)
            if base in present and base != "onoise":
                if tail not in COMPONENTS:
                    raise SplitError(f"{name}: unknown noise generator {tail!r} of {base}")
                break
        else:
            device = name[len("onoise") + 1:]
            if name[len("onoise")] not in "._" or not device:
                raise SplitError(f"{name}: no device in this noise vector's name")
            devices[name] = (device, {})
    for name in names:
        for separator in (".", "_"):
            base, _, tail = name.rpartition(separator)
            if base in devices and tail in COMPONENTS:
                devices[base][1][tail] = name
                break
    return {device: (total, parts) for total, (device, parts) in devices.items()}


def locate(device, found):
    """The netlist element of a noise device: a primitive by its path, or the kit device that holds it."""
    words = device.split(".")
    if len(words) == 1:
        candidates = [device]
    else:
        candidates = [".".join(words[1:]), ".".join(words[1:-1])]
    for candidate in candidates:
        if candidate in found:
            return candidate
    raise SplitError(f"noise device {device} matches no element of the netlist")


def classify(nodes, model, cells):
    """The group of a device, or 'input' for the collecting input device, whose generators split later.

    Inside csa_pair the devices are named by the extraction, so its groups follow the nets:
    a device on any net of the non-collecting chain (name ending in _nc) belongs to that chain,
    an nfet with its gate on in_c between fold_c and vss is the input device, and a pfet with
    its gate on irst_c is the reset Mf or its replica. The other cells are read by instance.
    """
    if "sensor" in cells:
        return "sensor"
    if "csa_pair" in cells:
        if any(node.endswith("_nc") for node in nodes):
            return "nc_chain"
        if "nfet" in model and len(nodes) == 4 and nodes[1] == "in_c" and {nodes[0], nodes[2]} == {"fold_c", "vss"}:
            return "input"
        if "pfet" in model and len(nodes) == 4 and nodes[1] == "irst_c":
            return "reset"
        return "chain_other"
    for group in ("diffamp", "shaper", "bias"):
        if group in cells:
            return group
    return "rest"


def group_power(names, vectors, netlist_texts):
    """Noise power density of each group at each frequency, and each device's own power and group."""
    found = leaves(*parse_netlist(netlist_texts))
    devices = device_vectors(names)
    if not devices:
        raise SplitError("the raw file holds no device noise; run .noise with one point per summary")
    power = {group: 0.0 for group in GROUPS}
    owners = {}
    for device, (total, parts) in sorted(devices.items()):
        element = locate(device, found)
        nodes, model, _ = found[element]
        group = classify(*found[element])
        density = vectors[total]
        if np.any(density < 0):
            raise SplitError(f"{total}: a negative noise density")

        # the generators must make up the device's own total
        if parts:
            summed = sum(vectors[part] ** 2 for part in parts.values())
            if not np.allclose(summed, density ** 2, rtol=TOLERANCE, atol=1e-40):
                raise SplitError(f"{device}: its generators do not add up to its total")
        if group == "input":
            if FLICKER not in parts:
                raise SplitError(f"{device}: the input device has no 1/f generator")
            flicker = vectors[parts[FLICKER]] ** 2
            power["input_flicker"] = power["input_flicker"] + flicker
            power["input_white"] = power["input_white"] + density ** 2 - flicker
            owners[device] = ("input", density ** 2, nodes, model)
        else:
            power[group] = power[group] + density ** 2
            owners[device] = (group, density ** 2, nodes, model)

    # every group found, and every device accounted for
    empty = [group for group in GROUPS if group != "rest" and not isinstance(power[group], np.ndarray)]
    if empty:
        raise SplitError(f"no device found for {', '.join(empty)}")
    total = vectors[TOTAL] ** 2
    summed = sum(np.broadcast_to(value, total.shape) for value in power.values())
    if not np.allclose(summed, total, rtol=TOLERANCE, atol=1e-40):
        worst = float(np.max(np.abs(summed - total) / np.maximum(total, 1e-40)))
        raise SplitError(f"the devices' noise differs from {TOTAL} by up to {worst:.2%}")
    return power, owners


def enc_table(frequency, power, total, volts_per_electron):
    """ENC of each group and of the total, in electrons."""
    table = {}
    for group, density in power.items():
        density = np.sqrt(np.clip(np.broadcast_to(density, frequency.shape), 0, None))
        table[group] = measure.enc(frequency, density, volts_per_electron)
    table["total"] = measure.enc(frequency, np.sqrt(total), volts_per_electron)
    table["sum"] = math.sqrt(sum(table[group] ** 2 for group in GROUPS))
    return table


def members(owners, group, frequency, volts_per_electron):
    """[(ENC, devices, model, nodes)] of one group, largest first.

    The extraction splits a transistor into its fingers and a string into its units, so the
    devices of one model on the same nets are summed as one member: a MOSFET by its gate and
    its two channel ends, any other device by its nodes."""
    summed = {}
    for device, (member, power, nodes, model) in owners.items():
        if member != group:
            continue
        if len(nodes) == 4 and model.startswith(KIT_PREFIX) and "fet" in model:
            key = (model, f"gate {nodes[1]}, channel {' '.join(sorted((nodes[0], nodes[2])))}")
        else:
            key = (model, " ".join(nodes))
        count, total = summed.get(key, (0, 0.0))
        summed[key] = (count + 1, total + power)
    listed = [(measure.enc(frequency, np.sqrt(total), volts_per_electron), count, model, nodes)
              for (model, nodes), (count, total) in summed.items()]
    return sorted(listed, reverse=True)


def netlist_texts(folder):
    texts = []
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        if not path.is_file():
            raise SplitError(f"{path}: no such file, so the netlist that was simulated is unknown")
        texts.append(path.read_text(errors="replace"))
    return texts


def split(folder):
    values = read_values(folder / LOG, ["charge"])
    electrons = values["charge"] / ELECTRON
    peak, _ = height(*shaped(folder, "pulse_g0"))
    print(f"noise_split: shaped peak {peak * 1e3:.4g} mV for {electrons:.0f} electrons")

    names, vectors = read_raw(folder / RAW)
    if "frequency" not in vectors or TOTAL not in vectors:
        raise SplitError(f"{folder / RAW}: no frequency or {TOTAL} vector")
    power, owners = group_power(names, vectors, netlist_texts(folder))
    print(f"noise_split: {len(owners)} noisy devices grouped")
    table = enc_table(vectors["frequency"], power, vectors[TOTAL] ** 2, peak / electrons)

    # table, then the figures
    print(f"{'Source':<48} {'ENC (e- rms)':>12} {'Share':>7}")
    for group, label in GROUPS.items():
        print(f"{label:<48} {table[group]:>12.1f} {table[group] ** 2 / table['total'] ** 2:>7.1%}")
    print(f"{'Quadrature sum':<48} {table['sum']:>12.1f}")
    print(f"{'Total':<48} {table['total']:>12.1f}")
    frequency = vectors["frequency"]
    ranked = sorted(((measure.enc(frequency, np.sqrt(share), peak / electrons), device)
                     for device, (group, share, *_) in owners.items()), reverse=True)
    for enc, device in ranked[:5]:
        print(f"noise_split: {device} ({owners[device][0]}) gives {enc:.1f} e-")

    # list the members of the collecting chain's rest and of the shaper
    for group in ("chain_other", "shaper"):
        print(f"noise_split: {GROUPS[group]}, by member (devices, model, nodes, ENC):")
        for enc, count, model, nodes in members(owners, group, frequency, peak / electrons):
            print(f"noise_split:   {count:3d} x {model.removeprefix(KIT_PREFIX)} {nodes} {enc:.1f} e-")
    for group in (*GROUPS, "sum", "total"):
        print(f"enc_{group}_e = {table[group]:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the ENC at G = 0 by noise source.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    print(f"reading the noise split in {arguments.dir}")
    try:
        split(Path(arguments.dir))
    except (SplitError, SpiceOutputError, measure.MeasureError) as error:
        print(f"error: noise_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
