#!/usr/bin/env python3
"""Size devices from the project's gm/ID and inverter delay tables (made by tables/gen_tables.py).

    lookup(device, corner, L_um, gm_over_id)        -> dict(vgs, id_per_w, gds_over_id, cgg_per_w, ...)
    width_for(device, corner, L_um, gm_over_id, id_a) -> dict(w_um, vgs, gm, gds, cgg, ft_hz, ...)
    inv_delay(corner, fanout)                        -> dict(tphl_ps, tplh_ps, trise_ps, tfall_ps)

device is "nmos" or "pmos" (sg13_lv), corner "tt" or "ss_cold" (see the CSV headers). Only the
moderate-to-strong inversion branch is used (|VGS| above the VGS of peak gm/ID), where gm/ID falls
monotonically with VGS. Between table points: VGS is linear in gm/ID, log(ID/W) and the other
columns are linear in VGS. An L between two table lengths is interpolated linearly in L between
the two lookups (the result says so); an L or gm/ID outside the table raises ValueError.
vgs is |VGS| (source minus gate for the PMOS); currents are magnitudes.

Command line:
    python3 tables/lookup.py                           a few sizing examples
    python3 tables/lookup.py pmos tt 0.5 15 150e-6     W and |VGS| for 150 uA at gm/ID = 15
    python3 tables/lookup.py nmos ss_cold 0.13 10      per-width figures at gm/ID = 10
    python3 tables/lookup.py inv tt 4                  unit inverter delay at fan-out 4
"""

import csv
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
DEVICES = ("nmos", "pmos")
GMID_COLUMNS = ["corner", "L_um", "vgs_v", "id_per_w_a_per_um", "gm_over_id", "gds_over_id",
                "cgg_per_w_f_per_um"]
INV_COLUMNS = ["corner", "fanout", "tphl_ps", "tplh_ps", "trise_ps", "tfall_ps"]

_cache = {}


def _read_csv(name, columns):
    path = os.path.join(HERE, name)
    with open(path) as f:
        lines = [ln for ln in f if not ln.startswith("#") and ln.strip()]
    rows = list(csv.reader(lines))
    if rows[0] != columns:
        raise ValueError(f"{name}: columns {rows[0]}, expected {columns}")
    return rows[1:]


def gmid_table(device):
    """{(corner, L_um): {column: numpy array}} for one device, rows in rising VGS."""
    if device not in DEVICES:
        raise ValueError(f"device must be one of {DEVICES}, not {device!r}")
    key = ("gmid", device)
    if key not in _cache:
        out = {}
        for r in _read_csv(f"gmid_{device}.csv", GMID_COLUMNS):
            out.setdefault((r[0], float(r[1])), []).append([float(x) for x in r[2:]])
        tab = {}
        for k, vals in out.items():
            a = np.array(vals)
            a = a[np.argsort(a[:, 0])]
            tab[k] = {c: a[:, i] for i, c in enumerate(GMID_COLUMNS[2:])}
        _cache[key] = tab
    return _cache[key]


def lengths(device, corner):
    ls = sorted(l for c, l in gmid_table(device) if c == corner)
    if not ls:
        raise ValueError(f"no corner {corner!r} in gmid_{device}.csv")
    return ls


def _lookup_at_table_l(device, corner, l_um, gm_over_id):
    t = gmid_table(device)[(corner, l_um)]
    gmid = t["gm_over_id"]
    k = int(np.argmax(gmid))  # start of the moderate/strong inversion branch
    g = gmid[k:]
    if np.any(np.diff(g) > 0):
        raise ValueError(f"{device} {corner} L={l_um}: gm/ID not monotonic above its peak")
    if not g[-1] <= gm_over_id <= g[0]:
        raise ValueError(f"{device} {corner} L={l_um}: gm/ID {gm_over_id} outside "
                         f"{g[-1]:.3g} .. {g[0]:.3g} (|VGS| {t['vgs_v'][k]:.2f} .. {t['vgs_v'][-1]:.2f} V)")
    vgs_b = t["vgs_v"][k:]
    vgs = float(np.interp(gm_over_id, g[::-1], vgs_b[::-1]))

    def at(col):
        return float(np.interp(vgs, vgs_b, t[col][k:]))
    id_per_w = float(np.exp(np.interp(vgs, vgs_b, np.log(t["id_per_w_a_per_um"][k:]))))
    return {"vgs": vgs, "id_per_w": id_per_w, "gds_over_id": at("gds_over_id"),
            "cgg_per_w": at("cgg_per_w_f_per_um")}


