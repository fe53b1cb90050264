from pathlib import Path

from ostmix.rc_check import main

CASES = Path(__file__).parent / "cases" / "rc_check"


def run(capsys, argv):
    status = main([str(word) for word in argv])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_gains_side_by_side(capsys):
    status, output, error = run(capsys, [CASES / "capacitance.log", CASES / "resistance.log", "--corners", "tt",
                                         "--limit", "0.5"])
    assert status == 0, error
    assert output.splitlines() == [
        "| corner | rc gain dB | c gain dB | difference dB |",
        "|---|---|---|---|",
        "| tt | 6.000 | 6.250 | -0.250 |",
    ]


def test_difference_over_the_limit_fails(capsys):
    status, output, error = run(capsys, [CASES / "capacitance.log", CASES / "resistance.log", "--corners", "tt,fast_hot"])
    assert status == 1
    assert "| fast_hot | 4.000 | 4.750 | -0.750 |" in output
    assert "over 0.5 dB at fast_hot" in error


def test_missing_corner_fails(capsys):
    status, output, error = run(capsys, [CASES / "capacitance.log", CASES / "resistance.log", "--corners", "tt,slow_cold"])
    assert status == 1
    assert output == ""
    assert "no conversion gain at slow_cold" in error


def test_missing_log_fails(capsys):
    status, _, error = run(capsys, [CASES / "capacitance.log", CASES / "absent.log", "--corners", "tt"])
    assert status == 1
    assert "cannot read" in error
