import pytest

from drawnasync import datasheet

CONFIGURATION = {"spec": [
    {"name": "limit_cycle", "figure": "top.f0_mhz", "min": 0.6, "max": 1.5, "unit": "MHz", "about": "f0"},
    {"name": "duty_zero_mismatch", "figure": "mismatch.duty_error", "max": 0.015, "samples": 30},
]}


@pytest.mark.parametrize("order", [1, -1])
def test_rows_take_min_typ_and_max_in_either_order(order):
    measured = {
        "limit_cycle": [("ss_1v62_125", 0.744), ("tt_1v80_27", 0.987), ("ff_1v98_m40", 1.321)][::order],
        "duty_zero_mismatch": [("ss_1v62_m40 sample 1", 0.001), ("ss_1v62_m40 sample 2", 0.005),
                               ("ss_1v62_125 sample 1", 0.003)][::order],
    }
    frequency, mismatch = datasheet.figure_rows(CONFIGURATION, measured)
    assert frequency[3:7] == ["0.744", "0.987", "1.321", "MHz"]
    assert frequency[7] == "whole modulator extracted"
    assert mismatch[3:6] == ["0.001", "0.003 (median)", "0.005"]
    assert mismatch[8] == "ss_1v62_m40, ss_1v62_125"


def test_a_row_without_a_value_fails():
    with pytest.raises(ValueError):
        datasheet.figure_rows(CONFIGURATION, {"limit_cycle": [("tt_1v80_27", 0.987)]})


def test_a_bench_of_unknown_source_fails():
    with pytest.raises(ValueError):
        datasheet.figure_rows({"spec": [{"name": "x", "figure": "other.x", "max": 1}]}, {"x": [("tt_1v80_27", 0.5)]})


def test_a_missing_run_fails(tmp_path, capsys):
    assert datasheet.main(["a run", str(tmp_path)]) == 1
    assert "datasheet:" in capsys.readouterr().err


def test_a_cell_of_its_own_configuration_is_named_as_the_source():
    rows = datasheet.figure_rows(CONFIGURATION, {"limit_cycle": [("tt_1v80_27", 0.987)],
                                                 "duty_zero_mismatch": [("ss_1v62_m40 sample 1", 0.001)]},
                                 " (opamp)", "opamp")
    assert rows[0][0] == "limit_cycle (opamp)"
    assert rows[0][7] == "opamp extracted, other cells schematic"


def test_drawn_cells_need_area_and_wiring(tmp_path):
    for name in datasheet.CONFIGURATIONS[1:]:
        (tmp_path / name).mkdir()
        (tmp_path / name / "report.json").write_text(
            f'{{"figures": {{"{name}.area_um2": 121.5, "{name}.wiring_fF": 33.59}}}}')
    assert datasheet.drawn_cells(tmp_path)[0] == ["opamp", "121.5", "33.6"]
    (tmp_path / "bias" / "report.json").write_text('{"figures": {"bias.area_um2": 2000}}')
    with pytest.raises(ValueError):
        datasheet.drawn_cells(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_spread_gives_sigma_beside_the_worst_sample(tmp_path, order):
    duties = [0.497, 0.500, 0.506][::order]
    for corner in ("ss_1v62_m40", "ss_1v62_125"):
        for index, duty in enumerate(duties, 1):
            folder = tmp_path / "drawnasync" / "spec" / "mismatch" / f"{corner}_sample_{index}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"duty_error = {abs(duty - 0.5):g}\nduty_sample = {duty}\n")
    first = datasheet.mismatch_spread(tmp_path)[0]
    assert first == ["ss_1v62_m40", "3", "0.50100", "0.00458", "0.50600", "0.00600"]


def test_mismatch_spread_without_duty_fails(tmp_path):
    folder = tmp_path / "drawnasync" / "spec" / "mismatch" / "ss_1v62_m40_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("duty_error = 0.001\n")
    with pytest.raises(ValueError):
        datasheet.mismatch_spread(tmp_path)
