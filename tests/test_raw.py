import numpy as np
import pytest

from opal_pump.raw import RawError, read_raw


def write_raw(path, names, rows, declared=None):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) if declared is None else declared}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_known_vectors(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(out)", "i(vdd)"], [[0, 1.5, -2e-3], [1e-6, 2.5, -3e-3]])
    vectors = read_raw(path)
    assert list(vectors["v(out)"]) == [1.5, 2.5]
    assert list(vectors["i(vdd)"]) == [-2e-3, -3e-3]
    assert list(vectors["time"]) == [0, 1e-6]


def test_cut_or_garbled_file_fails(tmp_path):
    path = tmp_path / "b.raw"
    write_raw(path, ["time", "v(out)"], [[0, 1], [1, 2]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RawError):
        read_raw(path)
    write_raw(path, ["time", "v(out)"], [[0, 1]], declared=3)
    with pytest.raises(RawError):
        read_raw(path)
    path.write_text("Title: text only\n")
    with pytest.raises(RawError):
        read_raw(path)
