#!/usr/bin/env python3
"""Command benches of the loop model (model, model_eld, loop_dc with its model half) and loop_ref."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1]))
from blocks import FAILURE, ROOT, TS, compose, simulate_blocks, spice_init, write_record  # noqa: E402
from loop_design import LOOP_DELAY, OSR, mean_sqnr_db  # noqa: E402
from loop_model import COLD, DRIFT, HOT, VFS, Loop, drifted  # noqa: E402
from mekloop import post  # noqa: E402
from mekloop.measure import MeasurementError, sinc2_mean, sqndr_db  # noqa: E402

RECORD = 16384
TONE_BIN = 37
ELD_TONES = (37, 53)
ELD_POINTS = 8
DBFS = -3.0
LOOP_DC_DECK = "benches/loop_dc.sp"


def environment():
    """Folder, header and netlist of the run; a missing one fails it."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from error
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path} does not exist")
    return folder, header, netlist


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or 1)


def sndr(loop, tone_bin=TONE_BIN, clocks=RECORD, dbfs=DBFS):
    levels = loop.run(clocks, VFS * 10 ** (dbfs / 20), tone_bin)
    return sqndr_db(levels, tone_bin, clocks // (2 * OSR)), levels


def print_blocks(blocks):
    print(f"cal_code = {blocks.code}")
    print(f"ota1_gain_db = {20 * math.log10(blocks.ota1_gain):.2f}")
    print(f"unit_delay_ts = {blocks.unit_delay / TS:.4f}")
    for name, offset in zip(("low", "mid", "high"), blocks.offsets):
        print(f"offset_{name}_mv = {1000 * offset:.2f}")
    print("thermal noise: an estimate from .noise of integrator 1, added as seeded samples")
    print(f"noise_estimate_nv_rthz = {1e9 * blocks.noise_density:.1f}")


def model_bench():
    folder, header, netlist = environment()
    blocks = simulate_blocks(folder, header, netlist)
    write_record(blocks, folder)
    print_blocks(blocks)
    loop = Loop(blocks, seed=seed())
    value, levels = sndr(loop)
    np.savetxt(folder / "levels.txt", levels, fmt="%.6f")
    print(f"loop_delay_ts = {loop.delay:.4f}")
    print(f"sndr_db = {value:.2f}")
    quiet, _ = sndr(Loop(blocks, noise=False, integrator2=loop.integrator2))
    print(f"sqndr_db = {quiet:.2f}")

    # calibrated at one end of the temperature range, run at the other
    for start, run, ratio in ((COLD, HOT, DRIFT), (HOT, COLD, 1 / DRIFT)):
        value, _ = sndr(Loop(drifted(blocks, ratio), seed=seed()))
        print(f"drift: calibrated at {start:g} C, run at {run:g} C, resistors x {ratio:.4f}, SNDR {value:.2f} dB")
        print(f"sndr_drift_db = {value:.2f}")


def eld_delays(blocks, points=ELD_POINTS):
    """Loop delays in clocks, for quantizer delays from its decision delay up to Ts/2.

    The flip-flops' and drivers' delay beyond Ts/2 and the units' RC/6 come on
    top of the quantizer's own, so the last point is the retimed loop.
    """
    added = LOOP_DELAY - 0.5 + blocks.unit_delay / TS
    quantizer = np.linspace(blocks.decision_delay / TS, 0.5, points)
    return quantizer, quantizer + added


def model_eld_bench():
    folder, header, netlist = environment()
    blocks = simulate_blocks(folder, header, netlist)
    write_record(blocks, folder)
    print_blocks(blocks)
    print(f"decision_delay_ns = {1e9 * blocks.decision_delay:.2f}")
    quantizer, delays = eld_delays(blocks)
    integrator2 = None
    values = []
    for own, delay in zip(quantizer, delays):
        loop = Loop(blocks, delay=delay, seed=seed(), integrator2=integrator2)
        integrator2 = loop.integrator2
        value = mean_sqnr_db([sndr(loop, tone)[0] for tone in ELD_TONES])
        values.append(value)
        print(f"eld point: quantizer delay {own:.4f} Ts, loop delay {delay:.4f} Ts, SNDR {value:.2f} dB")
    print(f"sndr_at_decision_db = {values[0]:.2f}")
    print(f"sndr_retimed_db = {values[-1]:.2f}")
    print(f"sndr_shift_db = {max(abs(value - values[0]) for value in values):.2f}")


# loop_dc: the transistor loop, its post, then the model half


def model_mean_code(blocks, vin, done_clock):
    """Triangle-weighted mean code of the model over loop_dc's window, from a reset at cal_done."""
    if not 0 <= done_clock <= post.WINDOW_START:
        raise MeasurementError(f"cal_done at clock {done_clock}, after the window's start")
    loop = Loop(blocks, noise=False)
    lead = post.WINDOW_START - done_clock
    levels = loop.run(lead + post.DC_WINDOW, dc=vin, settle=0)
    return sinc2_mean(levels[lead:])


def run_transistor_loop(folder, header, netlist, vin, change=None):
    """benches/loop_dc.sp with the run's header and cells; its log goes to stdout, as a deck bench's would.

    `change`, when given, edits the composed deck's text before the run.
    """
    deck = folder / "loop.sp"
    text = compose(LOOP_DC_DECK, header, netlist, {"vin": vin})
    deck.write_text(change(text) if change else text)
    environment_ = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(folder)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment_, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "loop.log").write_text(text)
    print(text)
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise MeasurementError(f"loop_dc: ngspice failed ({done.returncode}): {'; '.join(failures[:3])}")


