"""Block simulations that give the loop model its parameters, at the run's corner and mismatch sample."""

import json
import math
import os
import re
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from loop_design import read_responses
from mekloop.measure import MeasurementError, read_columns

ROOT = Path(__file__).resolve().parents[1]
TS = 1 / 6.4e6
BAND_LOW = 100.0
BAND_HIGH = 50e3

# each block deck with the figures it must print
DECKS = {
    "passives": ("benches/model_passives.sp", ("cal_code", "bank_code", "gin_p_s", "gin_n_s", "gp0", "gp1", "gp2", "gn0", "gn1", "gn2", "c1_p_f", "c1_n_f", "unit_delay_s")),
    "integrators": ("benches/model_integrators.sp", ("ota1_ua",)),
    "offsets": ("benches/quant_offset.sp", ("offset_low_mv", "offset_mid_mv", "offset_high_mv", "window_misses", "code_errors")),
    "decision": ("benches/model_decision.sp", ("decision_rise_100mv_s", "decision_fall_100mv_s", "decision_rise_10mv_s", "decision_fall_10mv_s")),
}

# lines of an ngspice log that void a block run
FAILURE = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such (vector|command|variable)|"
    r"unable to open|undefined parameter|is not a valid|too (few|many) parameters|measure.*failed",
    re.I,
)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


@dataclass
class Blocks:
    """Loop parameters from the block runs, in SI units; differential voltages."""

    corner: str
    code: int
    gin_p: float
    gin_n: float
    dac_p: list
    dac_n: list
    c1_p: float
    c1_n: float
    ota1_gain: float
    unit_delay: float
    frequency: np.ndarray = field(repr=False)
    h2: np.ndarray = field(repr=False)
    offsets: list = field(default_factory=lambda: [0.0, 0.0, 0.0])
    decision_delay: float = 0.0
    noise_density: float = 0.0

    def check(self):
        positive = [self.gin_p, self.gin_n, self.c1_p, self.c1_n, self.ota1_gain]
        if len(self.dac_p) != 3 or len(self.dac_n) != 3 or len(self.offsets) != 3:
            raise MeasurementError("three DAC units a side and three comparator offsets are needed")
        if not all(math.isfinite(x) and x > 0 for x in positive):
            raise MeasurementError("input conductances, capacitances and OTA1's gain must be positive")

        # A unit wired to the wrong side or reference weighs in with its sign,
        # so the DAC's weights need only be finite, non-zero and positive in sum.
        units = [*self.dac_p, *self.dac_n]
        if not all(math.isfinite(x) and x != 0 for x in units) or sum(units) <= 0:
            raise MeasurementError("DAC unit weights must be finite and non-zero, with a positive sum")
        if not 0 <= self.code <= 31:
            raise MeasurementError(f"bank code {self.code} outside 0 to 31")
        if not (0 <= self.unit_delay < TS / 2 and 0 <= self.decision_delay < TS / 2):
            raise MeasurementError("unit and decision delays must lie within half a clock")
        if not all(math.isfinite(x) and abs(x) < 0.05 for x in self.offsets):
            raise MeasurementError("comparator offsets must be finite and within 50 mV")
        if not (math.isfinite(self.noise_density) and self.noise_density >= 0):
            raise MeasurementError("noise density must be finite and not negative")
        if self.frequency.size < 50 or self.frequency.size != self.h2.size or not np.all(np.isfinite(self.h2)):
            raise MeasurementError("integrator 2's response is missing or not numeric")
        return self

    def summary(self):
        record = asdict(self)
        del record["frequency"], record["h2"]
        return record


def parse_values(text):
    """{name: [values]} of the lines 'name = number' in a log; a name with a non-number is kept as nan."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                number = float(match[2])
            except ValueError:
                number = math.nan
            found.setdefault(match[1].lower(), []).append(number)
    return found


def one_value(values, name, deck):
    numbers = values.get(name)
    if not numbers or len(numbers) != 1 or not math.isfinite(numbers[0]):
        raise MeasurementError(f"{deck}: {name} missing, repeated or not a number")
    return numbers[0]


def inline(text):
    """Text with the project's own .include files written out and $ROOT replaced, as signoff lays out a deck."""

    def expand(match):
        path = ROOT / match[1].strip("\"'")
        if not path.is_file():
            raise MeasurementError(f"included file {match[1]} does not exist")
        return inline(path.read_text())

    return re.sub(r"(?m)^\.include\s+(\S+)\s*$", expand, text).replace("$ROOT", str(ROOT))


