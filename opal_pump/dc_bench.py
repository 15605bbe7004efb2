"""The DC trim bench as one ngspice session: trim at 27 C and 3.3 V, then read the part at
the corner. Used by the trim bench and ahead of every whole-macro run."""

import os
from pathlib import Path

from .ngspice import Session, SimulationError
from .trim import CODES, MID_CODE, TRIM_TEMP, TRIM_VDD, trim
from .design import TRIM_DESIGN

ROOT = Path(__file__).resolve().parent.parent
# levels above the leaf cells that signoff lists: they come from the schematic in every run
LEVELS = [ROOT / "spice" / "opal_bandgap.spice"]
# block outputs of the trim deck; its other top-level nodes are set by the bench's sources
OUTPUTS = {"vref", "vref_meter", "iptat", "ib_ea", "ib_cmp1", "ib_cmp2", "ib_gd", "ib_sink", "vea", "vpre", "vpg",
           "pre_ok", "pg", "led", "led_b"}


def corner():
    """The corner that signoff hands to a command bench."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "header": os.environ["SIGNOFF_HEADER"],
                "netlist": os.environ["SIGNOFF_NETLIST"], "dir": Path(os.environ["SIGNOFF_DIR"]),
                "vccd": float(os.environ.get("SIGNOFF_VCCD", "1.8"))}
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def levels(where):
    """.include lines for the levels above the leaf cells, unless the run's netlist already holds them."""
    netlist = Path(where["netlist"]).read_text().lower()
    return [f".include {path}" for path in LEVELS if f".subckt {path.stem} " not in netlist]


def led_offset(vled):
    """Source voltage of the LED bench model for a forward drop of vled at 20 mA and 27 C."""
    return vled - 0.7295 - 20e-3 * 5


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def nodeset(voltages):
    """.nodeset lines for the nodes inside the blocks and their outputs. The nodes that a bench
    source sets are left out: held at an old code or supply they would fight the source."""
    return [f".nodeset v({name})={value:.9g}" for name, value in sorted(voltages.items())
            if "." in name or name in OUTPUTS]


class DcBench:
    """The circuit is loaded again after the first op at each temperature and supply, with
    that operating point as its nodeset. ngspice starts every op from its own guess, and from
    there a mismatch seed at a skewed corner can miss the solution, so the later ops start
    next to one."""

    def __init__(self, where, log_name="trim_dc.log"):
        self.where = where
        self.session = Session(self.deck(), log=where["dir"] / log_name)
        self.session.command(f"alter vlogic dc={where['vccd']}")
        self.seeded = None
        self.conditions(TRIM_TEMP, TRIM_VDD)

    def deck(self, seeds=()):
        return "\n".join([
            "opal-pump DC trim bench",
            f".include {self.where['header']}",
            f".include {self.where['netlist']}",
            *levels(self.where),
            f".include {ROOT / 'benches' / 'trim_dc.spice'}",
            *seeds,
            ".end"])

    def conditions(self, temp, vdd):
        self.temp = temp
        self.vdd = vdd
        self.session.command(f"option temp={temp}")
        for source in ("vsupply", "ven"):
            self.session.command(f"alter {source} dc={vdd}")

    def set_codes(self, ref_code, led_code):
        for prefix, code in (("vr", ref_code), ("vl", led_code)):
            for index, bit in enumerate(bits(code)):
                self.session.command(f"alter {prefix}{index} dc={self.vdd * bit}")
                self.session.command(f"alter {prefix}{index}b dc={self.vdd * (1 - bit)}")

    def operate(self, ref_code, led_code, vout, vled):
        self.set_codes(ref_code, led_code)
        self.session.command(f"alter vout_bench dc={vout}")
        self.session.command(f"alter vled_drop dc={led_offset(vled)}")
        self.session.op()
        return {"vref": self.session.value("vref_meter"), "iled": self.session.value("vled_drop#branch")}

    def read(self, ref_code, led_code, vout=4.75, vled=3.5):
        reading = self.operate(ref_code, led_code, vout, vled)
        if self.seeded != (self.temp, self.vdd):
            self.seed((ref_code, led_code, vout, vled), reading)
        return reading

    def seed(self, settings, reading):
        """Load the circuit again with the last operating point as its nodeset, and check that
        the same op gives the same part. The mismatch is drawn again from the run's seed, and
        a new draw would move VREF by millivolts where two converged ops differ by microvolts."""
        self.session.load(self.deck(nodeset(self.session.node_voltages())))
        self.session.command(f"alter vlogic dc={self.where['vccd']}")
        self.conditions(self.temp, self.vdd)
        again = self.operate(*settings)
        for name, value in reading.items():
            if abs(again[name] - value) > 1e-4 * abs(value):
                raise SimulationError(f"{name} read {value:.7g} and then {again[name]:.7g} with the circuit loaded "
                                      "again: not the same part")
        self.seeded = (self.temp, self.vdd)

    def ref_ladder(self):
        """VREF at every TRIM_REF code, TRIM_LED at mid code, at the trim conditions."""
        self.conditions(TRIM_TEMP, TRIM_VDD)
        return [self.read(code, MID_CODE)["vref"] for code in range(CODES)]

    def led_ladder(self):
        """LED current at every TRIM_LED code, TRIM_REF at mid code, at the trim conditions."""
        self.conditions(TRIM_TEMP, TRIM_VDD)
        return [self.read(MID_CODE, code)["iled"] for code in range(CODES)]

    def trim(self):
        self.conditions(TRIM_TEMP, TRIM_VDD)
        return trim(lambda code: self.read(code, MID_CODE)["vref"],
                    lambda ref, led: self.read(ref, led)["iled"], TRIM_DESIGN)
