# ---------------------------------------------------------------------------
# test_ngspice.py : batch runner, figure parsing and library extraction
# ---------------------------------------------------------------------------

import pytest

from talus_gate import ngspice

LIBRARY = """* cells
.subckt cell_a A Y
X0 Y A 0 0 nfet w=1 l=1
.ends
.subckt cell_b A Y
X0 Y A 0 0 nfet w=2 l=1
.ends
"""


def test_figures_are_parsed():
    text = "gain_db             =  2.021693e+01\nNo. of Data Rows : 1\nhold_pct = 9.6e-05\n"
    assert ngspice.parse_figures(text) == {"gain_db": 20.21693, "hold_pct": 9.6e-05}


@pytest.mark.parametrize("line", ["gain_db = nan", "corner_hz = failed", "hold_pct = 1.2.3"])
def test_garbled_figure_fails(line):
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        ngspice.parse_figures(line)


def test_library_cells_keep_only_those_named():
    kept = ngspice.library_cells(LIBRARY, ["cell_b"])
    assert "cell_b" in kept and "cell_a" not in kept and kept.count(".ends") == 1


def test_library_cells_missing_cell_fails():
    with pytest.raises(ngspice.SimulationError, match="cell_c"):
        ngspice.library_cells(LIBRARY, ["cell_b", "cell_c"])


def test_library_section(tmp_path):
    lib = tmp_path / "models.lib"
    lib.write_text(".lib tt\n.param a=1\n.include sub/x.spice\n.endl tt\n.lib ss\n.param a=2\n.endl ss\n")
    assert ngspice.library_section(lib, "ss") == ".param a=2\n"
    assert f".include {tmp_path}/sub/x.spice" in ngspice.library_section(lib, "tt")
    with pytest.raises(ngspice.SimulationError, match="no section 'ff'"):
        ngspice.library_section(lib, "ff")


def test_failed_run_raises(tmp_path):
    deck = "* failing deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"error: planted\"\nquit 1\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="error: planted"):
        ngspice.run(deck, tmp_path)


def test_ngspice_error_with_exit_zero_fails(tmp_path):
    deck = "* deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = nosuchvector + 1\necho \"x = 1\"\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="(?i)error"):
        ngspice.run(deck, tmp_path)


def test_good_run_returns_figures(tmp_path):
    deck = "* deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet i_ma = -i(V1)*1000\necho \"i_ma = $&i_ma\"\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path) == {"i_ma": pytest.approx(1.0)}
