import numpy
import pytest

from drawnasync import transfer
from drawnasync.square import MeasurementError
from waves import square

VDD = 1.8
STEP = 20e-6


def run(level, frequency, duty, length, before_duty=0.5, flat=False, swing=0.15):
    """Columns of transfer.dat: a step of u at STEP, y at before_duty until the window and at duty in it."""
    time, value = square(frequency, duty, length, vdd=VDD)
    early = numpy.interp(time, *square(1e6, before_duty, length, vdd=VDD, seed=2))
    settled = STEP + transfer.SETTLE
    output = numpy.where(time < settled, early, 0.0 if flat else value)
    stimulus = numpy.where(time < STEP, 0.0, level)
    ripple = swing * numpy.sin(2 * numpy.pi * frequency * time)
    outputs = [0.8 + ripple, 0.8 - ripple, 0.8 + ripple / 3, 0.8 - ripple / 3]
    return [time, output, stimulus] + outputs


def save(folder, columns, names=None):
    names = names or transfer.COLUMNS
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / "transfer.dat").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("level, frequency, duty", [(0.0, 1.0e6, 0.5), (0.6, 0.64e6, 0.8), (-0.6, 0.64e6, 0.21)])
def test_point_figures(tmp_path, level, frequency, duty):
    save(tmp_path, run(level, frequency, duty, 52e-6))
    figures = transfer.point(tmp_path, VDD)
    assert figures["u"] == pytest.approx(level)
    assert figures["duty"] == pytest.approx(duty, abs=2e-3)
    assert figures["duty_error"] == pytest.approx(duty - (1 + level) / 2, abs=2e-3)
    assert figures["f_mhz"] == pytest.approx(frequency / 1e6, rel=2e-3)
    assert figures["periods"] >= transfer.PERIODS


def test_settling_is_left_out(tmp_path):
    save(tmp_path, run(0.6, 0.64e6, 0.8, 52e-6, before_duty=0.3))
    assert transfer.point(tmp_path, VDD)["duty"] == pytest.approx(0.8, abs=2e-3)


def test_inverted_output_gives_complement(tmp_path):
    columns = run(0.6, 0.64e6, 0.8, 52e-6)
    columns[1] = VDD - columns[1]
    save(tmp_path, columns)
    assert transfer.point(tmp_path, VDD)["duty"] == pytest.approx(0.2, abs=2e-3)


def test_integrator_extremes(tmp_path):
    save(tmp_path, run(0.6, 0.64e6, 0.8, 52e-6, swing=0.3))
    figures = transfer.point(tmp_path, VDD)
    assert figures["out1_low_v"] == pytest.approx(0.5, abs=2e-3)
    assert figures["out1_high_v"] == pytest.approx(1.1, abs=2e-3)
    assert figures["out2_high_v"] == pytest.approx(0.9, abs=2e-3)
    assert transfer.clipped(figures, VDD) is None


def test_clipping_is_reported(tmp_path):
    save(tmp_path, run(0.6, 0.64e6, 0.8, 52e-6, swing=0.75))
    assert "out1" in transfer.clipped(transfer.point(tmp_path, VDD), VDD)


def test_stopped_loop_fails(tmp_path):
    save(tmp_path, run(0.6, 0.64e6, 0.8, 52e-6, flat=True))
    with pytest.raises(MeasurementError):
        transfer.point(tmp_path, VDD)


def test_short_window_fails(tmp_path):
    save(tmp_path, run(0.6, 0.64e6, 0.8, 44e-6))
    with pytest.raises(MeasurementError):
        transfer.point(tmp_path, VDD)


