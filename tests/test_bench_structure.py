"""The common bench against the macro."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MACRO = ROOT / "ip" / "noshold.sp"
BENCH = ROOT / "benches" / "tb_noshold.sp"
WIRES = ROOT / "benches" / "macro_wires.sp"

# the one deck that instantiates noshold itself: it runs on the whole macro extracted flat
MACRO_DECKS = {"macro_sfdr.sp"}

# the bench's names for the macro's pins; every other pin keeps its own name
PINS = {"trim4": "t4", "trim3": "t3", "trim2": "t2", "trim1": "t1", "trim0": "t0"}


def elements(text: str) -> tuple[dict[str, list[str]], list[list[str]]]:
    """{subcircuit: ports} and the element lines outside every .subckt (lower-case tokens,
    continuations joined, comments and control blocks left out)."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, top, inside, control = {}, [], None, False
    for line in lines:
        tok = line.lower().split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0] == ".control":
            control = True
        elif tok[0] == ".endc":
            control = False
        elif tok[0] == ".subckt":
            inside = tok[1]
            ports[inside] = [t for t in tok[2:] if "=" not in t]
        elif tok[0] == ".ends":
            inside = None
        elif inside is None and not control and not tok[0].startswith("."):
            top.append(tok)
    return ports, top


def macro():
    """(ports of noshold, its instance lines)."""
    lines = MACRO.read_text().splitlines()
    body, ports, inside = [], None, False
    for line in lines:
        tok = line.lower().split()
        if tok[:2] == [".subckt", "noshold"]:
            ports, inside = tok[2:], True
        elif tok[:1] == [".ends"]:
            inside = False
        elif inside and tok and not tok[0].startswith("*"):
            body.append(tok)
    assert ports, "ip/noshold.sp defines no subcircuit noshold"
    return ports, body


def test_bench_instantiates_the_macros_blocks():
    """The blocks of ip/noshold.sp stand at the bench's top, line for line once the macro's ports
    are mapped to the bench's pins: signoff maps a probe into an extracted cell only where its
    instance stands at the top of the deck."""
    ports, body = macro()
    print(f"noshold: {len(ports)} ports, instances {', '.join(t[0] for t in body)}")
    assert body and all(t[0].startswith("x") for t in body), "noshold.sp holds other elements than instances"
    pin = {p: PINS.get(p, p) for p in ports}
    assert len(set(pin.values())) == len(pin), "two macro ports on one bench pin"
    _, top = elements(BENCH.read_text())
    cells = {t[-1] for t in body}
    blocks = [t for t in top if t[0].startswith("x") and t[-1] in cells]
    assert [t[0] for t in blocks] == [t[0] for t in body], \
        f"the bench's blocks {[t[0] for t in blocks]} are not noshold.sp's {[t[0] for t in body]}, in order"
    for want, got in zip(body, blocks):
        mapped = [pin.get(t, t) for t in want]
        print(f"  {' '.join(got)}")
        assert got == mapped, f"bench line '{' '.join(got)}' is not noshold.sp's '{' '.join(mapped)}'"
    assert not any(t[-1] == "noshold" for t in top if t[0].startswith("x")), \
        "the bench instantiates noshold as well as its blocks"


def test_macro_inner_nets_only_on_its_blocks():
    """The nets inside the macro (phi1, vb, ...) touch nothing of the bench but the blocks."""
    ports, body = macro()
    inner = {t for line in body for t in line[1:-1] if "=" not in t} - set(ports)
    assert inner, "noshold.sp has no inner nets"
    _, top = elements(BENCH.read_text())
    names = {t[0] for t in body}
    for tok in top:
        if tok[0] in names:
            continue
        touched = inner & set(tok[1:])
        assert not touched, f"bench element {tok[0]} touches the macro's inner nets {sorted(touched)}"
    print(f"inner nets {sorted(inner)} touch only {sorted(names)}")


