"""Tables of the transistor records outside CI, from the run folders that `signoff sim` leaves."""

import math
import re
import statistics
import sys
from pathlib import Path

from mekloop.measure import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# per bench: its logs, its parameters and the figures every run must print
BENCHES = {
    "loop_ref": (
        ("command.log",),
        ("cdec", "rref", "vin"),
        ("done_clock", "cal_code", "retime_errors", "mean_code", "error_pct", "vrefp_drop_mv", "vrefn_drop_mv", "vqp_drop_mv", "vqn_drop_mv"),
    ),
    "loop_overload": (
        ("run.log", "post.log"),
        ("vin", "vover"),
        ("done_clock", "retime_errors", "overload_top_codes", "full_scale_clocks", "recovery_clocks", "decimator_clocks",
         "y2p_over_low_v", "y2p_over_high_v"),
    ),
}
BASE_RESISTANCE = 50.0

# input-referred offset from OTA1's samples (make offset)
# OTA1's offset reaches the input times (Gin + Gdac) / Gin = 2. The DAC units'
# mismatch adds a third of the difference of two units' mean (codes 1 and 2 in
# turn near zero input): 0.060% a unit, from a 60-sample run of the kit's
# mismatch, gives 0.020 %FS sigma. The input resistors' mismatch moves the
# gain only, because the input's common mode is VCM.
VFS_MV = 600.0
NOISE_GAIN = 2.0
DAC_OFFSET_SIGMA_PCT = 100 * 0.060e-2 / 3
TRACKING_LIMIT_PCT = 0.5
OFFSET_BENCH = "ota_offset"
OFFSET_FIGURE = "ota1_offset_mv"


