#!/usr/bin/env python3
"""Generate the noshold design tables from ngspice runs on the IHP SG13G2 models.

Run with `make tables` (python3 tables/gen_tables.py). Writes, next to this file:

  gmid_nmos.csv, gmid_pmos.csv   gm/ID tables of sg13_lv_nmos / sg13_lv_pmos
  inv_delay.csv                  delay of the project's unit inverter versus fan-out

Conditions (fixed, no randomness, no mismatch):
  tt       mos_tt, 27 C,  VDD = 1.20 V
  ss_cold  mos_ss, -40 C, VDD = 1.08 V

How each gm/ID column is obtained. One device per L, W = 5 um, one finger, as = ad = W*0.34u,
ps = pd = 2*(W+0.34u), bulk tied to source, |VDS| = VDD/2, a DC sweep of |VGS| from 0.10 V to VDD
in 10 mV steps. The kit's MOS is a subcircuit holding one PSP 103 (OSDI) instance, whose operating
point parameters are saved along the sweep (e.g. @n.xm1.nsg13_lv_nmos[gm]):
  id_per_w_a_per_um   PSP `ids` (channel current, drain to source, magnitude) / W
  gm_over_id          PSP `gm` / `ids`
  gds_over_id         PSP `gds` / `ids`
  cgg_per_w_f_per_um  (PSP `cgg` + `cgsol` + `cgdol`) / W: intrinsic gate capacitance plus both
                      bias-dependent overlap/fringe capacitances, i.e. the total dQg/dVg.
The capacitance sum is checked against an .ac run (imag(I_gate) / (2 pi 1 MHz)) at three biases per
device and condition; the run fails if they differ by more than 2%.

Inverter delay. The unit inverter is sg13_lv_nmos W = 0.5 um and sg13_lv_pmos W = 1.0 um, L = 0.13 um,
one finger, junction areas as above, no wire load. A 50 ps (0-100%) ramp drives a unit inverter
(the driver), which drives the inverter under test, which drives FO unit inverters whose outputs are
left open. All five fan-outs are in one deck, each with its own driver. Measured at the inverter
under test: tpHL/tpLH from input 50% to output 50%, output rise/fall from 20% to 80% of VDD.

At most two ngspice processes run at once; each runs in its own temporary folder with its own
.spiceinit (one thread).
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
MOS_LIB = os.path.join(KIT, "models", "cornerMOSlv.lib")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MOS_LIB_SHOWN = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

# name, model section, temperature (C), VDD (V)
CONDITIONS = [
    ("tt", "mos_tt", 27.0, 1.20),
    ("ss_cold", "mos_ss", -40.0, 1.08),
]
LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
W_GMID_UM = 5.0
VGS_START, VGS_STEP = 0.10, 0.01
FANOUTS = [1, 2, 4, 8, 16]
INV_WN_UM, INV_WP_UM, INV_L_UM = 0.5, 1.0, 0.13
RAMP_PS = 50.0
AC_FREQ = 1e6
AC_CHECK_TOL = 0.02
MAX_PROCS = 2
TIMEOUT_S = 600

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def junction(w_um):
    """Single-finger source/drain area (m2) and perimeter (m): 0.34 um diffusion extension."""
    area = w_um * 0.34e-12
    perim = 2.0 * (w_um + 0.34) * 1e-6
    return area, perim


def mos_line(name, d, g, s, b, cell, w_um, l_um):
    a, p = junction(w_um)
    return (f"{name} {d} {g} {s} {b} {cell} w={w_um:g}u l={l_um:g}u ng=1 "
            f"as={a:.6g} ad={a:.6g} ps={p:.6g} pd={p:.6g}")


def spiceinit_text():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(KIT, 'osdi', f)}" for f in OSDI]
    return "\n".join(lines) + "\n"


def ngspice_version():
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    if not m:
        raise RuntimeError("cannot read the ngspice version from `ngspice -v`")
    return m.group(1)


def run_ngspice(tag, deck, outputs):
    """Run one deck in a fresh folder; return (stdout, {output file: text})."""
    work = tempfile.mkdtemp(prefix=f"nsh_tables_{tag}_")
    try:
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            f.write(spiceinit_text())
        with open(os.path.join(work, "deck.cir"), "w") as f:
            f.write(deck)
        env = dict(os.environ, SPICE_USERINIT_DIR=work)
        r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=work, env=env,
                           capture_output=True, text=True, timeout=TIMEOUT_S)
        log = r.stdout + r.stderr
        if r.returncode != 0:
            raise RuntimeError(f"ngspice failed for {tag} (rc {r.returncode}):\n{log[-3000:]}")
        for bad in ("Error", "error:", "Timestep too small", "timestep too small"):
            if bad in log:
                raise RuntimeError(f"ngspice reported '{bad}' for {tag}:\n{log[-3000:]}")
        files = {}
        for name in outputs:
            path = os.path.join(work, name)
            if not os.path.exists(path):
                raise RuntimeError(f"ngspice wrote no {name} for {tag}:\n{log[-3000:]}")
            with open(path) as f:
                files[name] = f.read()
        return log, files
    finally:
        shutil.rmtree(work, ignore_errors=True)


# ---------------------------------------------------------------- gm/ID sweeps

def vgs_grid(vdd):
    n = int(round((vdd - VGS_START) / VGS_STEP)) + 1
    return np.round(VGS_START + VGS_STEP * np.arange(n), 6)


def gmid_deck(dev, corner):
    name, section, temp, vdd = corner
    cell = DEVICES[dev]
    sign = 1.0 if dev == "nmos" else -1.0  # PMOS: gate and drain below the source (vdd)
    src = "0" if dev == "nmos" else "vdd"
    lines = [f"* gm/ID sweep, {cell}, {name}",
             f".lib {MOS_LIB} {section}",
             f".temp {temp:g}",
             f"vdd vdd 0 {vdd:g}",
             f"vg g {src} 0 ac 1",
             f"vd d {src} {sign * vdd / 2:g}"]
    params = []
    for k, l_um in enumerate(LENGTHS_UM, 1):
        # vgiK: 0 V ammeter on each gate, for the .ac check of Cgg
        lines.append(f"vgi{k} g g{k} 0")
        lines.append(mos_line(f"xm{k}", "d", f"g{k}", src, src, cell, W_GMID_UM, l_um))
        inst = f"@n.xm{k}.n{cell}"
        params.append([f"{inst}[{p}]" for p in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")])
    flat = [p for ps in params for p in ps]
    grid = vgs_grid(vdd)
    checks = [0.30, round(vdd / 2, 3), vdd]
    ctl = [".control",
           "save " + " ".join(flat) + " " + " ".join(f"i(vgi{k})" for k in range(1, len(LENGTHS_UM) + 1)),
           f"dc vg {sign * grid[0]:g} {sign * grid[-1]:g} {sign * VGS_STEP:g}",
           "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
           "wrdata sweep.txt " + " ".join(flat)]
    for j, v in enumerate(checks):
        ctl.append(f"alter vg dc={sign * v:g}")
        ctl.append(f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}")
        for k in range(1, len(LENGTHS_UM) + 1):
            p = params[k - 1]
            ctl.append(f"let cop = {p[3]} + {p[4]} + {p[5]}")
            ctl.append(f"let cac = abs(imag(i(vgi{k}))) / (2*pi*{AC_FREQ:g})")
            ctl.append(f'echo "ACCHK {v:g} {k} $&cop $&cac"')
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def parse_wrdata(text):
    rows = text.strip().splitlines()
    head = rows[0].split()
    data = np.array([[float(x) for x in r.split()] for r in rows[1:]])
    if data.shape[1] != len(head):
        raise RuntimeError("wrdata columns do not match its header")
    return head, data


def gmid_run(dev, corner):
    name, _section, _temp, vdd = corner
    log, files = run_ngspice(f"gmid_{dev}_{name}", gmid_deck(dev, corner), ["sweep.txt"])
    head, data = parse_wrdata(files["sweep.txt"])
    grid = vgs_grid(vdd)
    vgs = np.abs(data[:, 0])
    if len(vgs) != len(grid) or np.max(np.abs(vgs - grid)) > 1e-6:
        raise RuntimeError(f"{dev} {name}: sweep points differ from the 10 mV grid")
    cell = DEVICES[dev]
    col = {h: i for i, h in enumerate(head)}
    # AC check of the capacitance sum
    acl = [ln.split() for ln in log.splitlines() if ln.startswith("ACCHK")]
    if len(acl) != 3 * len(LENGTHS_UM):
        raise RuntimeError(f"{dev} {name}: expected {3 * len(LENGTHS_UM)} AC checks, got {len(acl)}")
    worst = 0.0
    for _tag, v, k, cop, cac in acl:
        err = abs(float(cop) - float(cac)) / float(cac)
        worst = max(worst, err)
        if err > AC_CHECK_TOL:
            raise RuntimeError(f"{dev} {name} L#{k} VGS {v}: op Cgg {cop} vs ac {cac}")
    rows = []
    for k, l_um in enumerate(LENGTHS_UM, 1):
        inst = f"@n.xm{k}.n{cell}"

        def c(p):
            return data[:, col[f"{inst}[{p}]"]]
        ids = np.abs(c("ids"))
        gm = np.abs(c("gm"))
        gds = np.abs(c("gds"))
        cgg = c("cgg") + c("cgsol") + c("cgdol")
        if np.any(ids <= 0) or np.any(cgg <= 0):
            raise RuntimeError(f"{dev} {name} L {l_um}: non-positive current or capacitance")
        for i in range(len(grid)):
            rows.append((name, l_um, grid[i], ids[i] / W_GMID_UM, gm[i] / ids[i],
                         gds[i] / ids[i], cgg[i] / W_GMID_UM))
    return rows, worst


# ---------------------------------------------------------------- inverter delay

def inv_deck(corner):
    name, section, temp, vdd = corner
    t_up, t_dn, t_end = 0.2e-9, 2.2e-9, 4.2e-9
    tr = RAMP_PS * 1e-12
    lines = [f"* unit inverter delay versus fan-out, {name}",
             f".lib {MOS_LIB} {section}",
             f".temp {temp:g}",
             ".subckt nsh_tab_inv a y vdd vss",
             mos_line("xmn", "y", "a", "vss", "vss", "sg13_lv_nmos", INV_WN_UM, INV_L_UM),
             mos_line("xmp", "y", "a", "vdd", "vdd", "sg13_lv_pmos", INV_WP_UM, INV_L_UM),
             ".ends",
             f"vdd vdd 0 {vdd:g}",
             f"vin in 0 pwl(0 0 {t_up:g} 0 {t_up + tr:g} {vdd:g} {t_dn:g} {vdd:g} {t_dn + tr:g} 0)"]
    meas = []
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for fo in FANOUTS:
        lines.append(f"xdrv{fo} in a{fo} vdd 0 nsh_tab_inv")
        lines.append(f"xdut{fo} a{fo} y{fo} vdd 0 nsh_tab_inv")
        for j in range(fo):
            lines.append(f"xld{fo}_{j} y{fo} z{fo}_{j} vdd 0 nsh_tab_inv")
        # ramp up -> a falls -> y rises (tpLH); ramp down -> a rises -> y falls (tpHL)
        meas += [f".meas tran tplh_fo{fo} trig v(a{fo}) val={h:g} fall=1 targ v(y{fo}) val={h:g} rise=1",
                 f".meas tran tphl_fo{fo} trig v(a{fo}) val={h:g} rise=1 targ v(y{fo}) val={h:g} fall=1",
                 f".meas tran trise_fo{fo} trig v(y{fo}) val={lo:g} rise=1 targ v(y{fo}) val={hi:g} rise=1",
                 f".meas tran tfall_fo{fo} trig v(y{fo}) val={hi:g} fall=1 targ v(y{fo}) val={lo:g} fall=1"]
    lines += [".options method=gear reltol=1e-4",
              ".save " + " ".join(f"v(a{fo}) v(y{fo})" for fo in FANOUTS),
              f".tran 0.5p {t_end:g} 0 0.5p"]
    lines += meas
    lines += [".end"]
    return "\n".join(lines) + "\n"


def inv_run(corner):
    name = corner[0]
    log, _ = run_ngspice(f"inv_{name}", inv_deck(corner), [])
    found = {}
    for m in re.finditer(r"^(t\w+_fo\d+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        found[m.group(1).lower()] = float(m.group(2))
    rows = []
    for fo in FANOUTS:
        vals = []
        for q in ("tphl", "tplh", "trise", "tfall"):
            key = f"{q}_fo{fo}"
            if key not in found or not found[key] > 0:
                raise RuntimeError(f"inverter {name}: measurement {key} not found or not positive")
            vals.append(found[key] * 1e12)
        rows.append((name, fo, *vals))
    return rows


# ---------------------------------------------------------------- output

def conditions_text():
    return "; ".join(f"{n} = {s}, {t:g} C, VDD = {v:.2f} V" for n, s, t, v in CONDITIONS)


def header_common(version):
    return [
        "# GENERATED FILE, do not edit: made by `make tables` (python3 tables/gen_tables.py).",
        f"# Simulator: ngspice {version}, kit models {MOS_LIB_SHOWN} (PSP 103 via OSDI psp103.osdi).",
        f"# Conditions (model section, temperature, supply): {conditions_text()}.",
        "# No mismatch, no wire load; schematic-level device models only.",
    ]


def write_gmid(dev, rows, version, worst):
    cell = DEVICES[dev]
    a, p = junction(W_GMID_UM)
    hdr = header_common(version) + [
        f"# gm/ID table of {cell}: W = {W_GMID_UM:g} um, one finger, as = ad = {a * 1e12:.3g} pm2, "
        f"ps = pd = {p * 1e6:.4g} um; bulk at source;",
        "#   |VDS| = VDD/2 of the condition; DC sweep of |VGS| from 0.10 V to VDD in 10 mV steps;"
        f" L in um: {', '.join(f'{l:g}' for l in LENGTHS_UM)}.",
        "# Columns (operating-point parameters of the PSP instance inside the kit's subcircuit):",
        "#   corner              condition name (tt or ss_cold, above)",
        "#   L_um                drawn channel length, um",
        "#   vgs_v               |VGS|, V (for the PMOS: source minus gate)",
        "#   id_per_w_a_per_um   |ids| / W, A/um (channel current, drain to source)",
        "#   gm_over_id          gm / |ids|, 1/V",
        "#   gds_over_id         gds / |ids|, 1/V (at |VDS| = VDD/2)",
        "#   cgg_per_w_f_per_um  (cgg + cgsol + cgdol) / W, F/um: intrinsic plus overlap and fringe,"
        " total gate capacitance;",
        f"#                       checked against .ac imag(I_gate)/(2 pi 1 MHz) at three biases,"
        f" worst difference {worst * 100:.2f}%.",
        "# Junction capacitances are not in cgg (they load drain and source, not the gate).",
        "corner,L_um,vgs_v,id_per_w_a_per_um,gm_over_id,gds_over_id,cgg_per_w_f_per_um",
    ]
    body = [f"{c},{l:g},{v:.2f},{i:.5g},{g:.5g},{d:.4g},{cg:.5g}" for c, l, v, i, g, d, cg in rows]
    path = os.path.join(HERE, f"gmid_{dev}.csv")
    with open(path, "w") as f:
        f.write("\n".join(hdr + body) + "\n")
    return path


def write_inv(rows, version):
    an, pn = junction(INV_WN_UM)
    ap, pp = junction(INV_WP_UM)
    hdr = header_common(version) + [
        f"# Unit inverter: sg13_lv_nmos W = {INV_WN_UM:g} um (as = ad = {an * 1e12:.3g} pm2, "
        f"ps = pd = {pn * 1e6:.3g} um), sg13_lv_pmos W = {INV_WP_UM:g} um (as = ad = {ap * 1e12:.3g} pm2,"
        f" ps = pd = {pp * 1e6:.3g} um), L = {INV_L_UM:g} um, one finger.",
        f"# Bench: {RAMP_PS:g} ps (0-100%) ramp -> unit inverter (driver) -> inverter under test -> FO unit"
        " inverters, their outputs open; no wire load.",
        "# Columns, all at the inverter under test:",
        "#   corner     condition name (tt or ss_cold, above)",
        "#   fanout     number of unit inverters loading the output",
        "#   tphl_ps    input rising 50% of VDD to output falling 50%, ps",
        "#   tplh_ps    input falling 50% to output rising 50%, ps",
        "#   trise_ps   output rise time, 20% to 80% of VDD, ps",
        "#   tfall_ps   output fall time, 80% to 20% of VDD, ps",
        "corner,fanout,tphl_ps,tplh_ps,trise_ps,tfall_ps",
    ]
    body = [f"{c},{fo},{a:.2f},{b:.2f},{r:.2f},{f_:.2f}" for c, fo, a, b, r, f_ in rows]
    path = os.path.join(HERE, "inv_delay.csv")
    with open(path, "w") as f:
        f.write("\n".join(hdr + body) + "\n")
    return path


def main():
    t0 = time.time()
    for f in [MOS_LIB] + [os.path.join(KIT, "osdi", o) for o in OSDI]:
        if not os.path.exists(f):
            sys.exit(f"gen_tables: missing kit file {f}")
    if shutil.which("ngspice") is None:
        sys.exit("gen_tables: ngspice not on PATH")
    version = ngspice_version()
    with ThreadPoolExecutor(max_workers=MAX_PROCS) as pool:
        gm_jobs = {(d, c[0]): pool.submit(gmid_run, d, c) for d in DEVICES for c in CONDITIONS}
        inv_jobs = [pool.submit(inv_run, c) for c in CONDITIONS]
        gm_res = {k: j.result() for k, j in gm_jobs.items()}
        inv_rows = [r for j in inv_jobs for r in j.result()]
    for dev in DEVICES:
        rows, worst = [], 0.0
        for c in CONDITIONS:
            r, w = gm_res[(dev, c[0])]
            rows += r
            worst = max(worst, w)
        path = write_gmid(dev, rows, version, worst)
        print(f"wrote {os.path.relpath(path)}: {len(rows)} rows, "
              f"{os.path.getsize(path) / 1024:.0f} kB, Cgg op/ac worst {worst * 100:.2f}%")
    path = write_inv(inv_rows, version)
    print(f"wrote {os.path.relpath(path)}: {len(inv_rows)} rows")
    for r in inv_rows:
        if r[1] == 4:
            print(f"  FO4 {r[0]}: tpHL {r[2]:.1f} ps, tpLH {r[3]:.1f} ps")
    print(f"gen_tables: done in {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main()
