import pytest

from ostmix.wires import Network, WireError, cuts, parallel, read_itf, strip

ITF = """
CONDUCTOR Metal2            {THICKNESS=0.490  WMIN=0.2 SMIN=0.21 RPSQ=0.088 }
CONDUCTOR TopMetal1         {THICKNESS=2.0    WMIN=1.5 SMIN=1.5 RPSQ=0.018 }
VIA Via1                    { FROM=Metal1    TO=Metal2     AREA=0.0361 RPV=9 }
"""


def test_sheets_and_vias_from_the_interconnect_file():
    sheets, vias = read_itf(ITF)
    assert sheets == {"Metal2": 0.088, "TopMetal1": 0.018}
    assert vias == {"Via1": 9.0}


def test_file_without_values_fails():
    with pytest.raises(WireError):
        read_itf("CONDUCTOR Metal2 { THICKNESS=0.49 }")


def test_known_strip():
    # 100 um of 2 um Metal2 is 50 squares
    assert strip(100.0, 2.0, [0.088]) == pytest.approx(4.4)
    # the same on Metal2 and TopMetal1 together
    assert strip(100.0, 2.0, [0.088, 0.018]) == pytest.approx(50 * 0.088 * 0.018 / (0.088 + 0.018))


def test_known_via_count():
    assert cuts(8, 9.0) == pytest.approx(1.125)
    with pytest.raises(WireError):
        cuts(0, 9.0)


def test_parallel():
    assert parallel(2.0, 2.0) == pytest.approx(1.0)


def test_series_and_parallel_network():
    network = Network()
    network.add("a", "b", 1.0)
    network.add("b", "c", 2.0)
    network.add("b", "c", 2.0)
    assert network.effective(["a"], ["c"]) == pytest.approx(2.0)


def test_tapped_strip_is_its_power_equivalent():
    # four equal taps on a line fed from one end: sum of R (k/N)^2 over the segments
    network = Network()
    for k in range(4):
        network.add(("tap", k), ("tap", k + 1), 1.0)
    taps = [("tap", k) for k in range(4)]
    assert network.effective(taps, [("tap", 4)]) == pytest.approx(sum((k / 4) ** 2 for k in range(1, 5)))


def test_cut_off_node_fails():
    network = Network()
    network.add("a", "b", 1.0)
    network.add("c", "d", 1.0)
    with pytest.raises(WireError):
        network.effective(["a"], ["d"])