def lookup(device, corner, L_um, gm_over_id):
    """Per-width operating point of `device` at `corner`, length L_um, at the given gm/ID.

    Returns vgs (|VGS|, V), id_per_w (A/um), gds_over_id (1/V), cgg_per_w (F/um), and the inputs.
    """
    ls = lengths(device, corner)
    L_um = float(L_um)
    res = {"device": device, "corner": corner, "L_um": L_um, "gm_over_id": float(gm_over_id)}
    exact = [l for l in ls if abs(l - L_um) < 1e-9]
    if exact:
        res.update(_lookup_at_table_l(device, corner, exact[0], gm_over_id))
        res["L_interpolated"] = False
        return res
    if not ls[0] < L_um < ls[-1]:
        raise ValueError(f"L = {L_um} um outside the table ({ls[0]} .. {ls[-1]} um)")
    j = int(np.searchsorted(ls, L_um))
    la, lb = ls[j - 1], ls[j]
    a = _lookup_at_table_l(device, corner, la, gm_over_id)
    b = _lookup_at_table_l(device, corner, lb, gm_over_id)
    f = (L_um - la) / (lb - la)
    for k in a:
        res[k] = a[k] + f * (b[k] - a[k])
    res["L_interpolated"] = True
    return res


def width_for(device, corner, L_um, gm_over_id, id_a):
    """Width (um) that carries |ID| = id_a at the given gm/ID, with the resulting small-signal figures."""
    r = lookup(device, corner, L_um, gm_over_id)
    w_um = abs(id_a) / r["id_per_w"]
    gm = gm_over_id * abs(id_a)
    cgg = r["cgg_per_w"] * w_um
    r.update({"id_a": abs(id_a), "w_um": w_um, "gm": gm, "gds": r["gds_over_id"] * abs(id_a),
              "cgg": cgg, "ft_hz": gm / (2 * math.pi * cgg),
              "intrinsic_gain": gm_over_id / r["gds_over_id"]})
    return r


def inv_delay(corner, fanout):
    """Delay row of the unit inverter at `corner` and table fan-out (1, 2, 4, 8, 16)."""
    key = ("inv",)
    if key not in _cache:
        _cache[key] = {(r[0], int(r[1])): dict(zip(INV_COLUMNS[2:], map(float, r[2:])))
                       for r in _read_csv("inv_delay.csv", INV_COLUMNS)}
    tab = _cache[key]
    if (corner, int(fanout)) not in tab:
        raise ValueError(f"no inverter row for {corner!r}, fan-out {fanout}")
    return dict(tab[(corner, int(fanout))])


def _print_width(device, corner, l_um, gmid, id_a):
    r = width_for(device, corner, l_um, gmid, id_a)
    note = " (L interpolated)" if r["L_interpolated"] else ""
    print(f"{device} {corner} L={l_um:g} um{note}, gm/ID={gmid:g}/V, ID={id_a * 1e6:.4g} uA: "
          f"W={r['w_um']:.3f} um, |VGS|={r['vgs']:.3f} V, ID/W={r['id_per_w'] * 1e6:.4g} uA/um, "
          f"gm={r['gm'] * 1e3:.4g} mS, gm/gds={r['intrinsic_gain']:.3g}, "
          f"Cgg={r['cgg'] * 1e15:.4g} fF, fT={r['ft_hz'] / 1e9:.3g} GHz")


def _print_lookup(device, corner, l_um, gmid):
    r = lookup(device, corner, l_um, gmid)
    note = " (L interpolated)" if r["L_interpolated"] else ""
    print(f"{device} {corner} L={l_um:g} um{note}, gm/ID={gmid:g}/V: |VGS|={r['vgs']:.3f} V, "
          f"ID/W={r['id_per_w'] * 1e6:.4g} uA/um, gds/ID={r['gds_over_id']:.4g}/V, "
          f"Cgg/W={r['cgg_per_w'] * 1e15:.4g} fF/um")


def _print_inv(corner, fo):
    r = inv_delay(corner, fo)
    print(f"unit inverter {corner} FO{fo}: tpHL={r['tphl_ps']:.1f} ps, tpLH={r['tplh_ps']:.1f} ps, "
          f"rise={r['trise_ps']:.1f} ps, fall={r['tfall_ps']:.1f} ps (20-80%)")


def main(argv):
    if not argv:
        for corner in ("tt", "ss_cold"):
            for l_um in (0.5, 1.0):
                _print_width("pmos", corner, l_um, 15, 150e-6)
        for corner in ("tt", "ss_cold"):
            for gmid in (5, 10):
                _print_lookup("nmos", corner, 0.13, gmid)
        for corner in ("tt", "ss_cold"):
            _print_inv(corner, 4)
        return 0
    if argv[0] == "inv" and len(argv) == 3:
        _print_inv(argv[1], int(argv[2]))
        return 0
    if argv[0] in DEVICES and len(argv) in (4, 5):
        dev, corner, l_um, gmid = argv[0], argv[1], float(argv[2]), float(argv[3])
        if len(argv) == 5:
            _print_width(dev, corner, l_um, gmid, float(argv[4]))
        else:
            _print_lookup(dev, corner, l_um, gmid)
        return 0
    print(__doc__.split("Command line:")[1].rstrip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as e:
        print(f"lookup: {e}", file=sys.stderr)
        sys.exit(1)
