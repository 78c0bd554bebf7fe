#!/usr/bin/env python3
"""Long records on the loop model, outside CI, from the blocks of one finished model run."""

import argparse
import json
import math
import sys
from dataclasses import fields
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1]))
from blocks import Blocks  # noqa: E402
from loop_design import OSR, Y2_LIMIT_VFS, rc_factors, read_responses  # noqa: E402
from loop_model import VFS, Loop  # noqa: E402
from mekloop.measure import MeasurementError, sinc2_mean, sqndr_db  # noqa: E402

FS = 6.4e6
SPECTRUM_CLOCKS = 65536
SPECTRUM_TONE = 149
LEVEL_CLOCKS = 16384
LEVEL_TONE = 37
LEVELS_DBFS = np.arange(-80, 1, 5)
DC_INPUTS = np.linspace(-0.6, 0.6, 49)
DC_CLOCKS = 2048
RC_SPREAD = np.linspace(-0.26, 0.36, 32)
DESIGN_CODE = 6
BASE_PLATES = 23
NOMINAL_PLATES = 36
LAST_CODE = 31


class Plots:
    """pyplot with the folder that the plots go to."""

    def __init__(self, folder):
        import matplotlib

        matplotlib.use("Agg")
        import matplotlib.pyplot

        self.folder = Path(folder)
        self.subplots = matplotlib.pyplot.subplots
        self.close = matplotlib.pyplot.close


