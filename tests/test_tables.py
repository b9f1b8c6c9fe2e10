"""Generated design tables and their lookup."""

import csv
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "tables")
sys.path.insert(0, TABLES)

import lookup  # noqa: E402

CORNERS = {"tt", "ss_cold"}
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
FANOUTS = [1, 2, 4, 8, 16]
VDD = {"tt": 1.20, "ss_cold": 1.08}


def read(name):
    # committed outputs of `make tables` (python3 tables/gen_tables.py): a missing or malformed
    # file fails
    path = os.path.join(TABLES, name)
    assert os.path.getsize(path) < 200_000, f"{name} is too large"
    with open(path) as f:
        text = f.read()
    comments = [ln for ln in text.splitlines() if ln.startswith("#")]
    body = [ln for ln in text.splitlines() if ln and not ln.startswith("#")]
    assert text.startswith("#"), f"{name} does not start with its comment header"
    assert any("GENERATED" in c and "make tables" in c and "gen_tables.py" in c for c in comments)
    rows = list(csv.reader(body))
    return comments, rows[0], rows[1:]


def gmid(device):
    _c, head, rows = read(f"gmid_{device}.csv")
    assert head == lookup.GMID_COLUMNS
    out = {}
    for r in rows:
        vals = [float(x) for x in r[1:]]  # raises on an unparsed field
        out.setdefault((r[0], vals[0]), []).append(vals[1:])
    return out


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gmid_table_complete(device):
    t = gmid(device)
    assert {c for c, _ in t} == CORNERS
    for corner in CORNERS:
        assert sorted(l for c, l in t if c == corner) == LENGTHS
        for l_um in LENGTHS:
            rows = t[(corner, l_um)]
            vgs = [r[0] for r in rows]
            assert vgs[0] == pytest.approx(0.10)
            assert vgs[-1] == pytest.approx(VDD[corner])
            assert len(vgs) == round((VDD[corner] - 0.10) / 0.01) + 1
            assert all(all(v > 0 for v in r) for r in rows)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gmid_trends(device):
    t = gmid(device)
    for (corner, l_um), rows in t.items():
        idw = [r[1] for r in rows]
        assert all(b > a for a, b in zip(idw, idw[1:])), f"ID/W not rising: {corner} L={l_um}"
        g = [r[2] for r in rows]
        # strong inversion: from the first point with gm/ID below 10 /V up to VDD
        k = next(i for i, v in enumerate(g) if v < 10)
        assert all(b < a for a, b in zip(g[k:], g[k + 1:])), f"gm/ID not falling: {corner} L={l_um}"
        assert max(g) > 20, f"no weak/moderate inversion reached: {corner} L={l_um}"


def test_inverter_delay_rises_with_fanout():
    _c, head, rows = read("inv_delay.csv")
    assert head == lookup.INV_COLUMNS
    by = {}
    for r in rows:
        by[(r[0], int(r[1]))] = [float(x) for x in r[2:]]
    assert set(by) == {(c, f) for c in CORNERS for f in FANOUTS}
    for corner in CORNERS:
        for q in range(4):  # tphl, tplh, trise, tfall
            seq = [by[(corner, f)][q] for f in FANOUTS]
            assert all(v > 0 for v in seq)
            assert all(b > a for a, b in zip(seq, seq[1:])), f"{corner} column {head[2 + q]}"
    # the slow, cold, low-supply condition is the slower one
    assert by[("ss_cold", 4)][0] > by[("tt", 4)][0]
    assert by[("ss_cold", 4)][1] > by[("tt", 4)][1]


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_lookup_returns_table_rows(device):
    t = gmid(device)
    checked = 0
    for (corner, l_um), rows in sorted(t.items()):
        g = [r[2] for r in rows]
        k = g.index(max(g))
        for r in rows[k + 2::12]:  # fixed rows on the monotonic branch
            vgs, idw, gmid_v, gdsid, cggw = r
            res = lookup.lookup(device, corner, l_um, gmid_v)
            assert res["vgs"] == pytest.approx(vgs, rel=0.01)
            assert res["id_per_w"] == pytest.approx(idw, rel=0.01)
            assert res["gds_over_id"] == pytest.approx(gdsid, rel=0.01)
            assert res["cgg_per_w"] == pytest.approx(cggw, rel=0.01)
            w = lookup.width_for(device, corner, l_um, gmid_v, 100e-6)
            assert w["w_um"] == pytest.approx(100e-6 / idw, rel=0.01)
            checked += 1
    assert checked > 100


def test_lookup_rejects_out_of_range():
    with pytest.raises(ValueError):
        lookup.lookup("nmos", "tt", 0.13, 100.0)
    with pytest.raises(ValueError):
        lookup.lookup("nmos", "tt", 5.0, 10.0)
    with pytest.raises(ValueError):
        lookup.lookup("nmos", "no_such_corner", 0.13, 10.0)
    with pytest.raises(ValueError):
        lookup.inv_delay("tt", 3)


def test_lookup_interpolates_between_lengths():
    a = lookup.lookup("pmos", "tt", 0.5, 15)
    b = lookup.lookup("pmos", "tt", 0.75, 15)
    m = lookup.lookup("pmos", "tt", 0.6, 15)
    assert m["L_interpolated"] and not a["L_interpolated"]
    lo, hi = sorted([a["id_per_w"], b["id_per_w"]])
    assert lo <= m["id_per_w"] <= hi
