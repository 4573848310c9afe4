#!/usr/bin/env python3
"""Generated tables and plots of doc/datasheet.rst, from a signoff run and the curves run."""

import argparse
import csv
import fnmatch
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = ["row", "where", "value", "unit", "netlist"]
RESPONSE_CODES = (0, 16, 32, 48, 63)
CURVE_CORNERS = ("tt", "ss_cold", "ff_hot")
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")
SCHEMATIC_BLOCKS = ("felbiquad_bias", "felbiquad_dac", "felbiquad_slicer")
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100


class DatasheetError(Exception):
    pass


# configuration

def load_config(path):
    """The configuration with its includes, lists of included files first."""
    try:
        with open(path, "rb") as handle:
            own = tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {}
    for include in [own.pop("include")] if "include" in own else []:
        merged = load_config(os.path.join(ROOT, include))
    for key, value in own.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def limit_text(row):
    """The limit as the table shows it."""
    unit = row.get("unit", "")
    unit = unit if unit in ("", "%") else " " + unit
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g}{unit}" if low == high else f"{low:g} to {high:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    else:
        text = "none"
    return text + ", stretch" * bool(row.get("stretch"))


def signoff_limits(row):
    """The limit as signoff's own table.md writes it."""
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words) or "no limit"


# run folder

def run_file(folder, name):
    for path in (os.path.join(folder, "spec", name), os.path.join(folder, name)):
        if os.path.isfile(path):
            return path
    raise DatasheetError(f"{folder}: no {name} in it or in its spec folder")


def read_values(folder):
    """{row: [(value, where)]} from the run's values.csv."""
    path = run_file(folder, "values.csv")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: the first line must be {','.join(COLUMNS)}")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise DatasheetError(f"{path} line {number}: {len(line)} fields, not {len(COLUMNS)}")
        row, where, value = line[0], line[1], line[2]
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {value!r} is not a number") from None
        if not row or math.isnan(number_value):
            raise DatasheetError(f"{path} line {number}: no row name or no value")
        found.setdefault(row, []).append((number_value, where))
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides, default=0.0)


def worst(row, values):
    """The (value, where) with the least margin, the first of equals."""
    if not values:
        return None
    return min(values, key=lambda pair: margin(row, pair[0]))


def read_table(folder):
    """Lines of signoff's table.md as dictionaries of its columns."""
    path = run_file(folder, "table.md")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip().lower() for cell in lines[0].strip("|").split("|")]
    for needed in ("row", "limit", "worst", "where", "status"):
        if needed not in header:
            raise DatasheetError(f"{path}: no column {needed}")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a line with {len(cells)} cells, not {len(header)}")
        table.append(dict(zip(header, cells)))
    return table


def run_status(row, found, table):
    """signoff's own status for the row, or None when the run did not hold the row."""
    text = row.get("about") or row["name"]
    candidates = [line for line in table if line["row"] == text and line["limit"] == signoff_limits(row)]
    if not candidates:
        return None
    if found is None:
        matching = [line for line in candidates if not line["worst"]]
    else:
        matching = [line for line in candidates if line["worst"] == f"{found[0]:.5g}" and line["where"] == found[1]]
    if not matching or len({line["status"] for line in matching}) > 1:
        raise DatasheetError(f"row {row['name']}: values.csv and table.md of the run disagree on its worst figure")
    return matching[0]["status"]


def read_pending(path):
    """[(key pattern, text)] of signoff/pending."""
    if not os.path.isfile(path):
        return []
    found = []
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.lstrip().startswith("#"):
                key, _, text = line.strip().partition(" ")
                found.append((key, text.strip()))
    return found


def pending_text(name, pending, design):
    for key, text in pending:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(design, parts[0]) and fnmatch.fnmatch(name, parts[2]):
            return text
    return ""


# where each figure comes from

def deck_text(path, seen=None):
    """A deck with its includes, $ROOT taken as the project's root."""
    seen = set() if seen is None else seen
    if path in seen or not os.path.isfile(path):
        return ""
    seen.add(path)
    with open(path) as handle:
        text = handle.read()
    for include in re.findall(r"(?im)^\.include\s+(\S+)", text):
        text += "\n" + deck_text(include.strip("\"'").replace("$ROOT", ROOT), seen)
    return text


def deck_cells(path, cells):
    """Library cells that a deck instantiates, through its includes."""
    text = re.sub(r"\n\+", " ", deck_text(path))
    used = set()
    for line in text.split("\n"):
        if line[:1].lower() == "x":
            used |= set(line.split()) & set(cells)
    return used


def bench_sources(config):
    """{bench: source} for the results table."""
    library = config.get("library", {}).get("cells", [])
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    sources = {}
    for bench in config.get("bench", []):
        if "deck" in bench:
            cells = deck_cells(os.path.join(ROOT, bench["deck"]), library)
        elif bench.get("cell"):
            cells = set([bench["cell"]] if isinstance(bench["cell"], str) else bench["cell"])
        else:
            sources[bench["name"]] = "logic"
            continue
        sources[bench["name"]] = "extracted core" if cells & drawn else "schematic"
    return sources


def source_of(row, sources):
    bench = row.get("figure", "").partition(".")[0]
    if bench in ("model", "tuning", "logic"):
        return "model"
    return sources.get(bench, "not built")


# results table

def where_text(where):
    """ss_cold temp=27 vdd=3.3 sample 4 as ss_cold, sample 4, 27 C, 3.3 V."""
    words = where.split()
    if not words:
        return ""
    parts, conditions = [words[0]], []
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 2
            continue
        name, _, value = word.partition("=")
        conditions.append({"temp": f"{value} C", "vdd": f"{value} V"}.get(name, word))
        index += 1
    return ", ".join(parts + conditions)


def status_word(status):
    for prefix, word in (("met", "met"), ("missed", "unmet"), ("measured", "measured")):
        if status.startswith(prefix):
            return word
    return ""


def results(config, values, table, pending, design):
    """One entry a row: name, limit, worst, where, source, status."""
    sources = bench_sources(config)
    entries = []
    for row in config.get("spec", []):
        found = worst(row, values.get(row["name"], []))
        status = run_status(row, found, table)
        unit = row.get("unit", "")
        figure = where = ""
        if found is not None:
            figure = f"{found[0]:.5g}" + ("" if not unit else unit if unit == "%" else " " + unit)
            where = where_text(found[1])
        word = status_word(status or "")
        if not word:
            reason = pending_text(row["name"], pending, design)
            if reason:
                word = f"open: {reason}"
            elif status is None:
                word = "open: not in this run"
            else:
                word = "open: not measured in this run"
        entries.append({"name": row["name"], "limit": limit_text(row), "worst": figure, "where": where,
                        "source": source_of(row, sources), "status": word})
    return entries


def rst_text(text):
    text = text.replace("\\", "\\\\").replace("*", "\\*").replace("`", "\\`").replace("|", "\\|")
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(map(str, widths)))
    out.append("")
    for cells in [header] + lines:
        for index, cell in enumerate(cells):
            out.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    return out


def write_results(entries, label, path):
    header = ["row", "limit", "worst", "at", "source", "status"]
    lines = [[f"``{entry['name']}``", rst_text(entry["limit"]), rst_text(entry["worst"]), rst_text(entry["where"]),
              entry["source"], rst_text(entry["status"])] for entry in entries]
    text = [f".. generated by scripts/datasheet.py from the {label}, do not edit", ""]
    text += list_table(header, lines, [16, 14, 12, 16, 10, 32])
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


# area

def device_area(text, name):
    """Sum of w times l in um2 over the kit devices of one subcircuit, its instances of other subcircuits left out."""
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", re.sub(r"\n\+", " ", text))
    if not body:
        raise DatasheetError(f"no subcircuit {name}")
    total = 0.0
    for line in body[1].split("\n"):
        words = line.split(";")[0].split()
        if not words or words[0][:1].lower() != "x" or not set(words) & set(DEVICES):
            continue
        sizes = dict(re.findall(r"\b([wl])=([\d.]+)u\b", " ".join(words)))
        if set(sizes) != {"w", "l"}:
            raise DatasheetError(f"{name}: no w and l in um on {line.strip()!r}")
        total += float(sizes["w"]) * float(sizes["l"])
    return total


def core_body(text):
    body = re.search(r"(?ims)^\.subckt\s+felbiquad_core\b(.*?)^\.ends", re.sub(r"\n\+", " ", text))
    if not body:
        raise DatasheetError("design/felbiquad.spice has no subcircuit felbiquad_core")
    return body[1]


def cap_area(text):
    """(count, w times l in um2) of the cap_cmim devices of the filter core."""
    sizes = re.findall(r"(?im)^x\S+\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", core_body(text))
    return len(sizes), sum(float(w) * float(l) for w, l in sizes)


def instances(text, cell):
    return sum(1 for line in core_body(text).split("\n") if line[:1].lower() == "x" and line.split()[-1] == cell)


def drawn_boxes(paths):
    """{cell: (width, height)} in um of each gds top cell."""
    # klayout is installed for $PYTHON_EXE, which has no matplotlib, so the boxes are read in a child
    script = ("import sys, klayout.db as db\n"
              "for path in sys.argv[1:]:\n"
              "    layout = db.Layout(); layout.read(path); box = layout.top_cell().dbbox()\n"
              "    print(layout.top_cell().name, box.width(), box.height())\n")
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, "-c", script, *paths], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"klayout could not read {' '.join(paths)}: {result.stderr.strip()[-300:]}")
    return {name: (float(width), float(height)) for name, width, height in map(str.split, result.stdout.split("\n")[:-1])}


def write_area(config, path):
    # the schematic blocks are scaled by the ratio of box to device area of the drawn cells
    with open(os.path.join(ROOT, "design", "felbiquad.spice")) as handle:
        top = handle.read()
    layouts = [os.path.join(ROOT, cell["layout"]) for cell in config.get("cell", []) if cell.get("layout")]
    missing = [layout for layout in layouts if not os.path.isfile(layout)]
    if missing:
        raise DatasheetError(f"no layout at {', '.join(missing)}: run make layout")

    def devices(cell):
        with open(os.path.join(ROOT, "design", f"{cell}.spice")) as handle:
            return device_area(handle.read(), cell)

    lines, total, boxes, drawn_devices = [], 0.0, 0.0, 0.0
    for cell, (width, height) in drawn_boxes(layouts).items():
        count = instances(top, cell)
        boxes += count * width * height
        drawn_devices += count * devices(cell)
        lines.append([f"``{cell}``", str(count), f"drawn, bounding box {width:.2f} x {height:.2f} um",
                      f"{count * devices(cell) / 1e6:.4f}", f"{count * width * height / 1e6:.4f}"])
    total += boxes
    count, capacitors = cap_area(top)
    total += capacitors
    lines.append(["integrating capacitors", str(count), "cap_cmim w x l", f"{capacitors / 1e6:.4f}", f"{capacitors / 1e6:.4f}"])
    ratio = boxes / drawn_devices
    for block in SCHEMATIC_BLOCKS:
        count = instances(top, block)
        area = count * devices(block)
        total += area * ratio
        lines.append([f"``{block}``", str(count), f"schematic, estimate: device area times {ratio:.1f}",
                      f"{area / 1e6:.4f}", f"{area * ratio / 1e6:.4f}"])
    lines.append(["total", "", "", "", f"{total / 1e6:.3f}"])
    text = [".. generated by scripts/datasheet.py from build/layout and design/*.spice, do not edit", ""]
    text += list_table(["block", "instances", "basis", "device area (mm2)", "area (mm2)"], lines, [20, 10, 40, 14, 12])
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


# curves run

