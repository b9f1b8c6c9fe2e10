"""The variant's common bench against its macro."""

from pathlib import Path

from test_bench_structure import PINS, elements

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "ip" / "noshold_bp.sp"
BENCH = ROOT / "benches" / "tb_noshold_bp.sp"
WIRES = ROOT / "benches" / "bp_wires.sp"
NOSHOLD = ROOT / "ip" / "noshold.sp"


def subckt(path: Path, name: str):
    """(ports, instance lines) of one subcircuit of a file, lower-case tokens."""
    body, ports, inside = [], None, False
    for line in path.read_text().splitlines():
        tok = line.lower().split()
        if tok[:2] == [".subckt", name]:
            ports, inside = tok[2:], True
        elif tok[:1] == [".ends"]:
            inside = False
        elif inside and tok and not tok[0].startswith("*"):
            body.append(tok)
    assert ports, f"{path.name} defines no subcircuit {name}"
    return ports, body


def test_variant_has_noshold_ports():
    """noshold_bp is a drop-in for noshold: the same ports in the same order."""
    ports, _ = subckt(MACRO, "noshold_bp")
    want, _ = subckt(NOSHOLD, "noshold")
    print(f"noshold_bp ports: {' '.join(ports)}")
    assert ports == want


def test_bench_instantiates_the_variants_blocks():
    """The blocks of ip/noshold_bp.sp stand at the bench's top, line for line once the ports are
    mapped to the bench's pins."""
    ports, body = subckt(MACRO, "noshold_bp")
    assert body and all(t[0].startswith("x") for t in body), "noshold_bp.sp holds other elements than instances"
    pin = {p: PINS.get(p, p) for p in ports}
    _, top = elements(BENCH.read_text())
    cells = {t[-1] for t in body}
    blocks = [t for t in top if t[0].startswith("x") and t[-1] in cells]
    assert [t[0] for t in blocks] == [t[0] for t in body]
    for want, got in zip(body, blocks):
        print(f"  {' '.join(got)}")
        assert got == [pin.get(t, t) for t in want]


def test_inner_nets_only_on_blocks_and_wires():
    """The variant's inner nets touch nothing of the bench but its blocks."""
    ports, body = subckt(MACRO, "noshold_bp")
    inner = {t for line in body for t in line[1:-1] if "=" not in t} - set(ports)
    _, top = elements(BENCH.read_text())
    names = {t[0] for t in body}
    for tok in top:
        if tok[0] not in names:
            assert not inner & set(tok[1:]), f"bench element {tok[0]} touches {sorted(inner & set(tok[1:]))}"


def test_wires_are_capacitors_on_the_variants_nets():
    """bp_wires.sp holds only capacitors from a net of ip/noshold_bp.sp to vss, one a net, every
    phase line among them, and the bench includes it once after the blocks."""
    ports, body = subckt(MACRO, "noshold_bp")
    nets = {t for line in body for t in line[1:-1] if "=" not in t}
    _, top = elements(WIRES.read_text())
    loaded = []
    for tok in top:
        assert tok[0].startswith("cwire_") and len(tok) == 4, f"{tok[0]} is not a two-node wire capacitor"
        assert tok[2] == "vss" and tok[1] in nets, f"{tok[0]} loads {tok[1]} to {tok[2]}"
        loaded.append(tok[1])
    assert len(loaded) == len(set(loaded)), "a net loaded twice"
    phases = {"phi1e", "phi1", "phi1b", "phi2", "phi2b", "phih", "phihb", "phir", "phirb"}
    assert phases <= set(loaded), f"phase lines without a load: {sorted(phases - set(loaded))}"
    lines = [line.lower().split() for line in BENCH.read_text().splitlines()]
    inc = [i for i, tok in enumerate(lines) if tok[:2] == [".include", "benches/bp_wires.sp"]]
    last = max(i for i, tok in enumerate(lines) if tok and tok[0].startswith("x") and tok[-1] in
               {t[-1] for t in body})
    assert len(inc) == 1 and inc[0] > last
