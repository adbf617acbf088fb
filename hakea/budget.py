"""Budget figures from the gm/ID tables: the pair's transconductance over the corners and the phase range it gives.

Prints the lines that "Budgets" quotes; run after `make tables`.
"""

import math

import numpy as np

from hakea.corners import ROOT, corners

CARRIER = 1e6
CAP = 40e-12
CAP_SPREAD = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # cap_cmim area capacitance, cornerCAP.lib
UNIT = 10e-6 * 5.0 / (6 * 4.25)                      # DAC unit current: IREF over six 4.25 um diode fingers, 5 um units
UNIT_WIDTH = 0.95e-6                                 # one pair finger a unit, half the unit current in each half
PAIR_LENGTH = 4e-6
PAIR_VDS = 1.0
BASE, CODES = 25, 64


def rows(device, corner, length, vds):
    path = ROOT / "build" / "tables" / f"{device}_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make tables")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    pick = data[np.isclose(data[:, 0], length) & np.isclose(data[:, 1], vds)]
    return pick[np.argsort(pick[:, 3])]


def at_density(device, corner, length, vds, density):
    """gm/ID, VGS and VDsat at a fixed ID/W (a fixed bias current through a fixed device)."""
    pick = rows(device, corner, length, vds)
    return tuple(float(np.interp(density, pick[:, 3], pick[:, col])) for col in (4, 2, 6))


def lag_deg(gm, cap):
    return 2 * math.degrees(math.atan(2 * math.pi * CARRIER * cap / gm))


def main():
    density = UNIT / 2 / UNIT_WIDTH
    gm_id_tt = at_density("nmos", "tt", PAIR_LENGTH, PAIR_VDS, density)[0]
    print(f"pair density {density:.3g} A/m (L {PAIR_LENGTH * 1e6:g} um), gm/ID {gm_id_tt:.2f} at tt")
    print("corner   gm/ID  VGS    VDsat  C/C0  gm/C vs tt  lag code 0  lag code 63  step 0->1")
    for name, corner in corners().items():
        gm_id, vgs, vdsat = at_density("nmos", name, PAIR_LENGTH, PAIR_VDS, density)
        cap = CAP * CAP_SPREAD[corner["cap"]]
        gms = [gm_id * UNIT * (BASE + code) / 2 for code in range(CODES)]
        lags = [lag_deg(gm, cap) for gm in gms]
        ratio = (gm_id / gm_id_tt) / (cap / CAP)
        print(f"{name:8s} {gm_id:5.2f}  {vgs:5.3f}  {vdsat:5.3f}  {cap / CAP:4.2f}  {ratio:10.3f}  "
              f"{lags[0]:10.1f}  {lags[-1]:11.1f}  {lags[0] - lags[1]:9.2f}")


if __name__ == "__main__":
    main()
