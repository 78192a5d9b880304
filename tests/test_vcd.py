import pytest

from swecyc import vcd
from swecyc.measure import MeasureError

DUMP = """$date today $end
$timescale 1 fs $end
$var wire 1 ! clk_d $end
$var wire 1 " code0_d $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#1000000
x!
x"
#1100000
1!
1"
#2000000
0!
0"
"""


def test_edges_levels_and_words():
    signals = vcd.read(DUMP)
    assert signals["clk_d"][1] == (pytest.approx(1e-9), None)
    assert vcd.edges(signals["clk_d"]) == []
    assert vcd.edges(signals["clk_d"], rising=False) == [pytest.approx(2e-9)]
    assert vcd.level(signals["clk_d"], 1.5e-9) == 1
    assert vcd.word(signals, "code", 1, 1.5e-9) == 1
    assert vcd.word(signals, "code", 1, 2.5e-9) == 0


@pytest.mark.parametrize("text", ["", DUMP.replace("$timescale 1 fs $end", ""), DUMP.replace("0!\n0\"", "0!\n0?"),
                                  DUMP.replace("1 fs", "1 lightyear"), "$timescale 1 ns"])
def test_garbled_dumps_fail(text):
    with pytest.raises(MeasureError):
        vcd.read(text)


def test_unknown_or_missing_bit_fails():
    with pytest.raises(MeasureError, match="unknown"):
        vcd.word(vcd.read(DUMP), "code", 1, 1.05e-9)
    with pytest.raises(MeasureError, match="no signal"):
        vcd.word(vcd.read(DUMP), "code", 2, 1.5e-9)
