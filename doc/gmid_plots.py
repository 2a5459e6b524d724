"""gm/ID charts of the hv devices across the five corners."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from sizing import gmid, kit  # noqa: E402

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS = (0.5, 2.0)
TEMP = 27
VDS = 1.65
VSB = 0.0
FLOOR = 1e-12

# below 1 MHz (in GHz) the curves only trace the leakage hook past the gm/ID peak
FT_FLOOR = 1e-3

COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}


def curves(table, length):
    """ID/W, gm/ID and ft over the VGS grid, without the leakage tail."""
    current = table.along("ID", length, VDS, VSB)
    gm = table.along("GM", length, VDS, VSB)
    cgg = table.along("CGG", length, VDS, VSB)
    keep = current > FLOOR
    return current[keep], gm[keep] / current[keep], gm[keep] / (2 * math.pi * cgg[keep])


def chart(data, name, pick, xlabel, ylabel, log_x, y_floor=None):
    """One panel per device and length, one curve per corner."""
    fig, axes = plt.subplots(len(DEVICES), len(LENGTHS), figsize=(9, 7), sharex=True, sharey=True, squeeze=False)
    for row, device in enumerate(DEVICES):
        for column, length in enumerate(LENGTHS):
            ax = axes[row][column]
            for process in kit.PROCESSES:
                x, y = pick(*data[device, process, length])
                ax.plot(x, y, color=COLOURS[process], label=process, linewidth=1.2)
            ax.set_xscale("log" if log_x else "linear")
            ax.set_yscale("linear" if log_x else "log")
            if y_floor is not None:
                ax.set_ylim(y_floor, None)
            ax.set_title(f"{device}, L = {length:g} um", fontsize="medium")
    for row in axes:
        row[0].set_ylabel(ylabel)
    for ax in axes[-1]:
        ax.set_xlabel(xlabel)
    for ax in axes.flat:
        ax.grid(True, which="both", alpha=0.3)
    axes[0][0].legend(title="corner", fontsize="small")
    fig.suptitle(f"{TEMP} C, VDS = {VDS:g} V, VSB = {VSB:g} V", fontsize="medium")
    fig.tight_layout()
    fig.savefig(HERE / name, dpi=100)
    plt.close(fig)


def main():
    data = {
        (device, process, length): curves(gmid.load(device, process, TEMP), length)
        for device in DEVICES
        for process in kit.PROCESSES
        for length in LENGTHS
    }

    chart(data, "gmid_id_w.png", lambda current, gm_id, ft: (current, gm_id), "ID/W (A/um)", "gm/ID (1/V)", log_x=True)
    chart(data, "gmid_ft.png", lambda current, gm_id, ft: (gm_id, ft / 1e9), "gm/ID (1/V)", "ft (GHz)", log_x=False, y_floor=FT_FLOOR)

    for device in DEVICES:
        for length in LENGTHS:
            peaks = {process: float(np.max(data[device, process, length][1])) for process in kit.PROCESSES}
            spread = ", ".join(f"{process} {peak:.1f}" for process, peak in peaks.items())
            print(f"{device} L = {length:g} um peak gm/ID: {spread} /V")

            # ft at gm/ID = 10 /V on the strong-inversion side of the peak
            at_ten = []
            for process in kit.PROCESSES:
                _, gm_id, ft = data[device, process, length]
                right = slice(int(np.argmax(gm_id)), None)
                at_ten.append(float(np.interp(10.0, gm_id[right][::-1], ft[right][::-1])))
            print(f"{device} L = {length:g} um ft at gm/ID = 10 /V: tt {at_ten[0] / 1e9:.3g} GHz, corners {min(at_ten) / 1e9:.3g} to {max(at_ten) / 1e9:.3g} GHz")


if __name__ == "__main__":
    main()
