"""gm/ID tables of the sg13_hv MOS devices, made in ngspice.

python3 -m kitebridge.gmid [--process tt] writes build/gmid/PROCESS_TYPE_L.csv and prints a short table
of gm/ID against current density for each length.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from kitebridge import ngspice

LENGTHS_UM = (0.45, 1.0, 2.0, 4.0)
WIDTH_UM = 10.0
VDS = 1.0


def sweep_deck(device, length_um, process, temp):
    sign = -1 if device == "pmos" else 1
    lines = [f"* gm/ID sweep {device} L={length_um}u"]
    lines += ngspice.model_lines(process)
    lines += [
        f".temp {temp}",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        f"xm d g 0 0 sg13_hv_{device} w={WIDTH_UM}u l={length_um}u",
        ".control",
        "set num_threads=1",
        f"dc vg 0 {sign * 2.5} {sign * 0.005}",
        "wrdata sweep.txt i(vd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def table(device, length_um, process="tt", temp=27, folder="build/gmid"):
    run_folder = Path(folder) / f"{process}_{device}_{length_um}"
    ngspice.run(sweep_deck(device, length_um, process, temp), run_folder)
    data = np.loadtxt(run_folder / "sweep.txt")
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    gm = np.gradient(current, vgs)
    keep = current > 1e-9
    gm_id = gm[keep] / current[keep]
    density = current[keep] / WIDTH_UM * 1e6
    return vgs[keep], density, gm_id


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--process", default="tt", choices=sorted(ngspice.CORNER_LIBS))
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)

    out = Path("build/gmid")
    out.mkdir(parents=True, exist_ok=True)
    targets = (5, 8, 10, 12, 15, 20)
    print(f"# sg13_hv, {args.process}, {args.temp} C, |VDS| = {VDS} V: ID/W in uA/um and |VGS| at each gm/ID")
    print("device L_um " + " ".join(f"gmid{t:>2}" for t in targets))
    for device in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            vgs, density, gm_id = table(device, length, args.process, args.temp, out)
            rows = np.column_stack([vgs, density, gm_id])
            np.savetxt(out / f"{args.process}_{device}_{length}.csv", rows, delimiter=",",
                       header="vgs_v,id_per_w_ua_um,gm_id_per_v", comments="")
            cells = []
            for target in targets:
                # strong-inversion side of the peak
                peak = int(np.argmax(gm_id))
                side = gm_id[peak:]
                index = peak + int(np.argmin(np.abs(side - target)))
                cells.append(f"{density[index]:.3g}@{vgs[index]:.2f}")
            print(f"{device} {length:4} " + " ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
