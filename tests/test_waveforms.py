import numpy as np
import pytest

from measure.waveforms import read_wrdata

TIME = np.array([0.0, 1.25e-11, 3.0e-11, 7.5e-11])
VCO = np.array([0.0, 0.45, 1.35, 1.8])
DIV = np.array([1.8, 1.8, 0.9, -0.0125])


def number(value, digits=8):
    return f"{value: .{digits}e} "


def header(names):
    return "".join(f" {name:<15}" for name in names) + "\n"


def plain_text(names=("v(vco)", "v(div)"), digits=8):
    rows = [number(t, digits) + number(a, digits) + number(t, digits) + number(b, digits)
            for t, a, b in zip(TIME, VCO, DIV)]
    text = "\n".join(rows) + "\n"
    return header(("time", names[0], "time", names[1])) + text if names else text


def single_text(names=("v(vco)", "v(div)")):
    rows = [number(t) + number(a) + number(b) for t, a, b in zip(TIME, VCO, DIV)]
    text = "\n".join(rows) + "\n"
    return header(("time",) + tuple(names)) + text if names else text


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


def check(vectors, names=("v(vco)", "v(div)")):
    assert list(vectors) == ["time", *names]
    assert np.array_equal(vectors["time"], TIME)
    assert np.array_equal(vectors[names[0]], VCO)
    assert np.array_equal(vectors[names[1]], DIV)


def test_plain_layout_with_header(tmp_path):
    check(read_wrdata(write(tmp_path, plain_text())))


def test_plain_layout_without_header(tmp_path):
    check(read_wrdata(write(tmp_path, plain_text(names=None)), ["vco", "div"]), ("vco", "div"))


def test_single_scale_layout(tmp_path):
    check(read_wrdata(write(tmp_path, single_text()), single_scale=True))
    path = write(tmp_path, single_text(names=None))
    check(read_wrdata(path, ["v(vco)", "v(div)"], single_scale=True))


def test_full_precision_survives(tmp_path):
    path = write(tmp_path, plain_text(digits=17))
    assert np.array_equal(read_wrdata(path)["v(div)"], DIV)


def test_header_checked_against_names(tmp_path):
    path = write(tmp_path, plain_text())
    check(read_wrdata(path, ["V(VCO)", "V(DIV)"]), ("V(VCO)", "V(DIV)"))
    with pytest.raises(ValueError, match="does not match"):
        read_wrdata(path, ["v(div)", "v(vco)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (header(("time", "v(vco)", "time", "v(div)")), "no data"),
    (plain_text()[:-30], "columns"),
    (plain_text().replace("7.50000000e-11", "7.500000", 1), "disagree"),
    (plain_text().replace("1.35000000e+00", "1.35000000e+0x", 1), "not a number"),
    (plain_text().replace("1.35000000e+00", "nan", 1), "NaN"),
    (plain_text().replace(" 3.00000000e-11", " 1.00000000e-11", 1), "disagree"),
    (plain_text().replace(" 3.00000000e-11", " 1.00000000e-11", 2), "increase"),
    (plain_text().replace(" 3.00000000e-11", " 1.25000000e-11", 2), "increase"),
])
def test_garbled_file_raises(tmp_path, text, reason):
    with pytest.raises(ValueError, match=reason):
        read_wrdata(write(tmp_path, text))


def test_no_header_and_no_names_raises(tmp_path):
    with pytest.raises(ValueError, match="names"):
        read_wrdata(write(tmp_path, plain_text(names=None)))


def test_wrong_layout_raises(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, plain_text()), single_scale=True)
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, single_text()))
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, plain_text(names=None)), ["vco", "div"], single_scale=True)
