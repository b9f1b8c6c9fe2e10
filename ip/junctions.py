"""Junction areas and perimeters of sg13_lv MOS."""

import sys

# end and shared diffusion lengths of the kit's sg13_lv subcircuits (z1, z2), um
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


# print 'as=.. ad=.. ps=.. pd=..' for W (um) and the number of fingers
if __name__ == "__main__":
    w, ng = float(sys.argv[1]), int(sys.argv[2]) if len(sys.argv) > 2 else 1
    a_s, a_d, p_s, p_d = junctions(w, ng)
    print(f"as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u")