def test_input_that_moves_at_the_end_fails(tmp_path):
    columns = run(0.6, 0.64e6, 0.8, 52e-6)
    columns[2] = numpy.where(columns[0] > 50e-6, 0.0, columns[2])
    save(tmp_path, columns)
    with pytest.raises(MeasurementError):
        transfer.point(tmp_path, VDD)


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(MeasurementError):
        transfer.point(tmp_path, VDD)
    save(tmp_path, run(0.6, 0.64e6, 0.8, 52e-6)[:3], ["time", "v(y)", "u"])
    with pytest.raises(MeasurementError):
        transfer.point(tmp_path, VDD)
    path = save(tmp_path, run(0.6, 0.64e6, 0.8, 52e-6)) / "transfer.dat"
    path.write_text(path.read_text().replace("e-05", "e-O5", 1))
    with pytest.raises(MeasurementError):
        transfer.point(tmp_path, VDD)


def test_point_names():
    assert [transfer.name(u) for u in (-0.8, -0.1, 0.0, 0.3)] == ["m0.8", "m0.1", "0.0", "p0.3"]
    assert len(transfer.INPUTS) == 17 and transfer.INPUTS[0] == -0.8 and transfer.INPUTS[-1] == 0.8


@pytest.fixture
def checkout(monkeypatch):
    monkeypatch.setattr(transfer, "head", lambda root: "aab5df1")


def sweep(root, failing=None, missing=None):
    """The logs that make transfer leaves, with f = f0 (1 - u^2 / 2) and D = (1 + u)/2 + 0.001."""
    for u in transfer.INPUTS:
        name = transfer.name(u)
        if name == missing:
            continue
        (root / "build" / "transfer").mkdir(parents=True, exist_ok=True)
        (root / "build" / "transfer" / f"{name}.log").write_text(f"transfer tt_1v80_27\nwall time: {30 + round(10 * abs(u))} s\n")
        folder = root / f"build/signoff/plots-u{name}.sim.transfer/spec/transfer/tt_1v80_27_uin_{u}"
        folder.mkdir(parents=True)
        text = f"u = {u}\nduty = {(1 + u) / 2 + 0.001}\nf_mhz = {0.9 * (1 - u * u / 2)}\n"
        if name == failing:
            text = "transfer: 0 whole periods between 1.25e-05 and 3e-05 s, 8 needed\n"
        (folder / "post.log").write_text(text)


def test_table_rows(tmp_path, checkout):
    sweep(tmp_path)
    rows = transfer.table(tmp_path)
    assert [row["u"] for row in rows] == transfer.INPUTS
    row = rows[transfer.INPUTS.index(-0.6)]
    assert row["duty"] == pytest.approx(0.201)
    assert row["duty_error"] == pytest.approx(0.001)
    assert row["f_ratio"] == pytest.approx(1 - 0.18)
    assert row["parabola"] == pytest.approx(0.64)
    assert row["wall_s"] == 36 and not row["failure"]
    assert (tmp_path / "build/transfer/table.csv").read_text().count("\n") == 18
    assert (tmp_path / "build/transfer/commit").read_text() == "aab5df1\n"
    assert transfer.main(["table", str(tmp_path)]) == 0


def test_failed_point_stays_in_the_table(tmp_path, capsys, checkout):
    sweep(tmp_path, failing="p0.8")
    rows = transfer.table(tmp_path)
    assert "0 whole periods" in rows[-1]["failure"] and "duty" not in rows[-1]
    assert not rows[0]["failure"]
    assert transfer.main(["table", str(tmp_path)]) == 1
    assert "failed" in capsys.readouterr().out


def test_failed_zero_input_leaves_no_ratio(tmp_path, checkout):
    sweep(tmp_path, failing="0.0")
    assert all("f_ratio" not in row for row in transfer.table(tmp_path))


def test_missing_point_fails(tmp_path, checkout):
    sweep(tmp_path, missing="m0.3")
    with pytest.raises(MeasurementError):
        transfer.table(tmp_path)
    assert transfer.main(["table", str(tmp_path)]) == 1


def test_sweep_outside_a_checkout_fails(tmp_path):
    sweep(tmp_path)
    with pytest.raises(MeasurementError):
        transfer.table(tmp_path)
    assert not (tmp_path / "build/transfer/commit").exists()
    assert transfer.main(["table", str(tmp_path)]) == 1
