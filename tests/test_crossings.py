# ----------------------------------------------------------------------------
# test_crossings.py : reading and judging block figures at the crossings
# ----------------------------------------------------------------------------

import pytest

from canmatch import crossings

CORNER = """* corner ss_hot
.lib cornerMOSlv.lib mos_ss
.param vdd=1.08
.temp 105
.options method=gear reltol=1e-4
"""


def write_run(folder, figures, corner=CORNER):
    folder.mkdir(parents=True)
    (folder / "figures.txt").write_text(figures)
    (folder / "corner.spice").write_text(corner)


def test_figures_are_read_and_the_last_printing_is_kept():
    text = "sampled              =  1.0e+00\nsampled = 0.0\nwindow_ns = 1.957e+00\n"
    assert crossings.parse_figures(text) == {"sampled": 0.0, "window_ns": 1.957}
    text = "sl_rise             =  2.067098e-10 targ=  1.348813e-09 trig=  1.142103e-09\n"
    assert crossings.parse_figures(text) == {"sl_rise": pytest.approx(2.067098e-10)}


@pytest.mark.parametrize("text", ["window_ns 1.9\n", "window_ns = fast\n", "Window = 1\n"])
def test_garbled_figure_line_fails(text):
    with pytest.raises(crossings.FigureError):
        crossings.parse_figures(text)


def test_corner_is_read():
    assert crossings.parse_corner(CORNER) == ("ss", 1.08, 105.0)
    with pytest.raises(crossings.FigureError):
        crossings.parse_corner(".param vdd=1.08\n.temp 105\n")


def test_upper_limit_passes_below_and_misses_above():
    rows = crossings.judge("laen_buffer", {"fire_to_laen_ps": 149.0}, "ss", 1.08)
    assert rows == [("fire_to_laen_ps", 149.0, None, 150, True)]
    rows = crossings.judge("laen_buffer", {"fire_to_laen_ps": 196.0}, "ss", 1.08)
    assert rows[0][4] is False


def test_lower_limit_passes_above_and_misses_below():
    figures = {"se_to_en_ps": 300, "line_settle_ps": 20, "close_margin_ps": 49,
               "reopen_order_ps": 5, "held_se_i_v": 0.002, "write_se_i_v": 0.003}
    rows = {row[0]: row[4] for row in crossings.judge("search_ctrl", figures, "ff", 1.32)}
    assert rows["close_margin_ps"] is False
    assert rows["line_settle_ps"] is True
    figures["close_margin_ps"] = 51
    figures["line_settle_ps"] = -1
    rows = {row[0]: row[4] for row in crossings.judge("search_ctrl", figures, "ff", 1.32)}
    assert rows["close_margin_ps"] is True
    assert rows["line_settle_ps"] is False


def test_window_band_misses_on_both_sides():
    base = {"cleared_v": 0.0, "captured_v": 1.08}
    judged = [crossings.judge("cal_window", dict(base, window_ns=value), "ss", 1.08)[0][4]
              for value in (1.84, 1.86, 2.14, 2.16)]
    assert judged == [False, True, True, False]


def test_levels_scale_with_the_supply():
    figures = {"write_ps": 400, "neighbour_v": 1.0}
    assert crossings.judge("write", figures, "sf", 1.08)[1][4] is True
    assert crossings.judge("write", figures, "ff", 1.32)[1][4] is False


def test_encoder_budget_depends_on_the_process():
    figures = {"enc_delay_ps": 480, "wrong_outputs": 0}
    assert crossings.judge("prio_enc", figures, "fs", 1.08)[0][4] is True
    assert crossings.judge("prio_enc", figures, "ss", 1.08)[0][4] is False


def test_missing_figure_fails():
    with pytest.raises(crossings.FigureError):
        crossings.judge("laen_buffer", {"fire_to_cut_ps": 100}, "ss", 1.08)


def test_main_counts_misses_and_fails_on_a_missing_run(tmp_path, capsys):
    write_run(tmp_path / "laen_buffer" / "ss_hot", "fire_to_laen_ps = 1.89e+02\n")
    argv = ["--build", str(tmp_path), "--benches", "laen_buffer", "--corners", "ss_hot"]
    assert crossings.main(argv) == 1
    output = capsys.readouterr().out
    assert "miss" in output and "misses = 1" in output
    (tmp_path / "laen_buffer" / "ss_hot" / "figures.txt").write_text("fire_to_laen_ps = 120\n")
    assert crossings.main(argv) == 0
    assert crossings.main(argv[:-1] + ["fs_cold"]) == 1
