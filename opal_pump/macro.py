"""The whole-macro deck that the top and model benches run: the bench body of benches/top.spice
around the top cell, with the sequencer's RTL through d_cosim."""

import subprocess
from pathlib import Path

from .dc_bench import ROOT, DcBench, bits, levels
from .ngspice import SimulationError, run_batch
from .raw import read_raw


def control_logic(where):
    """The sequencer's RTL for d_cosim, compiled in the run folder, and its wrapper unless the netlist has one."""
    done = subprocess.run(["iverilog", "-g2012", "-o", "opal_ctrl.vvp", str(ROOT / "rtl" / "opal_ctrl.sv")],
                          cwd=where["dir"], capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()}")
    if ".subckt opal_ctrl " in Path(where["netlist"]).read_text().lower():
        return []
    return [f".include {ROOT / 'rtl' / 'opal_ctrl_cosim.spice'}"]


def deck(where, codes, title, timeline, saves, raw, body="top.spice", extra=(), max_step=20e-9, logic=True):
    """timeline holds t_end and the parameters that the bench body reads (benches/top.spice: t_en,
    t_led_on, t_led_off, vled and the optional load steps); saves is the text of the save line; extra lines (.ic, say) follow
    the body. Without logic the body brings its own opal_ctrl."""
    # the load steps of benches/top.spice stay off unless the timeline sets them
    params = {"i_step": 0, "t_step_on": 1, "t_step_off": 2, "i_step2": 0, "t_step2_on": 3, "t_step2_off": 4} if body == "top.spice" else {}
    params |= {name: value for name, value in timeline.items() if name != "t_end"}
    params |= {f"ref{index}": bit for index, bit in enumerate(bits(codes["ref_code"]))}
    params |= {f"led{index}": bit for index, bit in enumerate(bits(codes["led_code"]))}
    return "\n".join([
        title,
        f".include {where['header']}",
        f".include {where['netlist']}",
        *levels(where),
        *(control_logic(where) if logic else []),
        f".include {ROOT / 'spice' / 'opal_pump.spice'}",
        ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
        f".include {ROOT / 'benches' / body}",
        *extra,
        # KLU solves the same matrix as ngspice's default sparse solver in about half the factor and solve
        # time, which takes a fifth off a whole-macro run: case_reenable_pulse at tt, run beside a copy on
        # the default solver, gave the same figures within 0.1 mV in 605 CPU s against 762 s
        ".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 itl4=50 klu",
        ".control",
        "set num_threads=1",
        # ngspice cuts trtol to 1 for any XSPICE device (the d_cosim logic). 5 takes 40 % off the run
        # and still resolves the flying capacitor's edges, where 7 stepped over one and read a false gate stress.
        "set xtrtol=5",
        "set filetype=binary",
        f"save {saves}",
        f"tran 10n {timeline['t_end']} 0 {max_step:g}",
        f"write {raw}",
        ".endc",
        ".end"])


def trimmed(where):
    """The part trimmed at 27 C as production does, with its codes printed."""
    codes = DcBench(where).trim()
    print(f"ref_code = {codes['ref_code']}")
    print(f"led_code = {codes['led_code']}")
    return codes


def run(where, name, text, minutes):
    """Write NAME.sp in the run folder and run it; return the vectors of NAME.raw, which the deck
    must write and which is deleted once read, and the log."""
    deck = where["dir"] / f"{name}.sp"
    deck.write_text(text)
    log = run_batch(deck, where["dir"] / f"{name}.log", minutes=minutes)
    raw = where["dir"] / f"{name}.raw"
    vectors = read_raw(raw)
    raw.unlink()
    # the transient fallback drops every .ic and can leave a latch metastable
    if "transient op started" in log.lower():
        raise SimulationError(f"{name}: the operating point converged only by ngspice's transient fallback")
    return vectors, log
