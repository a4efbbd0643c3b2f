# ---------------------------------------------------------------------------
# test_sg13g2_bench.py : the ac bench of the SG13G2 cell on its schematic
# ---------------------------------------------------------------------------

import pytest

from talus_gate import benches, design, kits


@pytest.fixture(scope="module")
def sg13g2():
    return kits.get_kit("sg13g2")


@pytest.fixture(scope="module")
def drawn(root):
    return design.load(root / "designs" / "sg13g2" / "autozero_amp.toml")


def test_logic_block_held_in_reset(root, drawn, sg13g2):
    # RESET_B is the fifth pin of sg13g2_dfrbp_1; with the clock static it is
    # held low so that the flip-flops have one operating point
    deck = benches.ac_deck(root, drawn, sg13g2, "designs")
    flops = [line.split() for line in deck.splitlines() if line.startswith("Xdivide")]
    assert len(flops) == benches.LOGIC["sg13g2"]["stages"] == 4
    assert all(words[5] == "vgnd" and words[-1] == "sg13g2_dfrbp_1" for words in flops)


def test_typical_run(tmp_path, root, drawn, sg13g2):
    figures = benches.simulate(root, drawn, sg13g2, tmp_path)
    assert 19.5 <= figures["gain_db"] <= 20.5
    assert figures["hold_pct"] < 1
    assert figures["corner_hz"] < 1
    assert figures["vibias_v"] >= 0.2
