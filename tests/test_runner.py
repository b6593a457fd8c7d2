# ------------------------------------------------------------------------------
# test_runner.py   corner table and ngspice runner
# ------------------------------------------------------------------------------

import pytest

from dehyst.sim.corners import CornerError, read_corners, signoff_corner
from dehyst.sim.runner import SimError, figures, models_folder, run
from tests.conftest import CASES

SIGNOFF = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
           "SIGNOFF_TEMP": "125", "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs"}


# ==============================================================================
# Corners
# ==============================================================================

def test_corners_come_from_the_locked_limits():
    corners = read_corners()
    assert (corners["tt"].process, corners["tt"].vdd, corners["tt"].temp) == ("tt", 1.2, 25)
    assert (corners["ss"].process, corners["ss"].vdd, corners["ss"].temp) == ("ss", 1.08, 125)
    assert corners["tt"].lib == ("lib/dehyst_typ_1p20V_25C.lib",)


def test_header_names_the_corner_models():
    header = read_corners()["ss"].header(models_folder())
    assert "cornerMOSlv.lib mos_ss" in header and "cornerRES.lib res_wcs" in header
    assert ".temp 125" in header and ".param vdd=1.08" in header


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CornerError, match="is missing"):
        read_corners(tmp_path / "none.toml")


def test_garbled_configuration_fails():
    with pytest.raises(CornerError, match="is garbled"):
        read_corners(CASES / "corners_garbled.toml")


def test_corner_without_supply_fails():
    with pytest.raises(CornerError, match="corner hot of .* is incomplete"):
        read_corners(CASES / "corners_no_vdd.toml")


def test_signoff_corner_from_its_environment():
    corner = signoff_corner(SIGNOFF)
    assert (corner.name, corner.process, corner.vdd, corner.temp, corner.res) == ("ss", "ss", 1.08, 125, "wcs")


def test_signoff_corner_outside_signoff_fails():
    with pytest.raises(CornerError, match="SIGNOFF_VDD is not set"):
        signoff_corner({key: value for key, value in SIGNOFF.items() if key != "SIGNOFF_VDD"})


def test_garbled_signoff_corner_fails():
    with pytest.raises(CornerError, match="garbled"):
        signoff_corner(dict(SIGNOFF, SIGNOFF_VDD="1.08V"))


# ==============================================================================
# Runs and printed figures
# ==============================================================================

def test_figures_are_read_by_name():
    assert figures("vlh = 0.7405\nvhl = 4.795e-01\n", ["vlh", "vhl"], cell="dh_case", corner="tt",
                   bench="case") == {"vlh": 0.7405, "vhl": 0.4795}


def test_missing_figure_names_cell_corner_and_bench():
    with pytest.raises(SimError, match="dh_case at tt, case: no value for vhl"):
        figures("vlh = 0.7405\n", ["vlh", "vhl"], cell="dh_case", corner="tt", bench="case")


def test_figure_that_is_no_number_fails():
    with pytest.raises(SimError, match="vlh is not a number"):
        figures("vlh = failed\n", ["vlh"], cell="dh_case", corner="tt", bench="case")


def test_failed_measure_stops_the_run(tmp_path):
    deck = ("* case\nv1 a 0 1\nr1 a 0 1k\n.control\ndc v1 0 1 0.5\nmeas dc bogus find v(nowhere) at=0.5\n"
            "quit\n.endc\n.end\n")
    with pytest.raises(SimError, match="dh_case at tt, case: .*no such vector"):
        run(deck, tmp_path, cell="dh_case", corner="tt", bench="case")


def test_garbled_deck_stops_the_run(tmp_path):
    deck = "* case\nv1 a 0 1\nq1 a\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SimError, match="dh_case at tt, case"):
        run(deck, tmp_path, cell="dh_case", corner="tt", bench="case")


def test_clean_run_returns_its_log(tmp_path):
    deck = "* case\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\nquit\n.endc\n.end\n"
    log = run(deck, tmp_path, cell="dh_case", corner="tt", bench="case")
    assert (tmp_path / "deck.log").read_text() == log
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
