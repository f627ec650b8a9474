import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mismatch  # noqa: E402

PAIR = """* two devices
.subckt pair a b c vss
+ params: kn=1
Nleft a c vss vss nmos_lvt l=20n nfin=1    $ one fin

Nright b c vss vss nmos_lvt l=20n nfin=16  $ sixteen fins
Rload a b 1k
.ends pair
.subckt other x vss
Nx x x vss vss nmos_lvt l=20n nfin=2
.ends other
"""


def test_sigma_follows_fins():
    left = [mismatch.draws(PAIR, "pair", seed)["Nleft"] for seed in range(2000)]
    right = [mismatch.draws(PAIR, "pair", seed)["Nright"] for seed in range(2000)]
    assert np.std(left) == pytest.approx(15e-3, rel=0.05)
    assert np.std(right) == pytest.approx(15e-3 / 4, rel=0.05)


def test_seed_fixes_the_draw():
    assert mismatch.draws(PAIR, "pair", 7) == mismatch.draws(PAIR, "pair", 7)
    assert mismatch.draws(PAIR, "pair", 7) != mismatch.draws(PAIR, "pair", 8)


def test_copy_renames_and_sets_every_device():
    text, name = mismatch.seeded_copy(PAIR, "pair", 3)
    shifts = mismatch.draws(PAIR, "pair", 3)
    assert name == "pair_s3"
    assert text.startswith(".subckt pair_s3 a b c vss params: kn=1")
    for device, value in shifts.items():
        line = next(line for line in text.splitlines() if line.startswith(device))
        assert line.endswith(f"delvtrand={value:.6e}")
        assert "$" not in line
    assert "Rload a b 1k" in text and "\n\n" in text
    assert "Nx" not in text


def test_only_the_named_subcircuit():
    assert [device for device, _ in mismatch.devices(PAIR, "other")] == ["Nx"]


@pytest.mark.parametrize("netlist, name", [
    (PAIR, "missing"),
    (PAIR.replace(".ends pair\n", ""), "pair"),
    (PAIR.replace("nfin=16", "nfins"), "pair"),
    (PAIR.replace("nfin=16", "nfin=0"), "pair"),
    (PAIR.replace("nfin=16", "nfin=16 delvtrand=0.01"), "pair"),
    (".subckt empty a\nR1 a 0 1\n.ends\n", "empty"),
])
def test_garbled_netlist_fails(netlist, name):
    with pytest.raises(ValueError):
        mismatch.draws(netlist, name, 1)