def test_every_pin_is_driven_by_the_bench():
    """Each mapped pin is a net of the bench's own elements too (sources, loads, the clock driver)."""
    ports, body = macro()
    _, top = elements(BENCH.read_text())
    names = {t[0] for t in body}
    nets = {n for tok in top if tok[0] not in names for n in tok[1:]}
    missing = [PINS.get(p, p) for p in ports if PINS.get(p, p) not in nets]
    assert not missing, f"macro pins on no bench element: {missing}"


@pytest.mark.parametrize("deck", sorted(p.name for p in (ROOT / "benches").glob("*.sp")
                                         if p.name not in MACRO_DECKS))
def test_no_deck_probes_through_the_old_macro_instance(deck):
    """A nested path (xdut.xcore....) is not mapped into the extracted core: no deck names it."""
    _, top = elements((ROOT / "benches" / deck).read_text())
    text = "\n".join(line for line in (ROOT / "benches" / deck).read_text().lower().splitlines()
                     if not line.startswith("*"))
    assert "xdut" not in text, f"{deck} names the instance xdut"
    assert all(t[-1] != "noshold" for t in top if t[0].startswith("x")), f"{deck} instantiates noshold"


def test_bench_includes_the_wires_between_blocks():
    """tb_noshold.sp pulls in the inter-block wire loads once, after the blocks."""
    lines = [line.lower().split() for line in BENCH.read_text().splitlines()]
    includes = [i for i, tok in enumerate(lines) if tok[:2] == [".include", "benches/macro_wires.sp"]]
    assert len(includes) == 1, f"tb_noshold.sp includes benches/macro_wires.sp {len(includes)} times"
    last_block = max(i for i, tok in enumerate(lines) if tok and tok[-1] in
                     {"nsh_core", "nsh_clockgen", "nsh_bias", "nsh_trimdac"} and tok[0].startswith("x"))
    assert includes[0] > last_block, "the wires are included before the blocks"


def test_wires_are_capacitors_on_the_macros_nets():
    """macro_wires.sp holds only capacitors from a net of ip/noshold.sp to vss, one a net, each
    with a value; it loads the budgeted lines (phases, DAC outputs, vb)."""
    ports, body = macro()
    nets = {t for line in body for t in line[1:-1] if "=" not in t}
    _, top = elements(WIRES.read_text())
    assert top, "macro_wires.sp holds no element"
    loaded = []
    for tok in top:
        print(f"  {' '.join(tok)}")
        assert tok[0].startswith("c") and len(tok) == 4, f"{tok[0]} is not a two-node capacitor"
        assert tok[2] == "vss", f"{tok[0]} is not to vss"
        assert tok[1] in nets, f"{tok[0]} loads {tok[1]}, not a net of ip/noshold.sp"
        loaded.append(tok[1])
    assert len(loaded) == len(set(loaded)), "a net loaded twice"
    budgeted = {"phi1", "phi1b", "phi2", "phi2b", "outp", "outn", "vb"}
    assert budgeted <= set(loaded), f"budgeted lines without a load: {sorted(budgeted - set(loaded))}"


def test_only_the_macro_deck_instantiates_noshold():
    """Every deck that instantiates noshold is a listed macro deck, and each listed one does."""
    found = set()
    for path in sorted((ROOT / "benches").glob("*.sp")):
        _, top = elements(path.read_text())
        if any(t[-1] == "noshold" for t in top if t[0].startswith("x")):
            found.add(path.name)
    print(f"decks that instantiate noshold: {sorted(found)}")
    assert found == MACRO_DECKS, f"decks instantiating noshold {sorted(found)}, listed {sorted(MACRO_DECKS)}"


def test_element_names_are_unique_with_the_testers_wire_loads():
    """The common bench, its includes and the trim tester's wire loads of the schematic core
    (benches/core_wireloads.sp, added to the same deck) name each element once: ngspice stops
    on a second device of one name."""
    names = []
    for deck in ("tb_noshold.sp", "macro_wires.sp", "wells.sp", "drivers.sp", "core_wireloads.sp"):
        _, top = elements((ROOT / "benches" / deck).read_text())
        names += [tok[0] for tok in top]
    twice = sorted({name for name in names if names.count(name) > 1})
    print(f"{len(names)} elements")
    assert not twice, f"elements named twice: {twice}"
