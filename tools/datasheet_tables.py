#!/usr/bin/env python3
"""Min / Typ / Max tables of the datasheet, from the figures of one signoff run."""

import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mekloop.measure import MeasurementError  # noqa: E402
from mekloop.records import TRACKING_LIMIT_PCT, input_offset  # noqa: E402

# benches whose netlist holds the quantizer, which signoff replaces by its extraction
WITH_QUANTIZER = {"loop_dc", "loop_sine", "cal", "ota_loop", "quant_offset", "quant_codes"}
NOT_TRANSISTOR = {"model": "model", "model_eld": "model", "logic_bench": "RTL", "logic_flow": "routed netlist"}

POWER_RUN = "loop_dc/tt_vin_0.013"


class DatasheetError(Exception):
    pass


def spec_rows():
    """Every [[spec]] row, locked limits first, in the order signoff judges them."""
    rows = []
    for name in ("signoff/mekloop.limits.toml", "signoff/mekloop.toml"):
        with open(ROOT / name, "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    if not rows:
        raise DatasheetError("no [[spec]] rows in signoff/")
    return rows


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: row {record['row']}: {error}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = ", ".join(parts)
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    return text


def source(row, entries):
    bench = row["figure"].split(".")[0]
    if row["figure"].endswith(".model_diff_pct"):
        return "model against the transistor loop"
    if bench in NOT_TRANSISTOR:
        return NOT_TRANSISTOR[bench]
    # signoff names a run whose cell it replaced by the extraction "configured"
    labels = sorted({"extracted layout" if netlist == "configured" else netlist for _, _, netlist in entries})
    if bench in WITH_QUANTIZER and labels == ["schematic"]:
        return "schematic, extracted quantizer"
    return ", ".join(labels)


def figure_line(row, entries):
    if not entries:
        return [row["name"], "", "", "", limit_text(row), row.get("unit", ""), "not measured"]
    numbers = [value for _, value, _ in entries]
    at_tt = [(where, value) for where, value, _ in entries if where.split()[0].rstrip(",") == "tt"]
    typical = [value for where, value in at_tt if "sample" not in where] or [value for _, value in at_tt]
    typ = statistics.median(typical) if typical else None
    return [row["name"], number(min(numbers)), number(typ), number(max(numbers)),
            limit_text(row), row.get("unit", ""), source(row, entries)]


def power_lines(folder):
    path = folder / "spec" / POWER_RUN / "power.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = []
    total = 0.0
    for text in path.read_text().splitlines():
        fields = text.split()
        if len(fields) != 3:
            raise DatasheetError(f"{path}: unreadable line {text!r}")
        name, volts, amps = fields[0], float(fields[1]), float(fields[2])
        watts = abs(volts * amps)
        total += watts
        lines.append([name, f"{volts:.2f}", f"{abs(amps) * 1e6:.2f}", f"{watts * 1e6:.2f}"])
    if not lines:
        raise DatasheetError(f"{path} is empty")
    lines.append(["total", "", "", f"{total * 1e6:.2f}"])
    return lines


def offset_lines(entries):
    """The modulator's input-referred offset at each corner, from ota1_offset's mean -+ 3 sigma."""
    by_corner = {}
    for where, value, _ in entries:
        by_corner.setdefault(where.split()[0].rstrip(","), []).append(value)
    lines = []
    for corner, values in by_corner.items():
        if len(values) != 2:
            raise DatasheetError(f"ota1_offset at {corner}: expected the mean -+ 3 sigma, got {len(values)} values")
        low, high = sorted(values)
        ota_mean, ota_sigma = (low + high) / 2, (high - low) / 6
        try:
            mean, sigma, beyond = input_offset(ota_mean, ota_sigma)
        except MeasurementError as error:
            raise DatasheetError(f"ota1_offset at {corner}: {error}") from None
        lines.append([corner, f"{ota_mean:+.2f}", f"{ota_sigma:.2f}", f"{mean:+.3f}", f"{sigma:.3f}", f"{100 * beyond:.0f}"])
    return lines or [["not measured", "", "", "", "", ""]]


def list_table(title, header, lines, widths):
    out = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        out.append("   * - " + (line[0] or " "))
        out.extend("     - " + (cell or " ") for cell in line[1:])
    return out + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="signoff's output folder, build/signoff/mekloop")
    parser.add_argument("run", help="the run the figures come from, as the datasheet names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_tables.rst")
    args = parser.parse_args(argv)

    try:
        values = read_values(args.folder / "spec" / "values.csv")
        rows = spec_rows()
        figures = [figure_line(row, values.get(row["name"], [])) for row in rows]
        power = power_lines(args.folder)
        offsets = offset_lines(values.get("ota1_offset", []))
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1

    text = [
        f".. Generated by tools/datasheet_tables.py from {args.run}; edit the generator, not this file.",
        "",
    ]
    text += list_table(
        f"Rows over tt, ss_cold and ff_hot and their samples ({args.run})",
        ["Row", "Min", "Typ", "Max", "Limit", "Unit", "Source"], figures, [22, 9, 9, 9, 12, 9, 20])
    text += list_table(
        f"Power by supply and reference at tt, vin = 0.013 V, over the 128-clock window ({args.run})",
        ["Source", "V", "uA", "uW"], power, [20, 10, 10, 10])
    text += list_table(
        f"Input-referred offset from OTA1's samples, times the noise gain of 2, with the DAC units' 0.02 %FS ({args.run})",
        ["Corner", "OTA1 mean (mV)", "OTA1 sigma (mV)", "Input mean (%FS)", "Input sigma (%FS)",
         f"Dice beyond {TRACKING_LIMIT_PCT:g} %FS (%)"], offsets, [12, 12, 12, 12, 12, 14])
    args.out.write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
