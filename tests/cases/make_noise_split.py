# Noise split test files

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREQUENCY = np.array([1.0, 51.0, 101.0])

# ENC of each generator in e- over 100 Hz of flat density at 1 uV per electron
BSIM = ("rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "id", "igs", "igd", "igb", "1overf")
MOSFETS = {
    "xchannel.xcsa.x0": ("nfet_01v8", {"id": 300 / 2 ** 0.5, "1overf": 400}),
    "xchannel.xcsa.x1": ("nfet_01v8", {"id": 300 / 2 ** 0.5}),
    "xchannel.xcsa.x2": ("pfet_01v8_lvt", {"id": 80}),
    "xchannel.xcsa.x3": ("pfet_01v8_lvt", {"1overf": 60}),
    "xchannel.xcsa.x4": ("pfet_01v8", {"id": 90}),
    "xchannel.xcsa.x5": ("nfet_01v8", {"id": 30}),
    "xchannel.xcsa.x6": ("pfet_01v8_lvt", {"1overf": 40}),
    "xchannel.xcsa.x7": ("nfet_01v8", {}),
    "xchannel.xdiff.xminv_ga_n": ("nfet_01v8", {}),
    "xchannel.xbias.xmnc": ("nfet_01v8", {"id": 24}),
    "xchannel.xtrigger.xm1": ("nfet_01v8", {}),
}
RESISTORS = {
    "r.xchannel.xdiff.xrc_a1.rbody": 70,
    "r.xchannel.xdiff.xrc_a1.rhead": 0,
    "r.xchannel.xshaper.xr3.rbody": 60,
    "r.xsensor.rb_c": 120,
    "r.xsensor.rb_nc": 0,
    "rga": 7,
}
DIODES = {"d.xsensor.dbulk_c": 160, "d.xsensor.dbulk_nc": 0}


def density(enc):
    return np.full(FREQUENCY.shape, enc * 1e-7)


def vectors():
    """The noise vectors that ngspice 45 writes, named as it names them."""
    out = {"frequency": FREQUENCY, "inoise_spectrum": density(1e6)}
    total = np.zeros(FREQUENCY.shape)
    for path, (kind, parts) in MOSFETS.items():
        device = f"onoise.m.{path}.msky130_fd_pr__{kind}"
        power = sum(density(enc) ** 2 for enc in parts.values()) if parts else np.zeros(FREQUENCY.shape)
        out[device] = np.sqrt(power)
        for part in BSIM:
            out[f"{device}.{part}"] = density(parts.get(part, 0))
        total += power
    for name, parts in [(name, {"thermal": enc, "1overf": 0}) for name, enc in RESISTORS.items()] + \
                       [(name, {"id": enc, "rs": 0, "1overf": 0}) for name, enc in DIODES.items()]:
        device = f"onoise_{name}"
        power = sum(density(enc) ** 2 for enc in parts.values())
        out[device] = np.sqrt(power)
        for part, enc in parts.items():
            out[f"{device}_{part}"] = density(enc)
        total += power
    out["onoise_spectrum"] = np.sqrt(total)
    return out


def raw(table):
    names = list(table)
    lines = ["Title: noise split test", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{table[names[0]][point]:.15e}")
        lines += [f"\t{table[name][point]:.15e}" for name in names[1:]]
    return lines


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


# write the clean file, then spoil it as a killed or broken run does
good = raw(vectors())
write("noise_split_good.raw", good)
write("noise_split_truncated.raw", good[:-7])
garbled = list(good)
garbled[-5] = garbled[-5].replace("0.", "O.", 1)
write("noise_split_garbled.raw", garbled)
with_nan = list(good)
with_nan[-3] = "\tnan"
write("noise_split_nan.raw", with_nan)
print("wrote the noise split test files")
