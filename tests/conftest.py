import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
PERIOD = 25e-9
FIRST_EDGE = 20.03e-9
RAMP = 0.5e-9


def write_raw(path, vectors, plotname="Transient Analysis"):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    header = ["Title: synthetic record", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())
    return path


@pytest.fixture
def raw_writer(tmp_path):
    return lambda name, vectors: write_raw(tmp_path / name, vectors)


@pytest.fixture
def clocked_raw(raw_writer):
    # differential input x_k held from 0.45 T before its edge, held value y_k from 0.2 T to 0.7 T after it
    def build(inputs, held, name="clocked.raw"):
        edges = FIRST_EDGE + PERIOD * np.arange(len(held))
        time = np.arange(0, edges[-1] + PERIOD, 0.1e-9)

        corners = np.concatenate([(edge - PERIOD / 2 - RAMP / 2, edge - PERIOD / 2 + RAMP / 2,
                                   edge - RAMP / 2, edge + RAMP / 2) for edge in edges])
        clock = np.interp(time, corners, np.tile([0, 1.2, 1.2, 0], len(edges)))

        if callable(inputs):
            x = inputs(time)
        else:
            x = np.interp(time, np.column_stack([edges - 0.45 * PERIOD, edges + 0.1 * PERIOD]).ravel(),
                          np.repeat(inputs, 2))
        y = np.interp(time, np.column_stack([edges + 0.2 * PERIOD, edges + 0.7 * PERIOD]).ravel(),
                      np.repeat(held, 2))
        path = raw_writer(name, {"time": time, "v(clk)": clock, "v(vinp)": 0.6 + x / 2, "v(vinn)": 0.6 - x / 2,
                                 "v(outp)": 0.6 + y / 2, "v(outn)": 0.6 - y / 2})
        return path, edges

    return build


@pytest.fixture(scope="session")
def rc_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.sp", folder)
    result = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder
