"""Plain-words summary of one loop_dc run, for `make demo`."""

import math
import re
import sys
from pathlib import Path

VFS = 0.6
TRACKING_LIMIT_PCT = 0.5
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NEEDED = ("retime_errors", "done_clock", "cal_code", "mean_code", "error_pct", "power_uw", "model_mean_code", "model_diff_pct")
MODEL_LIMIT_PCT = 0.5


class DemoError(ValueError):
    pass


def read_figures(path):
    """Every 'name = number' line of a bench log; a line of that shape that is no number fails."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DemoError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise DemoError(f"{path}: '{line}' holds no number") from error
        if not math.isfinite(value):
            raise DemoError(f"{path}: '{line}' is not finite")
        figures[name] = value
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise DemoError(f"{path}: no figure for {', '.join(missing)}")
    return figures


def summary(figures, vin):
    """Sentences for the run, and whether the loop converted."""
    converted = figures["retime_errors"] == 0 and figures["error_pct"] <= TRACKING_LIMIT_PCT
    lines = [
        f"Input: {vin * 1000:.1f} mV differential DC ({100 * vin / VFS:.3f} % of full scale).",
        f"Calibration finished at clock {figures['done_clock']:.0f} with bank code {figures['cal_code']:.0f}.",
        f"Mean code over 128 clocks: {figures['mean_code']:.5f} of full scale.",
        f"Tracking error: {figures['error_pct']:.4f} % of full scale (limit {TRACKING_LIMIT_PCT} %).",
        f"Power: {figures['power_uw']:.1f} uW from the supply, references and bias.",
        f"The loop model's mean code: {figures['model_mean_code']:.5f}, "
        f"{figures['model_diff_pct']:.4f} % of full scale from the transistors' (limit {MODEL_LIMIT_PCT} %).",
        f"Retimed codes that differ from the latched decisions: {figures['retime_errors']:.0f}.",
        "The loop converts." if converted else "The loop does NOT convert to its limits.",
    ]
    return lines, converted


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m mekloop.demo RUN_FOLDER VIN", file=sys.stderr)
        return 2
    try:
        vin = float(argv[2])
        figures = read_figures(Path(argv[1]) / "command.log")
    except (ValueError, DemoError) as error:
        print(f"demo failed: {error}", file=sys.stderr)
        return 1
    lines, converted = summary(figures, vin)
    print("\n".join(lines))
    return 0 if converted else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
