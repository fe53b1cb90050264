from pathlib import Path

import pytest

from ostmix.crossings import TableError, main, read_log

CASES = Path(__file__).parent / "cases" / "crossings"
COLUMNS = "conversion.gain_db,stability.ring_mv,stress.vce_peak_v"


def run(capsys, argv):
    status = main([str(word) for word in argv])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_table_of_two_corners(capsys):
    status, output, error = run(capsys, [CASES / "two_corners.log", "--columns", COLUMNS])
    assert status == 0, error
    assert output.splitlines() == [
        "| crossing | gain_db | ring_mv | vce_peak_v |",
        "|---|---|---|---|",
        "| fast_hot_3v0 | 4.25 | 4e-05 | not run |",
        "| slow_bcs_cold_3v6 | 7.5 | not run | 1.512 (vdd=3.6) |",
        "",
        "row conversion_gain, met on the schematic: 4.25 dB (at least 0) at fast_hot_3v0; 2 values from 4.25 to 7.5",
        "row vce_peak, missed on the schematic: 1.512 V (at most 1.5) at slow_bcs_cold_3v6",
    ]


@pytest.mark.parametrize("text, columns, message", [
    (None, "conversion.p2lo_dbm", "printed no p2lo_dbm"),
    ("conversion tt: gain_db=6.1x, supply_mw=104\n", "conversion.gain_db", "is not a number"),
    ("Not a sign-off.\n", "conversion.gain_db", "no bench figures"),
    ("conversion tt: gain_db=6.1\nstress tt at vdd 3.6: vce_peak_v=1.4\n", "conversion.gain_db", "cannot read"),
    ("", "conversion.gain_db", "cannot read"),
    ("conversion tt: gain_db=6.1\n", "conversion.gain_db@plo_dbm=x", "is not a number"),
    ("conversion tt: gain_db=6.1\n", "conversion.gain_db@plo_dbm", "is not NAME=VALUE"),
])
def test_bad_input_fails(capsys, tmp_path, text, columns, message):
    log = CASES / "two_corners.log" if text is None else tmp_path / "run.log"
    if text:
        log.write_text(text)
    status, output, error = run(capsys, [log, "--columns", columns])
    assert status != 0
    assert message in error


@pytest.mark.parametrize("order", [1, -1])
def test_runs_at_two_levels_keep_apart(capsys, tmp_path, order):
    lines = [
        "conversion tt: gain_db=5.1, supply_mw=85",
        "conversion tt plo_dbm=-3.0: gain_db=3.9, supply_mw=84",
        "stress tt vdd=3.6: vce_peak_v=1.40",
        "stress tt plo_dbm=5.0 vdd=3.6: vce_peak_v=1.48",
    ][::order]
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines) + "\n")
    columns = "conversion.gain_db,conversion.gain_db@plo_dbm=-3,stress.vce_peak_v,stress.vce_peak_v@plo_dbm=5"
    status, output, error = run(capsys, [log, "--columns", columns])
    assert status == 0, error
    assert output.splitlines()[2] == "| tt | 5.1 | 3.9 (plo_dbm=-3.0) | 1.4 (vdd=3.6) | 1.48 (plo_dbm=5.0 vdd=3.6) |"


def test_two_runs_that_both_match_fail(capsys, tmp_path):
    log = tmp_path / "run.log"
    log.write_text("conversion tt plo_dbm=-3: gain_db=3.9\nconversion tt plo_dbm=3: gain_db=6.0\n")
    status, output, error = run(capsys, [log, "--columns", "conversion.gain_db"])
    assert status != 0
    assert "both match" in error


def test_figure_printed_as_none_fails(capsys, tmp_path):
    log = tmp_path / "run.log"
    log.write_text("conversion tt: gain_db=none, supply_mw=86.4\n")
    status, output, error = run(capsys, [log, "--columns", "conversion.gain_db"])
    assert status != 0
    assert "printed gain_db=none" in error


def test_failed_run_is_kept_apart_only_when_asked():
    lines = ["conversion tt plo_dbm=3.0: gain_db=6.69, swing_q_mv=591.3",
             "conversion tt plo_dbm=-3.0: ngspice stopped: timestep too small; see run.log"]
    failed = {}
    figures, _ = read_log(lines, failed)
    assert failed == {("conversion", "tt", ("plo_dbm=-3.0",)): "ngspice stopped: timestep too small; see run.log"}
    assert figures[("conversion", "tt")] == {("plo_dbm=3.0",): {"gain_db": 6.69, "swing_q_mv": 591.3},
                                             ("plo_dbm=-3.0",): {}}
    with pytest.raises(TableError, match="line 2: cannot read"):
        read_log(lines)