def compose(deck, header, netlist, params):
    """Deck text with the run's header and cells, and its .param lines set from `params`."""
    lines = Path(ROOT / deck).read_text().split("\n")
    body = "\n".join(lines[1:])
    for name, value in params.items():
        body, count = re.subn(rf"(?m)^\.param\s+{name}\s*=.*$", f".param {name} = {value}", body)
        if count != 1:
            raise MeasurementError(f"{deck}: no single .param {name} to set")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{inline(body)}\n"


def spice_init(folder):
    """The start-up lines that signoff gives its own runs, for ngspice started here."""
    init = Path(folder) / "spice_init"
    init.mkdir(exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return init


def run_deck(name, folder, header, netlist, params=None, minutes=5):
    """Run one block deck in `folder`; returns its values. Any error in the run is raised."""
    deck, required = DECKS[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist, params or {}))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init(folder)))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{name}: ngspice ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    failures = [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise MeasurementError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(failures[:3])}")
    values = parse_values(text)
    for key in required:
        one_value(values, key, name)
    return values


def noise_density(folder, frequency, h1):
    """Integrator 1's input-referred noise as a white density with the same power in 100 Hz to 50 kHz."""
    noise_frequency, (output,) = read_columns(Path(folder) / "noise.txt", 1)
    band = (noise_frequency >= BAND_LOW) & (noise_frequency <= BAND_HIGH)
    if np.count_nonzero(band) < 10 or np.any(output[band] <= 0):
        raise MeasurementError("noise.txt: too few or non-positive points in the band")
    gain = np.exp(np.interp(np.log(noise_frequency[band]), np.log(frequency), np.log(np.abs(h1))))
    density = (output[band] / gain) ** 2
    power = np.sum((density[1:] + density[:-1]) / 2 * np.diff(noise_frequency[band]))
    return math.sqrt(power / (noise_frequency[band][-1] - noise_frequency[band][0]))


def simulate_blocks(folder, header, netlist, code=None, decision=True):
    """Blocks at the corner: the calibration search (unless `code` is given), passives, integrators, quantizer."""
    passives = run_deck("passives", folder, header, netlist, {"force_code": -1 if code is None else int(code)})
    code = int(one_value(passives, "bank_code", "passives"))
    integrators = run_deck("integrators", folder, header, netlist, {"code": code})
    frequency, h1, h2 = read_responses(folder)
    blocks = Blocks(
        corner=os.environ.get("SIGNOFF_CORNER", ""),
        code=code,
        gin_p=one_value(passives, "gin_p_s", "passives"),
        gin_n=one_value(passives, "gin_n_s", "passives"),
        dac_p=[one_value(passives, f"gp{unit}", "passives") for unit in range(3)],
        dac_n=[one_value(passives, f"gn{unit}", "passives") for unit in range(3)],
        c1_p=one_value(passives, "c1_p_f", "passives"),
        c1_n=one_value(passives, "c1_n_f", "passives"),
        ota1_gain=0.0,
        unit_delay=one_value(passives, "unit_delay_s", "passives"),
        frequency=frequency,
        h2=h2,
        noise_density=noise_density(folder, frequency, h1),
    )

    # OTA1's gain from integrator 1's DC gain, Gin A1 / (Gin + Gdac)
    gin = (blocks.gin_p + blocks.gin_n) / 2
    gdac = (sum(map(abs, blocks.dac_p)) + sum(map(abs, blocks.dac_n))) / 2
    blocks.ota1_gain = abs(h1[0]) * (gin + gdac) / gin
    del integrators

    offsets = run_deck("offsets", folder, header, netlist)
    if one_value(offsets, "window_misses", "offsets") != 0 or one_value(offsets, "code_errors", "offsets") != 0:
        raise MeasurementError("offsets: a trip point lay outside the search window, or the code slipped")
    blocks.offsets = [one_value(offsets, f"offset_{name}_mv", "offsets") / 1000 for name in ("low", "mid", "high")]
    # The delay sweep starts at the decision 100 mV from a threshold, the longer
    # of both signs. At 10 mV it is about 3 ns longer (decision.log).
    if decision:
        delays = run_deck("decision", folder, header, netlist, {"offset_mid": blocks.offsets[1]})
        blocks.decision_delay = max(one_value(delays, f"decision_{edge}_100mv_s", "decision") for edge in ("rise", "fall"))
    return blocks.check()


def write_record(blocks, folder):
    (Path(folder) / "blocks.json").write_text(json.dumps(blocks.summary(), indent=1) + "\n")
