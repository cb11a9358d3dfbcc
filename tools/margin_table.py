#!/usr/bin/env python3
# ============================================================================
# margin_table.py  Margins to the limits at wire = 1 and 2
# ============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"

SUFFIX = "_w2"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
TOP = 12

# Block figures of the model bench's log. cksb_error_ps is left out because
# it sits near zero, where a relative change says nothing.
BLOCKS = (
    (r"own_pad_main_mv",                   "tx_driver"),
    (r"own_far_main_mv",                   "tx_driver and channel"),
    (r"echo_pp_mv_rep\d+",                 "tx_replica"),
    (r"echo_pp_mv_quiet",                  "tx_driver at rx_sub"),
    (r"sub_gain|far_main_mv",              "rx_sub"),
    (r"next_sub_pp_mv|fext_sub_pp_mv",     "rx_sub crosstalk"),
    (r"amp_gain_db|amp_bw_ghz",            "rx_amp"),
    (r"amp_gd_ripple_ps",                  "rx_amp"),
    (r"noise_mv_pk\d+|noise_rms_mv",       "rx_amp noise"),
    (r"vos_step_mv|vos_threshold_mv_\w+",  "rx_slicer trim"),
    (r"offset_3sigma_mv",                  "rx_slicer offset"),
    (r"cks_delay_ps_dly\d+",               "rx_fwdclk and rx_clkdly"),
)


class MarginError(Exception):
    """Input that cannot give a margin table."""


# ============================================================================
# Limits
# ============================================================================

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple
    stretch: bool


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MarginError(f"{what} is not a number: {value!r}")
    return float(value)


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path} is not TOML: {error}") from error

    corners = tuple(corner.get("name") for corner in data.get("corner", []))
    if not corners or not all(isinstance(name, str) for name in corners):
        raise MarginError(f"{path} holds no named corners")
    if not data.get("spec"):
        raise MarginError(f"{path} holds no [[spec]] rows")

    rows = []
    for entry in data["spec"]:
        name = entry.get("name")
        figure = entry.get("figure", "")
        if not isinstance(name, str) or not isinstance(figure, str) or figure.count(".") != 1:
            raise MarginError(f"{path}: row {name!r} lacks a name or a figure BENCH.NAME")
        if "min" not in entry and "max" not in entry:
            raise MarginError(f"{path}: row {name} has neither min nor max")
        low = _number(entry["min"], f"min of {name}") if "min" in entry else None
        high = _number(entry["max"], f"max of {name}") if "max" in entry else None
        own = tuple(entry.get("corners", corners))
        unknown = [corner for corner in own if corner not in corners]
        if unknown:
            raise MarginError(f"{path}: row {name} names unknown corners {unknown}")
        bench, figure_name = figure.split(".")
        rows.append(Row(name, bench, figure_name, low, high, entry.get("unit", ""), own,
                        bool(entry.get("stretch", False))))
    return corners, rows


# ============================================================================
# Run folders
# ============================================================================

