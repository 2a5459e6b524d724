"""The tables' capacitance sums against the terminal currents of a 1 MHz AC run."""

import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from sizing import kit, tables  # noqa: E402

FREQUENCY = 1e6
OPVARS = ("cgg", "cgs", "cgd", "cdd", "cjd", "cgsol", "cgdol", "lp_cgbov")

# VGS, VDS, VSB: saturation, triode, weak inversion with body bias, triode with body bias
BIASES = ((0.8, 1.65, 0.0), (2.0, 0.3, 0.0), (0.3, 1.0, 0.6), (1.5, 0.05, 0.6))


def deck(device, vgs, vds, vsb):
    s = tables.DEVICES[device].sign
    instance = f"@n.xm1.n{device}"
    lines = [
        f"* {device} capacitances at VGS {vgs:g}, VDS {vds:g}, VSB {vsb:g}",
        kit.header("tt", 27).rstrip(),
        f"Vd d 0 dc {s * vds} ac 0",
        f"Vg g 0 dc {s * vgs} ac 1",
        f"Vb b 0 {-s * vsb}",
        "Vs s 0 dc 0 ac 0",
        f"XM1 d g s b {device} w={tables.FINGER_UM:g}u l=0.5u ng=1",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let ac_cgg = -imag(i(Vg)) / (2 * pi * {FREQUENCY:g})",
        "print ac_cgg",
        "alter Vg ac = 0",
        "alter Vd ac = 1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let ac_cgd = imag(i(Vg)) / (2 * pi * {FREQUENCY:g})",
        f"let ac_cdd = -imag(i(Vd)) / (2 * pi * {FREQUENCY:g})",
        "print ac_cgd ac_cdd",
        "alter Vd ac = 0",
        "alter Vs ac = 1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let ac_cgs = imag(i(Vg)) / (2 * pi * {FREQUENCY:g})",
        "print ac_cgs",
        "op",
    ]
    lines += [f"let op_{name} = {instance}[{name}]" for name in OPVARS]
    lines += ["print " + " ".join(f"op_{name}" for name in OPVARS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    print("| device | VGS, VDS, VSB (V) | Cgg | Cgs | Cgd | Cdd |")
    print("|---|---|---:|---:|---:|---:|")
    with tempfile.TemporaryDirectory() as folder:
        for device in tables.DEVICES:
            for index, bias in enumerate(BIASES):
                v = kit.values(kit.run(deck(device, *bias), Path(folder) / f"{device}_{index}"))
                sums = {
                    "cgg": v["op_cgg"] + v["op_cgsol"] + v["op_cgdol"] + v["op_lp_cgbov"],
                    "cgs": v["op_cgs"] + v["op_cgsol"],
                    "cgd": v["op_cgd"] + v["op_cgdol"],
                    "cdd": v["op_cdd"] + v["op_cjd"] + v["op_cgdol"],
                }
                errors = " | ".join(f"{100 * (sums[name] / v[f'ac_{name}'] - 1):+.2f} %" for name in ("cgg", "cgs", "cgd", "cdd"))
                print(f"| {device} | {', '.join(f'{value:g}' for value in bias)} | {errors} |")


if __name__ == "__main__":
    main()
