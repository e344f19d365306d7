import numpy as np
import pytest

from measure.raw import RawError, read


def test_binary_transient(rc_step):
    plots = read(rc_step / "rc_step.raw")
    transient = plots[0]
    assert transient.names == ["time", "v(in)", "v(out)", "v(x1.mid)"]
    assert np.allclose(transient["x1.mid"], (transient["in"] + transient["v(out)"]) / 2, atol=1e-12)
    assert np.interp(3.05e-9, transient.scale, transient["out"]) == pytest.approx(1 - np.exp(-2), abs=2e-3)


def test_appended_complex_plot(rc_step):
    response = read(rc_step / "rc_step.raw")[1]["out"]
    assert abs(response[0]) == pytest.approx(2 ** -0.5, rel=1e-6)
    assert np.angle(response[0], deg=True) == pytest.approx(-45, abs=1e-3)


def test_ascii_matches_binary(rc_step):
    binary, ascii = read(rc_step / "rc_step.raw")[0], read(rc_step / "rc_step_ascii.raw")[0]
    assert np.allclose(ascii["out"], binary["out"], rtol=1e-14, atol=1e-15)


def test_plain_node_names(raw_writer):
    plot = read(raw_writer("plain.raw", {"time": [0, 1], "outp": [0.1, 0.2], "x1.x2.gate": [0.3, 0.4]}))[0]
    assert plot["v(outp)"][1] == 0.2
    assert plot["X1.X2.Gate"][0] == 0.3
    with pytest.raises(RawError, match="clk"):
        plot["v(clk)"]


TRUNCATIONS = {
    "binary data": ("rc_step.raw", lambda data: data[:data.find(b"Title:", 1) - 8], "need 4512 bytes"),
    "binary header": ("rc_step.raw", lambda data: data[:data.index(b"No. Points")], "ends inside the header"),
    "ascii values": ("rc_step_ascii.raw", lambda data: data[:-30], "140 present"),
}


@pytest.mark.parametrize("case", TRUNCATIONS)
def test_truncated(rc_step, tmp_path, case):
    name, cut, message = TRUNCATIONS[case]
    (tmp_path / name).write_bytes(cut((rc_step / name).read_bytes()))
    with pytest.raises(RawError, match=message):
        read(tmp_path / name)


@pytest.mark.parametrize("old, new", [(b"No. Points: 141", b"No. Points: 1x1"), (b"Title:", b"Tilte:"),
                                      (b"\t2\tv(out)", b"\tv(out)")])
def test_garbled_header(rc_step, tmp_path, old, new):
    data = (rc_step / "rc_step.raw").read_bytes()
    assert old in data
    (tmp_path / "garbled.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError, match="garbled|lacks"):
        read(tmp_path / "garbled.raw")


def test_empty_and_missing(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read(tmp_path / "empty.raw")
    with pytest.raises(RawError, match="No such file"):
        read(tmp_path / "missing.raw")