def loop_dc_model_half(folder, header, netlist, vin, figures):
    """The model at the transistor run's corner and bank code, against its mean code."""
    model_folder = Path(folder) / "model"
    blocks = simulate_blocks(model_folder, header, netlist, code=figures["cal_code"], decision=False)
    write_record(blocks, model_folder)
    mean = model_mean_code(blocks, vin, figures["done_clock"])
    print(f"model_mean_code = {mean:.5f}")
    print(f"model_diff_pct = {100 * abs(mean - figures['mean_code']):.4f}")


def loop_dc_bench():
    folder, header, netlist = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vin = float(os.environ["SIGNOFF_VIN"])
    run_transistor_loop(folder, header, netlist, vin)
    figures = post.loop_dc(folder, vdd, vin)
    loop_dc_model_half(folder, header, netlist, vin, figures)


# loop_ref: loop_dc with the references through a source impedance

# loop_bench.spice's 50 ohm resistor of each reference, and the pin it feeds
REFERENCES = {"rrefp": "vrefp_n", "rrefn": "vrefn_n", "rqp": "vqp_n", "rqn": "vqn_n"}
PIN_WINDOW = (post.WINDOW_START * TS, (post.WINDOW_START + post.DC_WINDOW) * TS)


def reference_deck(text, resistance, capacitance):
    """A composed loop_dc deck with VREFP, VREFN, VQP and VQN through `resistance`, each pin decoupled by `capacitance`.

    A capacitance of 0 leaves the pins without decoupling. The deck also
    prints each pin's mean drop from its source over the DC window.
    """
    if not (math.isfinite(resistance) and resistance > 0 and math.isfinite(capacitance) and capacitance >= 0):
        raise MeasurementError(f"source resistance {resistance} and decoupling {capacitance} out of range")
    for name, pin in REFERENCES.items():
        line = re.compile(rf"(?m)^{name}\s+(\S+)\s+{pin}\s+50\s*$")
        found = line.findall(text)
        if len(found) != 1:
            raise MeasurementError(f"loop bench: no single 50 ohm {name} to {pin}")
        source = found[0]
        lines = f"{name} {source} {pin} {resistance:g}"
        if capacitance > 0:
            lines += f"\ncdec_{pin} {pin} 0 {capacitance:g}"
        text = line.sub(lambda _: lines, text)

    # mean drop from each source to its pin over the window
    nodes = []
    measures = ["run"]
    start, stop = PIN_WINDOW
    for name, pin in REFERENCES.items():
        source = re.search(rf"(?m)^{name}\s+(\S+)\s", text)[1]
        label = pin.removesuffix("_n")
        nodes += [f"v({source})", f"v({pin})"]
        measures.append(f"meas tran source_{label} avg v({source}) from={start:.6g} to={stop:.6g}")
        measures.append(f"meas tran pin_{label} avg v({pin}) from={start:.6g} to={stop:.6g}")
        measures.append(f"let drop_{label}_mv = (source_{label} - pin_{label}) * 1000")
        measures.append(f'echo "{label}_drop_mv = $&drop_{label}_mv"')
    measures.insert(0, "save " + " ".join(nodes))
    text, count = re.subn(r"(?m)^run\s*$", lambda _: "\n".join(measures), text)
    if count != 1:
        raise MeasurementError("loop_dc deck: no single run line")
    return text


def loop_ref_bench():
    folder, header, netlist = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vin = float(os.environ["SIGNOFF_VIN"])
    resistance = float(os.environ["SIGNOFF_RREF"])
    capacitance = float(os.environ["SIGNOFF_CDEC"])
    print(f"references through {resistance:g} ohm, decoupled by {capacitance:g} F at each pin")
    run_transistor_loop(folder, header, netlist, vin, lambda text: reference_deck(text, resistance, capacitance))
    post.loop_dc(folder, vdd, vin)


BENCHES = {"model": model_bench, "model_eld": model_eld_bench, "loop_dc": loop_dc_bench, "loop_ref": loop_ref_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 model/bench.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (KeyError, ValueError, OSError, MeasurementError) as error:
        print(f"{argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
