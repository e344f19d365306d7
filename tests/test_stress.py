import numpy as np
import pytest

from conftest import CASES
from measure.raw import MeasureError
from measure.stress import devices, scan, window_step

NETLIST = CASES / "stress_top.sp"


def record(**spikes):
    time = np.linspace(0, 10e-9, 11)
    levels = {"inp": 0.5, "outp": 0.6, "inn": 0.5, "outn": 0.6, "vdd": 1.2,
              "x1.gate": 0.6, "x1.xs.n": 0.6, "x2.gate": 0.6, "x2.xs.n": 0.6}
    vectors = {"time": time}
    for node, level in levels.items():
        vectors[node if node.startswith("x") else f"v({node})"] = np.full(len(time), level)
    for node, (index, value) in spikes.items():
        vectors[node.replace("_", ".")][index] = value
    return vectors


def test_flattening():
    found, unexpanded = devices(NETLIST)
    assert [device.path for device in found] == ["x1.xs.xm1", "x1.xs.xm2", "x2.xs.xm1", "x2.xs.xm2"]
    assert found[1].model == "sg13_lv_pmos"
    assert found[1].nodes == {"d": "outp", "g": "x1.xs.n", "s": "inp", "b": "vdd"}
    assert found[2].nodes == {"d": "inn", "g": "x2.gate", "s": "outn", "b": "0"}
    assert unexpanded == set()


# x1.gate at 1.9 V gives x1.xs.xm1 a VGD of 1.4 V, x2.xs.n at -0.7 V gives x2.xs.xm2 a VGD of 1.3 V
@pytest.mark.parametrize("spikes, device, value, time", [
    ({"x1_gate": (3, 1.9), "x2_xs_n": (5, -0.3)}, "x1.xs.xm1", 1.4, 3e-9),
    ({"x1_gate": (3, 1.5), "x2_xs_n": (5, -0.7)}, "x2.xs.xm2", 1.3, 5e-9),
])
def test_worst_device(raw_writer, spikes, device, value, time):
    ranking = scan(devices(NETLIST)[0], [raw_writer("stress.raw", record(**spikes))])
    worst = ranking[0]
    assert (worst.device, worst.pair, worst.time) == (device, "vgd", pytest.approx(time, abs=1e-15))
    assert worst.value == pytest.approx(value, abs=1e-12)
    assert len(ranking) == 4 and ranking[1].value < value


def test_worst_file(raw_writer):
    files = [raw_writer("first.raw", record(x1_gate=(2, 1.5))), raw_writer("second.raw", record(x1_gate=(7, 1.7)))]
    worst = scan(devices(NETLIST)[0], files)[0]
    assert (worst.device, worst.time, worst.file) == ("x1.xs.xm1", pytest.approx(7e-9, abs=1e-15), str(files[1]))
    assert worst.value == pytest.approx(1.2, abs=1e-12)


def test_missing_node(raw_writer):
    vectors = record()
    del vectors["x2.xs.n"]
    with pytest.raises(MeasureError, match="x2.xs.n .*x2.xs.xm2"):
        scan(devices(NETLIST)[0], [raw_writer("partial.raw", vectors)])


def test_block_of_flat_extracted_device():
    from measure.stress import Device, block
    blocks = ["xp", "xp.xboot", "xp.xbank", "xclock"]
    inner = Device("xp.x12", "sg13_lv_nmos", {"d": "xp.gate", "g": "vdd", "s": "xp.xboot_mid", "b": "0"})
    ports = Device("xp.x3", "sg13_lv_nmos", {"d": "outp", "g": "xp.gate", "s": "vinp", "b": "0"})
    schematic = Device("xp.xbank.xs1", "sg13_lv_nmos", {"d": "xp.xbank.b1", "g": "xp.xbank.spd_n", "s": "0", "b": "0"})
    bench = Device("xloadp", "sg13_lv_nmos", {"d": "drain_p", "g": "outp", "s": "tail", "b": "0"})
    assert [block(device, blocks) for device in (inner, ports, schematic, bench)] == ["xp.xboot", "xp", "xp.xbank", ""]


def test_window_step(raw_writer):
    # steps of 1, 2 and 5 ps inside the window (envelope 1), 40 ps outside it
    time = np.concatenate([[0.0, 40e-12, 80e-12], 80e-12 + np.cumsum([1e-12, 1e-12, 2e-12, 5e-12, 1e-12]), [200e-12, 240e-12]])
    envelope = np.where((time > 70e-12) & (time < 100e-12), 1.0, 0.0)
    first = raw_writer("window.raw", {"time": time, "v(envelope)": envelope})
    assert window_step([first], "envelope") == pytest.approx(5e-12, rel=1e-9)
    wider = time.copy()
    wider[6:] += 3e-12
    second = raw_writer("wider.raw", {"time": wider, "v(envelope)": envelope})
    assert window_step([first, second], "envelope") == pytest.approx(8e-12, rel=1e-9)
    assert window_step([second, first], "envelope") == pytest.approx(8e-12, rel=1e-9)


def test_window_missing(raw_writer):
    time = np.linspace(0, 1e-9, 11)
    quiet = raw_writer("quiet.raw", {"time": time, "v(envelope)": np.zeros(11)})
    with pytest.raises(MeasureError, match="never rises"):
        window_step([quiet], "envelope")
    with pytest.raises(MeasureError, match="no saved voltage"):
        window_step([quiet], "forcer")
