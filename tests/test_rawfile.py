"""Raw file reading, with broken inputs that must fail."""

import pytest

from teadub.rawfile import MeasureError, read


def test_reads_vectors(simulate):
    print("checks: a clean raw file gives its vectors")
    folder = simulate("rc_charge.spice")
    time, vectors = read(folder / "rc_charge.raw", ["v(out)", "v(in)"])
    assert len(time) == len(vectors["v(out)"]) > 100
    assert vectors["v(in)"][-1] == pytest.approx(1.0)


def test_truncated_raw_fails(simulate):
    print("checks: a raw file cut short is refused")
    folder = simulate("rc_charge.spice")
    path = folder / "rc_charge.raw"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(MeasureError, match="bytes of data"):
        read(path, ["v(out)"])


def test_garbled_header_fails(simulate):
    print("checks: a raw file with a garbled header is refused")
    folder = simulate("rc_charge.spice")
    path = folder / "rc_charge.raw"
    data = path.read_bytes().replace(b"No. Points:", b"No. Pxints:", 1)
    path.write_bytes(data)
    with pytest.raises(MeasureError, match="garbled header"):
        read(path, ["v(out)"])


def test_garbled_data_fails(simulate):
    print("checks: a raw file with NaN in its data is refused")
    folder = simulate("rc_charge.spice")
    path = folder / "rc_charge.raw"
    data = bytearray(path.read_bytes())
    start = data.find(b"Binary:\n") + len(b"Binary:\n")
    data[start + 24 * 50 + 8: start + 24 * 50 + 16] = b"\xff" * 8
    path.write_bytes(bytes(data))
    with pytest.raises(MeasureError, match="garbled"):
        read(path, ["v(out)"])


def test_text_raw_fails(tmp_path):
    print("checks: a file that is not a binary raw file is refused")
    path = tmp_path / "text.raw"
    path.write_text("Title: not a simulation\nValues:\n0 0\n")
    with pytest.raises(MeasureError):
        read(path, ["v(out)"])


def test_missing_raw_fails(tmp_path):
    print("checks: a missing raw file is refused")
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "none.raw", ["v(out)"])


def test_missing_vector_fails(simulate):
    print("checks: a vector that the file lacks is refused")
    folder = simulate("rc_charge.spice")
    with pytest.raises(MeasureError, match="no vector"):
        read(folder / "rc_charge.raw", ["v(vhigh)"])