def read_columns(path):
    """Two columns of a wrdata file with its names line."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    xs, ys = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if number == 1 and words and not re.match(r"[-+\d.]", words[0]):
                continue
            try:
                x, y = float(words[0]), float(words[1])
            except (IndexError, ValueError):
                raise DatasheetError(f"{path} line {number}: not two numbers") from None
            xs.append(x)
            ys.append(y)
    if len(xs) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return xs, ys


def log_value(path, name):
    with open(path) as handle:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", handle.read())
    if not found:
        raise DatasheetError(f"{path}: no {name}")
    return float(found[-1])


def curve_corners(folder, bench):
    return [corner for corner in CURVE_CORNERS if os.path.isdir(os.path.join(folder, "spec", bench, corner))]


def write_tuning(folder, label, path):
    """Cutoff at each code and at the trimmed code, as the response deck measured it."""
    corners = curve_corners(folder, "curves_response")
    logs = {corner: os.path.join(folder, "spec", "curves_response", corner, "run.log") for corner in corners}
    lines = []
    for code in RESPONSE_CODES:
        lines.append([str(code)] + [f"{log_value(logs[corner], f'cutoff_hz_{code}'):.0f}" for corner in corners])
    trimmed = []
    for corner in corners:
        code = round(log_value(logs[corner], "trim_code"))
        trimmed.append(f"{log_value(logs[corner], f'cutoff_hz_{code}'):.0f} (code {code})")
    lines.append(["trimmed"] + trimmed)
    text = [f".. generated by scripts/datasheet.py from the {label}, do not edit", ""]
    text += list_table(["code"] + [f"{corner} (Hz)" for corner in corners], lines)
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


# model thd sweeps

def read_thd(path):
    """[(vpp, thd_dbc)] from thd_VPP_dbc = value lines, VPP written as 1p0 or 1.0."""
    points = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*thd_(\d+)(?:[p.](\d+))?_dbc\s*=\s*(\S+)", line)
            if not match:
                continue
            try:
                value = float(match[3])
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} has no number") from None
            points.append((float(f"{match[1]}.{match[2] or 0}"), value))
    if not points:
        raise DatasheetError(f"{path}: no thd_VPP_dbc lines")
    return sorted(points)


# plots

def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    shape, axes = plot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return shape, axes


def plain_ticks(axis):
    from matplotlib.ticker import FuncFormatter
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))


def save(shape, path):
    shape.tight_layout()
    shape.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    print(f"wrote {path}")


def sample_of(where):
    match = re.search(r"\bsample (\d+)", where)
    return int(match[1]) if match else 0


def plot_trim(config, values, path):
    rows = {row["name"]: row for row in config.get("spec", [])}
    corners = [corner["name"] for corner in config.get("corner", [])]
    shape, axes = figure()
    for name, marker, offset, text in (
            ("trim_cutoff", "o", -0.2, "production trim through the slicers, nominal"),
            ("trim_cutoff_mismatch", "s", 0.0, "code nearest -90 degrees by .ac, fixed seeds"),
            ("trim_cutoff_mismatch_corners", "s", 0.0, None)):
        xs, ys = [], []
        for value, where in values.get(name, []):
            corner = where.split()[0]
            if corner in corners:
                xs.append(corners.index(corner) + offset + 0.07 * sample_of(where))
                ys.append(value)
        if xs:
            axes.plot(xs, ys, marker, color="C0" if marker == "o" else "C1", fillstyle="full" if marker == "o" else "none",
                      linestyle="none", label=text)
    limits = rows.get("trim_cutoff", {})
    for index, key in enumerate(key for key in ("min", "max") if key in limits):
        axes.axhline(limits[key], color="C3", linestyle="--", linewidth=1, label="limits" if index == 0 else None)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylim(9600, 10560)
    axes.set_ylabel("cutoff after trim (Hz)")
    axes.set_xlabel("corner, trimmed at 27 C and 3.3 V")
    axes.legend(loc="upper center", fontsize=8)
    save(shape, path)


def plot_response(folder, path):
    stem = os.path.join(folder, "spec", "curves_response", "tt")
    code = round(log_value(os.path.join(stem, "run.log"), "trim_code"))
    shape, axes = figure()
    for index, number in enumerate(RESPONSE_CODES):
        xs, ys = read_columns(os.path.join(stem, f"response_{number}"))
        axes.semilogx(xs, ys, linewidth=1, color=f"C{index}", label=f"code {number}")
    xs, ys = read_columns(os.path.join(stem, f"response_{code}"))
    axes.semilogx(xs, ys, linewidth=2.2, color="black", label=f"code {code}, trimmed")
    axes.set_xlim(1e3, 1e5)
    plain_ticks(axes.xaxis)
    axes.set_ylim(-45, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.legend(loc="lower left", fontsize=8)
    save(shape, path)


def plot_noise(folder, path):
    shape, axes = figure()
    for corner in curve_corners(folder, "curves_noise"):
        xs, ys = read_columns(os.path.join(folder, "spec", "curves_noise", corner, "noise.txt"))
        axes.loglog(xs, [1e6 * y for y in ys], linewidth=1.2, label=corner)
    plain_ticks(axes.xaxis)
    plain_ticks(axes.yaxis)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (\u00b5V/\u221aHz)")
    axes.legend(loc="upper right", fontsize=8)
    save(shape, path)


def plot_thd(sweeps, path):
    shape, axes = figure()
    for corner, points in sweeps.items():
        axes.plot([vpp for vpp, _ in points], [thd for _, thd in points], marker=".", linewidth=1.2, label=corner)
    axes.axhline(-40, color="C3", linestyle="--", linewidth=1)
    axes.axvline(1.0, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("input amplitude (Vpp differential)")
    axes.set_ylabel("THD at 1 kHz (dBc)")
    axes.legend(loc="upper left", fontsize=8)
    save(shape, path)


# main

def corner_paths(options):
    found = {}
    for option in options:
        corner, equals, path = option.partition("=")
        if not equals or not corner or not path:
            raise DatasheetError(f"--thd {option}: write CORNER=FILE")
        found[corner] = path
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="signoff run folder with values.csv and table.md, or with spec/ holding them")
    parser.add_argument("label", help="the run's name in the docs, such as 'clean-clone CI run of a88a3ff'")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "felbiquad.toml"))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    parser.add_argument("--curves", default=os.path.join(ROOT, "build", "curves"))
    parser.add_argument("--curves-label", default="make curves run")
    parser.add_argument("--thd", action="append", default=[], metavar="CORNER=FILE",
                        help="a model sweep of thd_VPP_dbc lines for one corner")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        values = read_values(args.run)
        table = read_table(args.run)
        design = os.path.basename(args.config).removesuffix(".toml")
        unknown = sorted(set(values) - {row["name"] for row in config.get("spec", [])})
        if unknown:
            print(f"note: rows of the run that the configuration no longer has: {', '.join(unknown)}")

        entries = results(config, values, table, read_pending(args.pending), design)
        write_results(entries, args.label, os.path.join(args.doc, "datasheet_results.rst"))
        write_area(config, os.path.join(args.doc, "datasheet_area.rst"))
        plot_trim(config, values, os.path.join(args.doc, "plot_trim_cutoff.png"))

        # curves
        if curve_corners(args.curves, "curves_response") and curve_corners(args.curves, "curves_noise"):
            write_tuning(args.curves, args.curves_label, os.path.join(args.doc, "datasheet_tuning.rst"))
            plot_response(args.curves, os.path.join(args.doc, "plot_response.png"))
            plot_noise(args.curves, os.path.join(args.doc, "plot_noise.png"))
        else:
            print(f"note: no curves under {args.curves} (make curves), so the response and noise plots are left as they are")

        # model thd against amplitude
        sweeps = corner_paths(args.thd)
        absent = [path for path in sweeps.values() if not os.path.isfile(path)]
        if not sweeps or absent:
            print(f"note: no model thd sweep at {', '.join(absent) or 'any corner'}, so plot_thd_amplitude.png is not made")
        else:
            plot_thd({corner: read_thd(path) for corner, path in sweeps.items()},
                     os.path.join(args.doc, "plot_thd_amplitude.png"))
    except DatasheetError as error:
        sys.exit(f"datasheet.py: {error}")
    except OSError as error:
        sys.exit(f"datasheet.py: {error}")


if __name__ == "__main__":
    main()