def read_figures(paths, needed):
    """{name: value} of the 'name = number' lines of some logs; each needed name exactly once, finite."""
    lines = []
    for path in paths:
        try:
            lines += Path(path).read_text().splitlines()
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error}") from error
    path = Path(paths[0]).parent if paths else "no log"
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match[1] in needed:
            if match[1] in figures:
                raise MeasurementError(f"{path}: {match[1]} printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError as error:
                raise MeasurementError(f"{path}: '{line.strip()}' holds no number") from error
            if not math.isfinite(figures[match[1]]):
                raise MeasurementError(f"{path}: '{line.strip()}' is not finite")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no figure for {', '.join(missing)}")
    return figures


def run_conditions(name, parameters):
    """Corner and parameters of a run folder named as signoff names them, e.g. ss_cold_rref_50.0_vin_0.4."""
    found = list(re.finditer(rf"_({'|'.join(parameters)})_(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?=_|$)", name))
    corner = name[: found[0].start()] if found else ""
    values = {match[1]: float(match[2]) for match in found}
    if not corner or sorted(values) != sorted(parameters) or "".join(match[0] for match in found) != name[len(corner) :]:
        raise MeasurementError(f"run folder {name}: expected a corner and {', '.join(parameters)}")
    return corner, values


def collect(bench, folder):
    """(corner, parameters, figures or the error) of every run of `bench` under a signoff sim folder."""
    logs, parameters, needed = BENCHES[bench]
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise MeasurementError(f"{folder}: no runs of {bench}")
    found = []
    for run in runs:
        corner, values = run_conditions(run.name, parameters)
        try:
            found.append((corner, values, read_figures([run / log for log in logs], needed)))
        except MeasurementError as error:
            found.append((corner, values, error))
    return found


def reference_lines(runs):
    """One line a run: the tracking error, its change in mean code from the 50 ohm run, the pin drops."""
    base = {}
    for corner, values, figures in runs:
        if values["rref"] == BASE_RESISTANCE and values["cdec"] == 0 and isinstance(figures, dict):
            base[(corner, values["vin"])] = figures["mean_code"]
    lines = []
    for corner, values, figures in runs:
        where = f"{corner:8} vin {values['vin']:+.3f} V  {values['rref']:7g} ohm  {values['cdec'] * 1e12:6g} pF"
        if not isinstance(figures, dict):
            lines.append(f"{where}  failed: {figures}")
            continue
        reference = base.get((corner, values["vin"]))
        change = "no run" if reference is None else f"{100 * (figures['mean_code'] - reference):+.4f} %FS"
        lines.append(
            f"{where}  error {figures['error_pct']:.4f} %FS  against 50 ohm {change}  code {figures['cal_code']:.0f}"
            f"  retime {figures['retime_errors']:.0f}  drops VREFP {figures['vrefp_drop_mv']:+.3f} VREFN {figures['vrefn_drop_mv']:+.3f}"
            f" VQP {figures['vqp_drop_mv']:+.3f} VQN {figures['vqn_drop_mv']:+.3f} mV"
        )
    return lines


def overload_lines(runs):
    lines = []
    for corner, values, figures in runs:
        where = f"{corner:8} vin {values['vin']:+.3f} V, {values['vover']:+.3f} V from clock 52 to 68"
        if not isinstance(figures, dict):
            lines.append(f"{where}  failed: {figures}")
            continue
        lines.append(
            f"{where}  integrator 2 in range {figures['recovery_clocks']:.0f} clocks after the return, codes at full scale"
            f" for {figures['full_scale_clocks']:.0f}, decimator within 3 %FS after {figures['decimator_clocks']:.0f}"
            f"  top codes {figures['overload_top_codes']:.0f} of 16  y2p {figures['y2p_over_low_v']:.3f} to"
            f" {figures['y2p_over_high_v']:.3f} V  retime {figures['retime_errors']:.0f}"
        )
    return lines


def offset_samples(folder):
    """{corner: [OTA1 offsets in mV]} from the run logs of ota_offset in a signoff sim folder, one a sample."""
    runs = sorted((Path(folder) / "spec" / OFFSET_BENCH).glob("*_sample_*"))
    samples = {}
    for run in runs:
        corner = re.sub(r"_sample_\d+$", "", run.name)
        value = read_figures([run / "run.log"], (OFFSET_FIGURE,))[OFFSET_FIGURE]
        samples.setdefault(corner, []).append(value)
    if not samples or any(len(values) < 2 for values in samples.values()):
        raise MeasurementError(f"{folder}: no corner with two or more {OFFSET_BENCH} samples")
    return samples


def input_offset(ota1_mean_mv, ota1_sigma_mv):
    """Mean and sigma of the modulator's input-referred offset in %FS, and the share of dice beyond row 2's limit."""
    if not (math.isfinite(ota1_mean_mv) and math.isfinite(ota1_sigma_mv) and ota1_sigma_mv > 0):
        raise MeasurementError(f"OTA1 offset {ota1_mean_mv} mV mean and {ota1_sigma_mv} mV sigma must be finite, the sigma positive")
    mean = NOISE_GAIN * ota1_mean_mv / VFS_MV * 100
    sigma = math.hypot(NOISE_GAIN * ota1_sigma_mv / VFS_MV * 100, DAC_OFFSET_SIGMA_PCT)

    def below(x):
        return 0.5 * (1 + math.erf((x - mean) / (sigma * math.sqrt(2))))

    return mean, sigma, below(-TRACKING_LIMIT_PCT) + 1 - below(TRACKING_LIMIT_PCT)


def offset_lines(samples):
    lines = []
    for corner, values in sorted(samples.items()):
        mean, sigma, beyond = input_offset(statistics.mean(values), statistics.stdev(values))
        lines.append(
            f"{corner:8} OTA1 {statistics.mean(values):+.3f} mV mean, {statistics.stdev(values):.3f} mV sigma over {len(values)} samples;"
            f" input-referred {mean:+.3f} %FS mean, {sigma:.3f} %FS sigma; {100 * beyond:.0f}% of dice beyond {TRACKING_LIMIT_PCT} %FS"
        )
    return lines


def main(argv):
    if len(argv) == 3 and argv[1] == "offset":
        try:
            print("\n".join(offset_lines(offset_samples(argv[2]))))
        except MeasurementError as error:
            print(f"records failed: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) < 3 or argv[1] not in BENCHES:
        print(f"usage: python3 -m mekloop.records {'|'.join(BENCHES)} FOLDER... | offset FOLDER", file=sys.stderr)
        return 2
    runs = []
    try:
        for folder in argv[2:]:
            runs += collect(argv[1], folder)
    except MeasurementError as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1
    lines = reference_lines(runs) if argv[1] == "loop_ref" else overload_lines(runs)
    print("\n".join(lines))
    return 1 if any(not isinstance(figures, dict) for _, _, figures in runs) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
