import pytest

from drawnasync import steps

CONFIG = """
[[spec]]
name = "limit_cycle"
figure = "top.f0_mhz"
min = 0.6
max = 1.5

[[spec]]
name = "modulator_startup"
figure = "top.startup_us"
max = 20

[[spec]]
name = "ratio"
figure = "top.f_ratio_p05"
min = 0.65
stretch = true
"""


def write(folder, corner, kind, f0, startup, crossing):
    (folder / f"top.{corner}.{kind}.log").write_text(
        f"some line\ntop {corner}: f0_mhz={f0}, startup_us={startup}, startup_crossing_us={crossing}, f_ratio_p05=0.7\n")


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return path


def test_converged_figures_pass(tmp_path, config):
    write(tmp_path, "tt_1v80_27", "coarse", 0.954, 13.9, 13.26)
    write(tmp_path, "tt_1v80_27", "fine", 0.952, 15.2, 13.31)
    text, failed = steps.compare(config, tmp_path)
    assert not failed
    assert "startup_crossing_us" in text and "f_ratio_p05" not in text


@pytest.mark.parametrize("f0_fine, crossing_fine", [(0.9, 13.26), (0.954, 14.0)])
def test_a_figure_that_moves_past_a_tenth_of_its_margin_fails(tmp_path, config, f0_fine, crossing_fine):
    # margins: f0 0.354 MHz (tenth 0.0354), start-up 6.1 us (tenth 0.61)
    write(tmp_path, "tt_1v80_27", "coarse", 0.954, 13.9, 13.26)
    write(tmp_path, "tt_1v80_27", "fine", f0_fine, 13.9, crossing_fine)
    assert steps.compare(config, tmp_path)[1]


def test_a_missing_run_or_figure_fails(tmp_path, config):
    write(tmp_path, "tt_1v80_27", "coarse", 0.954, 13.9, 13.26)
    assert steps.main([str(config), str(tmp_path)]) == 1
    (tmp_path / "top.tt_1v80_27.fine.log").write_text("top tt_1v80_27_tmax_5e-10: f0_mhz=0.95\n")
    assert steps.main([str(config), str(tmp_path)]) == 1
    assert steps.main([str(config), str(tmp_path / "empty")]) == 1


def test_a_fine_run_is_read_with_its_setting_after_the_corner(tmp_path, config):
    write(tmp_path, "ss_1v62_m40", "coarse", 0.781, 19.0, 17.82)
    (tmp_path / "top.ss_1v62_m40.fine.log").write_text(
        "top ss_1v62_m40 tmax=5e-10: f0_mhz=0.7794, startup_us=19.0, startup_crossing_us=17.81, f_ratio_p05=0.75\n"
        "row limit_cycle, met: 0.7794 MHz (at least 0.6, at most 1.5) at ss_1v62_m40 tmax=5e-10\n")
    text, failed = steps.compare(config, tmp_path)
    assert not failed and "0.7794" in text
