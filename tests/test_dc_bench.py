from collections import Counter

import pytest

from opal_pump import dc_bench
from opal_pump.bench_trim import print_ops
from opal_pump.ngspice import SimulationError, op_method

START = ["stdout Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
         "stdout Using SPARSE 1.3 as Direct Linear Solver"]
END = [" Reference value :  0.00000e+00", "stdout No. of Data Rows : 1"]


def log(*notes):
    return START + [f"stderr {note}" for note in notes] + END


def test_direct_op():
    assert op_method(log()) == "direct"


def test_gmin_stepping_is_a_true_op():
    assert op_method(log("Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed")) == "gmin"
    assert op_method(log("Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                         "Note: Starting true gmin stepping", "Note: True gmin stepping completed")) == "gmin"


def test_source_stepping_after_failed_gmin():
    assert op_method(log("Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                         "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
                         "Note: Starting source stepping", "Note: Source stepping completed")) == "source"


def test_transient_fallback_is_found_behind_the_stepping():
    assert op_method(log("Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                         "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
                         "Note: Starting source stepping", "Warning: source stepping failed",
                         "Note: Transient op started", "Note: Transient op finished successfully")) == "transient"


@pytest.mark.parametrize("lines", [[], START, START + ["stderr Note: Starting dynamic gmin stepping"],
                                   ["stdout No. of Data"]])
def test_garbled_op_log_fails(lines):
    with pytest.raises(SimulationError):
        op_method(lines)


def test_op_counts_printed(capsys):
    print_ops(Counter(direct=10, gmin=2, source=1, transient=1))
    assert capsys.readouterr().out.split("\n")[:3] == ["op_count = 14", "op_stepped = 3", "op_fallbacks = 1"]
    print_ops(Counter(direct=16))
    assert capsys.readouterr().out.split("\n")[:3] == ["op_count = 16", "op_stepped = 0", "op_fallbacks = 0"]


def test_nodeset_keeps_block_nodes_and_outputs():
    lines = dc_bench.nodeset({"xbandgap.vbg": 1.2814, "vref": 1.22283, "led": 1.2471, "vdd": 3.3, "tr0": 0.0,
                              "vout": 4.75, "l3s": 3.3, "led_a": 2.08, "xsink.xr13.rb": 0.1235})
    assert lines == [".nodeset v(led)=1.2471", ".nodeset v(vref)=1.22283", ".nodeset v(xbandgap.vbg)=1.2814",
                     ".nodeset v(xsink.xr13.rb)=0.1235"]


class FakeSession:
    """Stands in for ngspice: the reading follows VDD and the codes, plus an offset that a test can
    change to play a circuit whose mismatch was drawn again on loading."""

    loads = []
    offset = 0.0

    def __init__(self, deck, log=None):
        self.methods = Counter()
        self.sources = {}
        self.load(deck)

    def load(self, deck):
        FakeSession.loads.append(deck)

    def command(self, text):
        words = text.split()
        if words[0] == "alter":
            self.sources[words[1]] = float(words[2].split("=")[1])

    def op(self):
        self.methods["direct"] += 1
        return "direct"

    def value(self, name):
        code = sum(int(self.sources[f"vl{bit}"] > 0) << bit for bit in range(4))
        if name == "vref_meter":
            return 1.2 + 0.01 * self.sources["vsupply"] + FakeSession.offset
        return 0.02 * 1.035 ** (code - 8) + FakeSession.offset * 1e-3

    def node_voltages(self):
        return {"xbandgap.vbg": 1.28, "vdd": self.sources["vsupply"]}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(dc_bench, "Session", FakeSession)
    FakeSession.loads = []
    FakeSession.offset = 0.0
    return dc_bench.DcBench({"header": tmp_path / "header.spice", "netlist": netlist, "dir": tmp_path, "vccd": 1.8})


def test_first_op_at_new_conditions_seeds_the_next(bench):
    assert len(FakeSession.loads) == 1
    assert ".nodeset" not in FakeSession.loads[0]

    first = bench.read(8, 8)
    assert len(FakeSession.loads) == 2
    assert ".nodeset v(xbandgap.vbg)=1.28" in FakeSession.loads[1]
    assert "v(vdd)" not in FakeSession.loads[1]
    assert first["iled"] == pytest.approx(0.02)
    assert bench.session.methods["direct"] == 2

    assert bench.read(8, 10)["iled"] == pytest.approx(0.02 * 1.035 ** 2)
    assert bench.read(9, 8)["vref"] == pytest.approx(1.233)
    assert len(FakeSession.loads) == 2

    bench.conditions(85, 3.6)
    assert bench.read(8, 8)["vref"] == pytest.approx(1.236)
    assert len(FakeSession.loads) == 3
    assert bench.read(8, 9)["vref"] == pytest.approx(1.236)
    assert len(FakeSession.loads) == 3


def test_a_reloaded_circuit_that_reads_another_part_fails(bench):
    bench.read(8, 8)
    bench.conditions(85, 3.6)
    original = FakeSession.load

    def drawn_again(session, deck):
        original(session, deck)
        FakeSession.offset = 0.002

    FakeSession.load = drawn_again
    try:
        with pytest.raises(SimulationError, match="not the same part"):
            bench.read(8, 8)
    finally:
        FakeSession.load = original
