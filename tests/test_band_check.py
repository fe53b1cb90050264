from pathlib import Path

import pytest

from ostmix import band_check
from ostmix.crossings import TableError, read_log

CASES = Path(__file__).parent / "cases" / "band_check"
CORNERS = ["tt", "fast_hot"]
FREQUENCIES = [28e9, 31.5e9]
MODEL = {("tt", 28e9): 4.9384, ("tt", 31.5e9): 3.5225, ("fast_hot", 28e9): 2.8666, ("fast_hot", 31.5e9): 3.1981}


def figures(text=None):
    lines = (text if text is not None else (CASES / "conversion.log").read_text()).splitlines(keepends=True)
    return read_log(lines)[0]


def test_gains_at_each_lo_frequency_and_at_lo_minus_3dbm():
    gains = band_check.transistor_gains(figures(), CORNERS, FREQUENCIES)
    assert gains[("tt", 28e9)] == (4.7384, 2.3986)
    assert gains[("tt", 31.5e9)] == (3.7225, 1.2304)
    assert gains[("fast_hot", 28e9)] == (2.5666, 0.4213)


def test_error_is_model_less_transistors_in_both_directions():
    gains = band_check.transistor_gains(figures(), CORNERS, FREQUENCIES)
    rows, failures = band_check.compare(gains, MODEL, 0.5)
    assert failures == []
    errors = {(corner, flo): error for corner, flo, _, _, error, _ in rows}
    assert errors[("tt", 28e9)] == pytest.approx(0.2)
    assert errors[("tt", 31.5e9)] == pytest.approx(-0.2)
    assert errors[("fast_hot", 28e9)] == pytest.approx(0.3)
    assert errors[("fast_hot", 31.5e9)] == pytest.approx(0.0)


@pytest.mark.parametrize("model, where", [(4.7384 + 0.6, "tt 57 GHz"), (4.7384 - 0.6, "tt 57 GHz")])
def test_error_over_the_limit_fails_either_way(model, where):
    gains = band_check.transistor_gains(figures(), CORNERS, FREQUENCIES)
    _, failures = band_check.compare(gains, MODEL | {("tt", 28e9): model}, 0.5)
    assert failures == [f"{where}: model error {model - 4.7384:+.2f} dB, over 0.5 dB"]


def test_missing_run_is_a_failure_and_a_missing_cell():
    text = (CASES / "conversion.log").read_text().replace("conversion fast_hot flo=31500000000.0: ", "")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("isup=-0.027418"))
    gains = band_check.transistor_gains(figures(text), CORNERS, FREQUENCIES)
    # the run at LO -3 dBm is not taken for the missing one at the bench's own LO
    assert gains[("fast_hot", 31.5e9)] == (None, 0.7528)
    rows, failures = band_check.compare(gains, MODEL, 0.5)
    assert failures == ["fast_hot 64 GHz: no transistor gain"]
    assert "| fast_hot | 64 | missing | 3.20 | missing | 0.75 |" in band_check.table(rows)
    with pytest.raises(TableError, match="fast_hot 31.5 GHz: a figure is missing"):
        band_check.csv_text(rows, "written by a test")


def test_gain_under_0db_at_lo_minus_3dbm_fails():
    gains = band_check.transistor_gains(figures(), CORNERS, FREQUENCIES)
    gains[("fast_hot", 28e9)] = (2.5666, -0.05)
    _, failures = band_check.compare(gains, MODEL, 0.5)
    assert failures == ["fast_hot 57 GHz: -0.05 dB at LO -3 dBm, under 0 dB"]


def test_csv_names_its_maker_and_keeps_every_point():
    gains = band_check.transistor_gains(figures(), CORNERS, FREQUENCIES)
    rows, _ = band_check.compare(gains, MODEL, 0.5)
    lines = band_check.csv_text(rows, "written by make band-check at commit 0123abc").splitlines()
    assert lines[0] == "# written by make band-check at commit 0123abc"
    assert lines[1] == band_check.HEADER
    assert lines[2] == "tt,57,28,4.7384,4.9384,0.2000,2.3986"
    assert lines[5] == "fast_hot,64,31.5,3.1981,3.1981,0.0000,0.7528"


