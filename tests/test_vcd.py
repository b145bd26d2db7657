import numpy as np
import pytest

from measure.vcd import bus_record, read_vcd

DUMP = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! b1 $end
$var wire 1 " b0 $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#1000000
1!
#2500000
0"
#4000000
0!
"""


def write(tmp_path, text):
    path = tmp_path / "dump.vcd"
    path.write_text(text)
    return path


def test_bus_steps_and_times(tmp_path):
    signals = read_vcd(write(tmp_path, DUMP))
    times, values = bus_record(signals, ["b1", "b0"])
    assert np.allclose(times, [0, 1e-9, 2.5e-9, 4e-9])
    assert list(values) == [1, 3, 2, 0]


def test_bit_order_matters(tmp_path):
    signals = read_vcd(write(tmp_path, DUMP))
    _, values = bus_record(signals, ["b0", "b1"])
    assert list(values) == [2, 3, 1, 0]


def test_picosecond_timescale(tmp_path):
    signals = read_vcd(write(tmp_path, DUMP.replace("1 fs", "1 ps")))
    assert signals["b1"][0][1] == pytest.approx(1e-6)


def test_unknown_bit_fails(tmp_path):
    signals = read_vcd(write(tmp_path, DUMP.replace('#4000000\n0!', '#4000000\nx!')))
    with pytest.raises(ValueError):
        bus_record(signals, ["b1", "b0"])


@pytest.mark.parametrize("text", ["", "garbage\n", DUMP.replace("$timescale 1 fs $end\n", ""),
                                  DUMP + "#5000000\n7!\n"])
def test_garbled_dump_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_vcd(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_vcd(tmp_path / "absent.vcd")
