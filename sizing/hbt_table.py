#!/usr/bin/env python3
"""npn13G2 unit tables"""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from amacorrelator import kit  # noqa: E402

TEMPERATURES = [-20, 27, 85]
CURRENTS_MA = [0.0625, 0.125, 0.25, 0.5, 1.0, 2.0]
VCE = 1.0
PROBE = "@q.xq.qnpn13g2"
QUANTITIES = ["ic", "gm", "cbe", "cbc", "cbep", "cbcp", "vbe"]


def sweep(temp, folder):
    deck = f"""* npn13G2 unit at {temp} C
{kit.header(kit.corners()["tt"], temp=temp)}
Vb b 0 0.6
Vc c 0 {VCE}
XQ c b 0 0 npn13G2 Nx=1
.control
save {' '.join(f'{PROBE}[{name}]' for name in QUANTITIES)}
dc Vb 0.6 1.0 0.002
wrdata table.txt {' '.join(f'{PROBE}[{name}]' for name in QUANTITIES)}
.endc
.end
"""
    kit.run(deck, folder, "table")
    data = np.loadtxt(Path(folder) / "table.txt")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(QUANTITIES)}


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    out.mkdir(parents=True, exist_ok=True)
    full = [["temp_c", "vbe_terminal_v", "vbe_internal_v", "ic_ma", "gm_ic_per_v", "ft_ghz"]]
    summary = [["temp_c", "ic_ma", "vbe_terminal_v", "gm_ic_per_v", "ft_ghz"]]
    for temp in TEMPERATURES:
        print(f"sweeping npn13G2 at {temp} C", flush=True)
        vb, column = sweep(temp, out / "work" / f"npn13g2_{temp}")
        ic = column["ic"]
        keep = ic > 1e-9
        capacitance = column["cbe"] + column["cbc"] + column["cbep"] + column["cbcp"]
        ft = column["gm"] / (2 * np.pi * capacitance) / 1e9
        gm_ic = column["gm"] / np.maximum(ic, 1e-15)
        for index in np.flatnonzero(keep):
            full.append([temp, round(vb[index], 4), f"{column['vbe'][index]:.4f}", f"{ic[index] * 1e3:.4g}",
                         f"{gm_ic[index]:.4g}", f"{ft[index]:.4g}"])
        for current in CURRENTS_MA:
            log_ic = np.log(ic[keep] * 1e3)
            def at(values):
                return float(np.interp(np.log(current), log_ic, values[keep]))
            summary.append([temp, current, f"{at(vb):.4f}", f"{at(gm_ic):.4g}", f"{at(ft):.4g}"])
    with open(out / "npn13g2.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(full)
    with open(out / "npn13g2_summary.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(summary)
    print(f"wrote {out}/npn13g2_summary.csv with {len(summary) - 1} rows")


if __name__ == "__main__":
    main()
