"""gm/ID tables of the sg13_lv devices, swept in ngspice at one corner.

    python3 sizing/gmid.py [corner]     writes build/tables/gmid_<corner>.csv
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rxlane import spice  # noqa: E402

LENGTHS_UM = [0.13, 0.18, 0.26, 0.5, 1.0]
WIDTH_UM = 10.0
VDS = 0.4


def sweep(corner: spice.Corner) -> list[str]:
    rows = []
    for polarity in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            sign = 1 if polarity == "nmos" else -1
            bulk = "0" if polarity == "nmos" else "vb"
            body = f"""
vb vb 0 {1.2 if polarity == 'pmos' else 0}
vd d 0 {sign * VDS + (1.2 if polarity == 'pmos' else 0)}
vg g 0 0
xm d g s {bulk} sg13_lv_{polarity} w={WIDTH_UM}u l={length}u ng=4
vs s 0 {1.2 if polarity == 'pmos' else 0}
.control
save all @n.xm.nsg13_lv_{polarity}[gm] @n.xm.nsg13_lv_{polarity}[gds] @n.xm.nsg13_lv_{polarity}[cgg] @n.xm.nsg13_lv_{polarity}[ids]
dc vg {'0.15 1.0 0.01' if polarity == 'nmos' else '1.05 0.2 -0.01'}
wrdata table.txt @n.xm.nsg13_lv_{polarity}[gm] @n.xm.nsg13_lv_{polarity}[gds] @n.xm.nsg13_lv_{polarity}[cgg] @n.xm.nsg13_lv_{polarity}[ids]
.endc
"""
            folder = spice.run(corner, f"gmid_{polarity}_{length}", body)
            data = spice.read_table(folder / "table.txt", 8)
            vgs = np.abs(data[:, 0] - (1.2 if polarity == "pmos" else 0))
            gm, gds, cgg, ids = data[:, 1], data[:, 3], data[:, 5], np.abs(data[:, 7])
            for k in range(len(vgs)):
                if ids[k] <= 0 or cgg[k] <= 0:
                    continue
                rows.append(f"{polarity},{length},{vgs[k]:.3f},{gm[k] / ids[k]:.3f},"
                            f"{ids[k] / WIDTH_UM * 1e6:.4g},{gm[k] / (2 * np.pi * cgg[k]) / 1e9:.4g},"
                            f"{gm[k] / max(gds[k], 1e-15):.4g},{cgg[k] / WIDTH_UM * 1e15:.4g}")
    return rows


def main() -> None:
    name = sys.argv[1] if len(sys.argv) > 1 else "tt"
    out = Path("build/tables")
    corner = spice.Corner.local(name, out / name, cells=[])
    rows = sweep(corner)
    table = out / f"gmid_{name}.csv"
    table.write_text("device,l_um,vgs_v,gm_over_id,id_per_w_ua_um,ft_ghz,gm_over_gds,cgg_ff_per_um\n"
                     + "\n".join(rows) + "\n")
    print(f"wrote {table} ({len(rows)} points, vds {VDS} V)")


if __name__ == "__main__":
    main()
