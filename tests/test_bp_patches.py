"""The comparison patches of the variant apply to the core as it is."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# patch in tests/cases/ -> the net that S2's gates move to
PATCHES = {"top_plate_sampling.patch": "phi1", "s1_sampling.patch": "phi2b"}


@pytest.mark.parametrize("name", sorted(PATCHES))
def test_patch_moves_s2_gates(tmp_path, name):
    (tmp_path / "ip").mkdir()
    shutil.copy(ROOT / "ip" / "nsh_bp_core.sp", tmp_path / "ip")
    r = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / name)], cwd=tmp_path,
                       capture_output=True, text=True)
    print(r.stdout + r.stderr)
    assert r.returncode == 0
    gates = {line.split()[0]: line.split()[2] for line in (tmp_path / "ip" / "nsh_bp_core.sp")
             .read_text().splitlines() if line.startswith(("xs2p ", "xs2n "))}
    assert gates == {"xs2p": PATCHES[name], "xs2n": PATCHES[name]}


def test_product_s2_gates_on_phi1e():
    gates = {line.split()[0]: line.split()[2] for line in (ROOT / "ip" / "nsh_bp_core.sp")
             .read_text().splitlines() if line.startswith(("xs2p ", "xs2n "))}
    assert gates == {"xs2p": "phi1e", "xs2n": "phi1e"}