def load_blocks(folder):
    """Blocks of a model run: blocks.json and responses.txt from its folder."""
    folder = Path(folder)
    try:
        record = json.loads((folder / "blocks.json").read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {folder / 'blocks.json'}: {error}") from error
    names = {item.name for item in fields(Blocks)} - {"frequency", "h2"}
    if set(record) != names:
        raise MeasurementError(f"blocks.json: expected the fields {sorted(names)}")
    frequency, _, h2 = read_responses(folder)
    return Blocks(frequency=frequency, h2=h2, **record).check()


def scaled(blocks, error):
    """Blocks with both integrators' RC moved by `error` from the run's own."""
    _, second = rc_factors(blocks.frequency, (0.0, 0.0), error)
    moved = Blocks(**{item.name: getattr(blocks, item.name) for item in fields(Blocks)})
    moved.c1_p *= 1 + error
    moved.c1_n *= 1 + error
    moved.h2 = blocks.h2 * second
    return moved


def calibrated_error(spread):
    """RC error left by the rounding search for a spread of R C against design, computed.

    The bank holds 23 + code plates and the design sits at code 13, so the search
    picks the code nearest to 36 / (1 + spread) - 23 within 0 to 31.
    """
    code = int(np.clip(round(NOMINAL_PLATES / (1 + spread) - BASE_PLATES), 0, LAST_CODE))
    return code, (1 + spread) * (BASE_PLATES + code) / NOMINAL_PLATES - 1


def spectrum(blocks, folder, plots):
    loop = Loop(blocks)
    levels = loop.run(SPECTRUM_CLOCKS, VFS * 10 ** (-3 / 20), SPECTRUM_TONE)
    value = sqndr_db(levels, SPECTRUM_TONE, SPECTRUM_CLOCKS // (2 * OSR))
    window = np.hanning(SPECTRUM_CLOCKS + 1)[:SPECTRUM_CLOCKS]
    power = np.abs(np.fft.rfft((levels - levels.mean()) * window)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) * FS / SPECTRUM_CLOCKS
    np.savetxt(Path(folder) / "spectrum.txt", np.column_stack([frequency, power_db]), fmt="%.6g")
    if plots:
        figure, axes = plots.subplots(figsize=(5, 3), dpi=100)
        axes.semilogx(frequency[1:], power_db[1:], linewidth=0.5)
        axes.axvline(50e3, color="grey", linestyle=":")
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("dB, tone at 0")
        axes.set_title(f"model, {blocks.corner}, -3 dBFS, {SPECTRUM_CLOCKS} clocks: {value:.1f} dB", fontsize=8)
        figure.tight_layout()
        figure.savefig(plots.folder / "model_spectrum.png")
        plots.close(figure)
    return value


def level_sweep(blocks, folder, plots):
    loop = Loop(blocks)
    rows = []
    for level in LEVELS_DBFS:
        try:
            value = sqndr_db(loop.run(LEVEL_CLOCKS, VFS * 10 ** (level / 20), LEVEL_TONE), LEVEL_TONE, LEVEL_CLOCKS // (2 * OSR))
        except MeasurementError:
            value = math.nan
        rows.append((level, value))
    rows = np.array(rows)
    np.savetxt(Path(folder) / "sndr_level.txt", rows, fmt="%.3f", header="dBFS SNDR_dB")
    if plots:
        figure, axes = plots.subplots(figsize=(5, 3), dpi=100)
        axes.plot(rows[:, 0], rows[:, 1], marker=".")
        axes.set_xlabel("input (dBFS)")
        axes.set_ylabel("SNDR (dB)")
        axes.set_title(f"model, {blocks.corner}, {LEVEL_CLOCKS} clocks", fontsize=8)
        axes.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(plots.folder / "model_sndr_level.png")
        plots.close(figure)
    finite = rows[np.isfinite(rows[:, 1])]
    dynamic = finite[finite[:, 1] > 0][:, 0].min() if np.any(finite[:, 1] > 0) else math.nan
    return float(np.nanmax(rows[:, 1])), float(dynamic)


def dc_transfer(blocks, folder, plots):
    loop = Loop(blocks, noise=False)
    rows = []
    for vin in DC_INPUTS:
        levels, peak = loop.run(DC_CLOCKS, dc=vin, peak=True)
        mean = float(np.mean([sinc2_mean(levels[start:]) for start in range(0, DC_CLOCKS - 127, 128)]))
        rows.append((vin, mean, 100 * (mean - vin / VFS), peak))
    rows = np.array(rows)
    np.savetxt(Path(folder) / "dc_transfer.txt", rows, fmt="%.6f", header="vin_V mean_code error_pctFS y2_peak_V")
    if plots:
        figure, axes = plots.subplots(figsize=(5, 3), dpi=100)
        axes.plot(rows[:, 0], rows[:, 2], marker=".")
        axes.set_xlabel("input (V differential)")
        axes.set_ylabel("mean code - vin/VFS (%FS)")
        axes.set_title(f"model, {blocks.corner}, no noise, sinc2 means over {DC_CLOCKS} clocks", fontsize=8)
        axes.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(plots.folder / "model_dc_transfer.png")
        plots.close(figure)
    return rows


def rc_sweep(blocks, folder, plots):
    """SNDR against RC spread, at the run's own code (before) and after the rounding search."""
    rows = []
    for spread in RC_SPREAD:
        code, residual = calibrated_error(spread)
        values = []
        for error in (spread, residual):
            try:
                loop = Loop(scaled(blocks, error))
                values.append(sqndr_db(loop.run(LEVEL_CLOCKS, VFS * 10 ** (-3 / 20), LEVEL_TONE), LEVEL_TONE, LEVEL_CLOCKS // (2 * OSR)))
            except MeasurementError:
                values.append(math.nan)
        rows.append((spread, code, residual, *values))
    rows = np.array(rows)
    np.savetxt(Path(folder) / "sndr_rc.txt", rows, fmt="%.4f", header="rc_spread code residual sndr_before_dB sndr_after_dB")
    if plots:
        figure, axes = plots.subplots(figsize=(5, 3), dpi=100)
        axes.plot(100 * rows[:, 0], rows[:, 3], marker=".", label="code held")
        axes.plot(100 * rows[:, 0], rows[:, 4], marker=".", label="after calibration")
        axes.set_xlabel("RC spread (%)")
        axes.set_ylabel("SNDR (dB)")
        axes.set_title(f"model, {blocks.corner}, -3 dBFS; codes computed", fontsize=8)
        axes.legend(fontsize=7)
        axes.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(plots.folder / "model_sndr_rc.png")
        plots.close(figure)

        # bank code and residual RC error after the search
        figure, axes = plots.subplots(figsize=(5, 3), dpi=100)
        axes.step(100 * rows[:, 0], rows[:, 1], where="mid", marker=".", label="bank code")
        axes.set_xlabel("RC spread (%)")
        axes.set_ylabel("bank code")
        residual_axes = axes.twinx()
        residual_axes.plot(100 * rows[:, 0], 100 * rows[:, 2], marker=".", color="tab:orange", label="residual")
        residual_axes.set_ylabel("residual RC error (%)")
        axes.set_title("calibration code against RC spread; rounding search computed", fontsize=8)
        axes.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(plots.folder / "model_cal_code.png")
        plots.close(figure)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a finished model run (blocks.json, responses.txt)")
    parser.add_argument("out", help="folder for the result tables")
    parser.add_argument("--plots", metavar="DIR", help="folder for the PNG plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plots = Plots(args.plots) if args.plots else None
    try:
        blocks = load_blocks(args.run)
    except MeasurementError as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1

    # figures of the records, failures too
    print(f"spectrum_sndr_db = {spectrum(blocks, out, plots):.2f}")
    peak, lowest = level_sweep(blocks, out, plots)
    print(f"peak_sndr_db = {peak:.2f}")
    print(f"lowest_level_above_0db_dbfs = {lowest:.0f}")
    transfer = dc_transfer(blocks, out, plots)
    within = np.abs(transfer[:, 0]) <= 0.41
    print(f"dc_error_within_041v_pct = {np.abs(transfer[within, 2]).max():.4f}")
    print(f"dc_error_full_range_pct = {np.abs(transfer[:, 2]).max():.4f}")
    # The model does not clip, so a DC point whose integrator 2 leaves OTA2's
    # range is a failure of the loop, not a figure of the transfer.
    outside = np.abs(transfer[transfer[:, 3] > Y2_LIMIT_VFS * VFS, 0])
    first_outside = outside.min() if outside.size else math.inf
    inside = np.abs(transfer[:, 0])[np.abs(transfer[:, 0]) < first_outside]
    print(f"largest_dc_in_range_v = {inside.max() if inside.size else math.nan:.3f}")
    print(f"y2_peak_full_range_v = {transfer[:, 3].max():.3f}")
    rc = rc_sweep(blocks, out, plots)
    print(f"sndr_rc_before_lowest_db = {np.nanmin(rc[:, 3]):.2f}")
    print(f"sndr_rc_after_lowest_db = {np.nanmin(rc[:, 4]):.2f}")
    print(f"rc_residual_largest_pct = {100 * np.abs(rc[:, 2]).max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
