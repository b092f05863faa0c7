#!/usr/bin/env python3
"""MOS gm/ID tables"""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from amacorrelator import kit  # noqa: E402

DEVICES = {
    "sg13_hv_nmos": {"lengths": [0.45, 1.0, 2.0, 4.0], "vgs": 3.3, "vds": 1.0, "z1": 0.34, "sign": 1},
    "sg13_hv_pmos": {"lengths": [0.45, 1.0, 2.0, 4.0], "vgs": 3.3, "vds": 1.0, "z1": 0.34, "sign": -1},
    "sg13_lv_nmos": {"lengths": [0.13, 0.5, 1.0, 4.0], "vgs": 1.2, "vds": 0.6, "z1": 0.34, "sign": 1},
    "sg13_lv_pmos": {"lengths": [0.13, 0.5, 1.0, 4.0], "vgs": 1.2, "vds": 0.6, "z1": 0.34, "sign": -1},
}
WIDTH = 10.0
QUANTITIES = ["ids", "gm", "gds", "vdss", "vth", "cgg"]
GM_ID_POINTS = [5, 8, 10, 12, 15, 18, 20]


def sweep(device, spec, length, folder):
    sign = spec["sign"]
    area = WIDTH * spec["z1"]
    perimeter = 2 * (WIDTH + spec["z1"])
    probe = f"@n.x1.n{device}"
    deck = f"""* {device} L={length}u
{kit.header(kit.corners()["tt"])}
Vg g 0 0
Vd d 0 {sign * spec['vds']}
X1 d g 0 0 {device} w={WIDTH}u l={length}u as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u
.control
save {' '.join(f'{probe}[{name}]' for name in QUANTITIES)}
dc Vg 0 {sign * spec['vgs']} {sign * 0.01}
wrdata table.txt {' '.join(f'{probe}[{name}]' for name in QUANTITIES)}
.endc
.end
"""
    kit.run(deck, folder, "table")
    data = np.loadtxt(Path(folder) / "table.txt")
    vgs = np.abs(data[:, 0])
    columns = {name: np.abs(data[:, 2 * index + 1]) for index, name in enumerate(QUANTITIES)}
    return vgs, columns


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    out.mkdir(parents=True, exist_ok=True)
    summary = [["device", "l_um", "gm_id", "id_w_a_per_m", "gm_gds", "vdsat_v", "vgs_v", "vth_v", "ft_ghz"]]
    for device, spec in DEVICES.items():
        rows = [["l_um", "vgs_v", "id_w_a_per_m", "gm_id", "gm_gds", "vdsat_v", "vth_v", "ft_ghz"]]
        for length in spec["lengths"]:
            print(f"sweeping {device} L={length} um", flush=True)
            vgs, column = sweep(device, spec, length, out / "work" / f"{device}_{length}")
            keep = column["ids"] > 1e-12
            ids, gm = column["ids"][keep], column["gm"][keep]
            gm_id = gm / ids
            id_w = ids / (WIDTH * 1e-6)
            gm_gds = gm / np.maximum(column["gds"][keep], 1e-15)
            ft = gm / (2 * np.pi * np.maximum(column["cgg"][keep], 1e-18)) / 1e9
            for index in range(len(ids)):
                rows.append([length, round(vgs[keep][index], 3), f"{id_w[index]:.4g}", f"{gm_id[index]:.4g}",
                             f"{gm_gds[index]:.4g}", f"{column['vdss'][keep][index]:.4g}",
                             f"{column['vth'][keep][index]:.4g}", f"{ft[index]:.4g}"])

            # interpolate at round gm/ID on the strong-inversion side of the peak
            peak = int(np.argmax(gm_id))
            falling = slice(peak, None)
            for target in GM_ID_POINTS:
                if not gm_id[falling].min() <= target <= gm_id[falling].max():
                    continue
                order = np.argsort(gm_id[falling])
                def at(values):
                    return float(np.interp(target, gm_id[falling][order], values[falling][order]))
                summary.append([device, length, target, f"{at(id_w):.4g}", f"{at(gm_gds):.4g}",
                                f"{at(column['vdss'][keep]):.4g}", f"{at(vgs[keep]):.4g}",
                                f"{at(column['vth'][keep]):.4g}", f"{at(ft):.4g}"])
        with open(out / f"{device}.csv", "w", newline="") as handle:
            csv.writer(handle).writerows(rows)
    with open(out / "mos_summary.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(summary)
    print(f"wrote {out}/mos_summary.csv with {len(summary) - 1} rows")


if __name__ == "__main__":
    main()
