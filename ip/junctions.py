"""Junction areas and perimeters for sg13_lv MOS instances, from the kit's diffusion rules.

The kit's sg13_lv subcircuits use z1 = 0.34 um (end diffusion) and z2 = 0.38 um (shared diffusion
between fingers). The hand-written schematics under ip/ give these values explicitly on every
device (as, ad, ps, pd), so that no simulation runs with zero junctions.
Usage: python3 ip/junctions.py W_um NG   -> prints 'as=.. ad=.. ps=.. pd=..'
"""
import sys

Z1, Z2 = 0.34, 0.38


def junctions(w_um, ng=1):
    wf = w_um / ng
    if ng % 2:  # odd: source and drain each get one end and (ng-1)/2 shared strips
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d


if __name__ == "__main__":
    w, ng = float(sys.argv[1]), int(sys.argv[2]) if len(sys.argv) > 2 else 1
    a_s, a_d, p_s, p_d = junctions(w, ng)
    print(f"as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u")