def run_main(capsys, monkeypatch, tmp_path, log, model=MODEL, extra=()):
    monkeypatch.setattr(band_check, "model_gains", lambda *arguments: dict(model))
    status = band_check.main([str(log), "--model-log", str(CASES / "model.log"), "--params", "runs", "--osdi", "model.osdi", "--runs", str(tmp_path / "runs"),
                              "--corners", "tt,fast_hot", "--flo", "28e9,31.5e9", "--csv", str(tmp_path / "band.csv"),
                              "--commit", "0123abc", *extra])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_table_and_csv(capsys, monkeypatch, tmp_path):
    status, output, error = run_main(capsys, monkeypatch, tmp_path, CASES / "conversion.log")
    assert status == 0, error
    assert output.splitlines()[2] == "| tt | 57 | 4.74 | 4.94 | +0.20 | 2.40 |"
    assert (tmp_path / "band.csv").read_text().splitlines()[0] == (
        "# written by make band-check (python3 -m ostmix.band_check) at commit 0123abc")


def test_over_the_limit_prints_writes_and_fails(capsys, monkeypatch, tmp_path):
    model = MODEL | {("fast_hot", 28e9): 3.2666}
    status, output, error = run_main(capsys, monkeypatch, tmp_path, CASES / "conversion.log", model)
    assert status == 1
    assert "| fast_hot | 57 | 2.57 | 3.27 | +0.70 | 0.42 |" in output
    assert "fast_hot 57 GHz: model error +0.70 dB, over 0.5 dB" in error
    assert (tmp_path / "band.csv").exists()


@pytest.mark.parametrize("change, message", [
    (None, "cannot read"),
    (("gain_db=4.7384", "gain_db=4.73x"), "'4.73x' is not a number"),
    (("conversion tt flo=28000000000.0: ", "conversion tt flo=28000000000.0 "), "cannot read"),
])
def test_missing_or_garbled_log_fails(capsys, monkeypatch, tmp_path, change, message):
    log = tmp_path / "conversion.log"
    if change is not None:
        old, new = change
        log.write_text((CASES / "conversion.log").read_text().replace(old, new))
    status, output, error = run_main(capsys, monkeypatch, tmp_path, log)
    assert status == 1
    assert message in error
    assert not (tmp_path / "band.csv").exists()


@pytest.mark.parametrize("flo", ["", "28e9,abc", "28e9,-1"])
def test_garbled_frequencies_fail(capsys, monkeypatch, tmp_path, flo):
    monkeypatch.setattr(band_check, "model_gains", lambda *arguments: dict(MODEL))
    status = band_check.main([str(CASES / "conversion.log"), "--model-log", str(CASES / "model.log"), "--params", "runs", "--osdi", "m.osdi", "--runs", str(tmp_path),
                              "--corners", "tt", "--flo", flo])
    assert status == 1
    assert "--flo" in capsys.readouterr().err


def test_model_bench_must_have_run_at_every_corner(capsys, monkeypatch, tmp_path):
    log = tmp_path / "model.log"
    log.write_text((CASES / "model.log").read_text().replace("model fast_hot: gain_db=3.6981, ", "model fast_hot: "))
    monkeypatch.setattr(band_check, "model_gains", lambda *arguments: dict(MODEL))
    status = band_check.main([str(CASES / "conversion.log"), "--model-log", str(log), "--params", "runs",
                              "--osdi", "m.osdi", "--runs", str(tmp_path), "--corners", "tt,fast_hot",
                              "--flo", "28e9,31.5e9"])
    assert status == 1
    assert "the model bench printed no figures at fast_hot" in capsys.readouterr().err


def test_model_bench_that_stopped_fails(capsys, monkeypatch, tmp_path):
    log = tmp_path / "model.log"
    log.write_text("model tt: the command of bench model exited with 1: ostmix.model_bench: no tone\n")
    monkeypatch.setattr(band_check, "model_gains", lambda *arguments: dict(MODEL))
    status = band_check.main([str(CASES / "conversion.log"), "--model-log", str(log), "--params", "runs",
                              "--osdi", "m.osdi", "--runs", str(tmp_path), "--corners", "tt", "--flo", "28e9"])
    assert status == 1
    assert "ostmix.band_check:" in capsys.readouterr().err