def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not Path(folder).is_dir():
        raise MarginError(f"no run folder {folder}")
    if not path.is_file():
        raise MarginError(f"no spec/values.csv in {folder}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise MarginError(f"{path}: header {header} is not {','.join(COLUMNS)}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise MarginError(f"{path}, line {line}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, value = fields[:3]
            try:
                number = float(value)
            except ValueError:
                raise MarginError(f"{path}, line {line}: value {value!r} is not a number") from None
            if not math.isfinite(number):
                raise MarginError(f"{path}, line {line}: value {value!r} is not finite")
            if (row, where) in values:
                raise MarginError(f"{path}, line {line}: {row} at {where} is given twice")
            values[(row, where)] = number
    return values


def read_figures(path):
    figures = {}
    for line, text in enumerate(Path(path).read_text().splitlines(), start=1):
        found = FIGURE.match(text.strip())
        if not found:
            continue
        name, value = found.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise MarginError(f"{path}, line {line}: figure {name} = {value!r} is not a number") from None
    if not figures:
        raise MarginError(f"{path} holds no figures")
    return figures


class Run:
    """Values and bench logs of one or more run folders of one wire load."""

    def __init__(self, folders, study):
        self.folders = [Path(folder) for folder in folders]
        self.values = {}
        self.from_lane = set()
        self._logs = {}
        for folder in self.folders:
            for key, value in read_values(folder).items():
                if key in self.values:
                    raise MarginError(f"{key[0]} at {key[1]} is held by two run folders")
                if key[1].endswith(SUFFIX) != study:
                    wanted = "a wire = 2" if study else "a wire = 1"
                    raise MarginError(f"{folder} holds {key[0]} at {key[1]}, not {wanted} corner")
                self.values[key] = value

    def log(self, bench, corner):
        """Figures printed by a bench at a corner, or None where it did not run."""
        if (bench, corner) not in self._logs:
            found = None
            for folder in self.folders:
                path = folder / "spec" / bench / corner / "command.log"
                if path.is_file():
                    found = read_figures(path)
                    break
            self._logs[(bench, corner)] = found
        return self._logs[(bench, corner)]

    def block_figures(self, corner):
        """The model bench's figures, or the lane bench's, which repeats its block runs."""
        return self.log("model", corner) or self.log("lane", corner)

    def value(self, row, corner):
        if (row.name, corner) in self.values:
            return self.values[(row.name, corner)]
        if row.bench == "model" and self.log("model", corner) is None:
            lane = self.log("lane", corner)
            if lane is not None and row.figure in lane:
                self.from_lane.add(row.name)
                return lane[row.figure]
        return None


# ============================================================================
# Margins
# ============================================================================

def margin(row, value):
    """Distance to the nearer limit in the row's unit, negative when missed,
    with the limit it is taken against."""
    found = []
    if row.low is not None:
        found.append((value - row.low, row.low))
    if row.high is not None:
        found.append((row.high - value, row.high))
    return min(found)


def percent(distance, limit):
    return None if limit == 0 else 100.0 * distance / abs(limit)


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {number(row.low)}")
    if row.high is not None:
        parts.append(f"at most {number(row.high)}")
    return " and ".join(parts) + (" (stretch)" if row.stretch else "")


def margin_text(row, value):
    if value is None:
        return ""
    distance, limit = margin(row, value)
    share = percent(distance, limit)
    text = number(distance) + ("" if share is None else f" ({share:.1f} %)")
    if distance < 0:
        text += ", missed (stretch)" if row.stretch else ", **missed**"
    return text


def margin_lines(rows, wire1, wire2):
    lines = []
    for row in rows:
        for corner in row.corners:
            first = wire1.value(row, corner)
            second = wire2.value(row, corner + SUFFIX)
            lines.append([row.name, corner, limit_text(row), row.unit,
                          "not run" if first is None else number(first), margin_text(row, first),
                          "not run" if second is None else number(second), margin_text(row, second)])
    return lines


def block_of(figure):
    for pattern, block in BLOCKS:
        if re.fullmatch(pattern, figure):
            return block
    return None


def block_changes(corners, wire1, wire2):
    """Relative change of each block figure from wire = 1 to wire = 2 by
    corner, the largest magnitude first."""
    changes = {}
    for corner in corners:
        first = wire1.block_figures(corner) or {}
        second = wire2.block_figures(corner + SUFFIX) or {}
        for figure, before in first.items():
            block = block_of(figure)
            if block is None or figure not in second or before == 0:
                continue
            changes.setdefault((block, figure), {})[corner] = 100.0 * (second[figure] - before) / abs(before)
    ranked = sorted(changes.items(), key=lambda item: (-max(abs(v) for v in item[1].values()), item[0]))
    return [(block, figure, by_corner) for (block, figure), by_corner in ranked]


def code_note(corners, wire1, wire2):
    moved = []
    for corner in corners:
        first = wire1.block_figures(corner) or {}
        second = wire2.block_figures(corner + SUFFIX) or {}
        if "code_pk" in first and "code_pk" in second and first["code_pk"] != second["code_pk"]:
            moved.append(f"{corner} ({first['code_pk']:.0f} to {second['code_pk']:.0f})")
    if not moved:
        return None
    return ("The trained peaking code differs between the runs at " + ", ".join(moved)
            + ", and the amplifier's gain, bandwidth, ripple and noise_rms_mv are taken at that code.")


# ============================================================================
# Output
# ============================================================================

def list_table(title, header, lines, widths=None):
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}".rstrip())
        out.extend(f"     - {cell}".rstrip() for cell in line[1:])
    return out


def render(command, corners, rows, wire1, wire2, top=TOP):
    margins = margin_lines(rows, wire1, wire2)
    changes = block_changes(corners, wire1, wire2)
    first = ", ".join(str(folder) for folder in wire1.folders)
    second = ", ".join(str(folder) for folder in wire2.folders)

    out = [f".. Generated by tools/margin_table.py, do not edit: {command}", ""]
    out.append(f"The margins below are taken from the runs in {first} (wire = 1) and {second} "
               "(wire = 2). A margin is the distance to the limit in the row's unit, with its share "
               "of the limit in parentheses where the limit is not zero, and is negative where the "
               "row is missed. A row is given at its own corners, each with wire = 2 at the study "
               f"corner of the same name ending in {SUFFIX}.")
    for wire, run in (("wire = 1", wire1), ("wire = 2", wire2)):
        if run.from_lane:
            out.append("")
            out.append(f"The model bench did not run at {wire}, so {', '.join(sorted(run.from_lane))} "
                       "were read from the lane bench's log there. The lane bench repeats the model "
                       "bench's block runs and prints the same figures.")
    out.append("")
    out += list_table("Margins at wire = 1 and wire = 2",
                      ["Row", "Corner", "Limit", "Unit", "Wire = 1", "Margin", "Wire = 2", "Margin"],
                      margins, widths=[16, 8, 14, 6, 9, 15, 9, 15])
    out.append("")

    if changes:
        out.append(f"The {min(top, len(changes))} block figures below change the most from wire = 1 to "
                   "wire = 2, as the change in percent of the wire = 1 figure at each corner, the largest "
                   "first.")
        note = code_note(corners, wire1, wire2)
        if note:
            out.append(note)
        out.append("")
        lines = [[block, figure] + [f"{by_corner[corner]:+.1f}" if corner in by_corner else "not run"
                                    for corner in corners]
                 for block, figure, by_corner in changes[:top]]
        out += list_table("Block figures, change from wire = 1 to wire = 2 (%)",
                          ["Block", "Figure"] + list(corners), lines)
    else:
        out.append("No block figure was found at both wire loads, so no block changes are given.")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(description="Write the margin table at wire = 1 and wire = 2 as "
                                                 "reStructuredText.")
    parser.add_argument("--wire1", required=True, help="sign-off run folder (holds spec/values.csv)")
    parser.add_argument("--wire2", required=True, nargs="+", help="run folders of the _w2 study corners")
    parser.add_argument("--limits", default=str(LIMITS), help="specification limits (TOML)")
    parser.add_argument("--top", type=int, default=TOP, help="block figures listed")
    parser.add_argument("--out", required=True, help="reStructuredText file to write")
    args = parser.parse_args(argv)
    if args.top < 1:
        parser.error("--top must be at least 1")

    command = " ".join(["python3 tools/margin_table.py"] + argv)
    try:
        corners, rows = read_limits(args.limits)
        wire1 = Run([args.wire1], study=False)
        wire2 = Run(args.wire2, study=True)
        text = render(command, corners, rows, wire1, wire2, args.top)
    except (MarginError, OSError) as error:
        print(f"margin_table: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
