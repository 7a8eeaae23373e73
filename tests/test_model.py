# ==============================================================================
# test_model.py    Deck preparation, figures and nonlinearity of the model
# ==============================================================================

import pytest

from orodic import model, spice


# ------------------------------------------------------------------------------
# Figures printed by a deck
# ------------------------------------------------------------------------------
def test_figures_reads_numbers_only():
    text = "offset_mv = -0.0821\nnote = none\ngain = 1.5e+00\n  ripple_pct = .97\n"
    assert spice.figures(text) == {"offset_mv": -0.0821, "gain": 1.5, "ripple_pct": 0.97}


def test_figures_later_value_wins():
    assert spice.figures("a = 1\na = 2\n") == {"a": 2.0}


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="ripple_pct"):
        spice.require({"offset_mv": 0.1}, ["offset_mv", "ripple_pct"], "detector")


def test_garbled_figure_is_missing():
    found = spice.figures("offset_mv = 0.1.2\n")
    with pytest.raises(spice.SpiceError):
        spice.require(found, ["offset_mv"], "detector")


# ------------------------------------------------------------------------------
# Parameters from the block logs
# ------------------------------------------------------------------------------
LOGS = {
    "passives": "rf_mohm = 3.3\ncf_pf = 10\nrl1_kohm = 250\ncl1_pf = 32\n"
                "rl2_kohm = 1000\ncload_pf = 8\nrsum_kohm = 200\ncs_pf = 2.5\n",
    "cv_loop": "dc_gain_db = 70\ngbw_mhz = 9.6\n",
    "detector": "offset_mv = -0.08\ngain_error_pct = -1\nripple_pct = 0.97\n",
    "refhold": "offset_low_mv = -0.002\noffset_high_mv = -0.02\n",
    "comparator_spread": "offset_zero_mv = -0.009\noffset_full_mv = 0.011\n",
}


def test_parameters_are_renamed_for_the_model():
    params = model.parameters(LOGS)
    assert params["det_offset_mv"] == -0.08
    assert params["hold_high_mv"] == -0.02
    assert params["cmp_full_mv"] == 0.011
    assert len(params) == 17


def test_parameters_fail_without_a_block():
    logs = dict(LOGS)
    del logs["refhold"]
    with pytest.raises(model.ModelError, match="refhold"):
        model.parameters(logs)


# ------------------------------------------------------------------------------
# Nonlinearity
# ------------------------------------------------------------------------------
def test_inl_of_a_straight_line_is_zero():
    ideal = [0.0, 100.0, 200.0, 300.0]
    measured = [1.0 + 0.99*i for i in ideal]
    assert model.endpoint_inl(ideal, measured) == pytest.approx(0.0, abs=1e-12)


def test_inl_finds_a_bow_either_way():
    ideal = [0.0, 1.0, 2.0, 3.0, 4.0]
    bow = [0.0, 0.3, 0.8, 0.3, 0.0]
    assert model.endpoint_inl(ideal, [i + b for i, b in zip(ideal, bow)]) == pytest.approx(0.8)
    assert model.endpoint_inl(ideal, [i - b for i, b in zip(ideal, bow)]) == pytest.approx(0.8)


def test_inl_removes_gain_and_offset():
    ideal = [0.0, 256.0, 512.0, 768.0, 1024.0]
    measured = [3.0 + 1.02*i for i in ideal]
    measured[2] += 0.5
    assert model.endpoint_inl(ideal, measured) == pytest.approx(0.5)


def test_inl_needs_three_points():
    with pytest.raises(model.ModelError):
        model.endpoint_inl([0.0, 1.0], [0.0, 1.0])


def test_ideal_code_of_the_test_points():
    assert [model.ideal_code(x) for x in (-0.5, 0.0, 0.5)] == [768.0, 512.0, 256.0]


# ------------------------------------------------------------------------------
# Deck preparation
# ------------------------------------------------------------------------------
def test_prepare_drops_models_and_library_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "detector.spice").write_text(".subckt detector\n.ends\n")
    (tmp_path / "cells" / "orodic.spice").write_text("* top $ROOT\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.lib /kit/models tt\n.include cells/detector.spice\n"
                    ".include cells/orodic.spice\nr1 a 0 1k\n")
    text = spice.prepare(deck, "/run/header.spice", "/run/cells.spice", root=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".lib" not in text
    assert ".subckt detector" not in text
    assert f"* top {tmp_path}" in text
    assert "r1 a 0 1k" in text


def test_prepare_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include nowhere.spice\n")
    with pytest.raises(spice.SpiceError, match="nowhere"):
        spice.prepare(deck, "h", "n", root=tmp_path)


def test_simulator_errors_are_told_from_figures():
    assert spice.SIMULATOR_ERROR.search("Error: no such vector out")
    assert spice.SIMULATOR_ERROR.search("ngspice-45 done, simulation(s) aborted")
    assert not spice.SIMULATOR_ERROR.search("error_p05_lsb = -0.167872")


def test_prepare_gives_root_as_asked(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "orodic.spice").write_text('.model c d_cosim sim_args=["$ROOT/build/c.vvp"]\n')
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include cells/orodic.spice\n")
    text = spice.prepare(deck, "h", "n", root=tmp_path, root_text="../..")
    assert 'sim_args=["../../build/c.vvp"]' in text
    assert str(tmp_path) not in text
