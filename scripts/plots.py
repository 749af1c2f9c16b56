#!/usr/bin/env python3
# Datasheet plots

import argparse
import datetime
import os
import re
import sys
import xml.etree.ElementTree

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
FULL_SCALE = 0.8
MODES = ("precise", "fast")
BLOCKS = ("vtc_core", "bias", "detector")
WIDTH_INCHES = 8.0
DPI = 100


class PlotError(Exception):
    pass


def say(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


def slurp(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{what}: '{text}' is not a number")
    if not numpy.isfinite(value):
        raise PlotError(f"{what}: '{text}' is not finite")
    return value


def shown(path):
    path = os.path.abspath(path)
    if path.startswith(ROOT + os.sep):
        return os.path.relpath(path, ROOT)
    return path


# Facts of a run folder

def run_facts(folder):
    """Bench, corner, date and netlist of a signoff run folder."""
    if not os.path.isdir(folder):
        raise PlotError(f"{folder} is not a folder")
    log = os.path.join(folder, "command.log")
    stamp = os.stat(log).st_mtime if os.path.exists(log) else None
    if stamp is None:
        raise PlotError(f"{folder} has no command.log")
    header = slurp(os.path.join(folder, "header.spice"))
    match = re.match(r"\*\s*(\S+)", header)
    if not match:
        raise PlotError(f"{folder}/header.spice does not begin with its corner")
    corner = match.group(1)

    # Blocks of the netlist and which of them are extracted
    cells = slurp(os.path.join(folder, "cells.spice"))
    extracted = re.findall(r"(?m)^\*\s*(\S+), extracted by the project\s*$", cells)
    subcircuits = re.findall(r"(?mi)^\.subckt\s+(\S+)", cells)
    if not subcircuits:
        raise PlotError(f"{folder}/cells.spice holds no subcircuit")
    schematic = [name for name in subcircuits if name not in extracted]
    return {
        "folder": shown(folder),
        "bench": os.path.basename(os.path.dirname(os.path.normpath(folder))),
        "corner": corner,
        "date": datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "extracted": extracted,
        "schematic": schematic,
    }


def netlist_words(facts):
    parts = []
    if facts["extracted"]:
        parts.append("extracted layout of " + ", ".join(facts["extracted"]))
    if facts["schematic"]:
        parts.append("schematic of " + ", ".join(facts["schematic"]))
    return " with ".join(parts)


def source_lines(facts, what):
    return [f"{facts['folder']}, corner {facts['corner']}, data of {facts['date']}", what]


def figures(text):
    """Lines 'name = number' of a log."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        found[name] = number(value, name)
    return found


# Transfer run

CODE_LINE = re.compile(r"^\d\d:\d\d:\d\d (fast|precise) (\S+) V: code (\S+) valid (\S+) over (\S+)$")
MODEL_LINE = re.compile(r"^\d\d:\d\d:\d\d model, (fast|precise) (\S+) V: transistors (\S+), model (\S+)$")
TAGGED = re.compile(r"^\d\d:\d\d:\d\d (fast|precise|model,) ")


def parse_transfer(text, where="command.log"):
    """Codes {mode: array of (input, code, valid, over)} and model {mode: array of (input, transistors, model)}."""
    codes = {mode: [] for mode in MODES}
    model = {mode: [] for mode in MODES}
    for number_of_line, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        what = f"{where}, line {number_of_line}"
        match = CODE_LINE.match(line)
        if match:
            mode, *fields = match.groups()
            codes[mode].append([number(field, what) for field in fields])
            continue
        match = MODEL_LINE.match(line)
        if match:
            mode, *fields = match.groups()
            model[mode].append([number(field, what) for field in fields])
            continue
        if TAGGED.match(line):
            raise PlotError(f"{what}: cannot read '{line}'")
    for mode in MODES:
        if len(codes[mode]) < 2:
            raise PlotError(f"{where}: {len(codes[mode])} codes of {mode} mode, at least 2 needed")
        for row in codes[mode] + model[mode]:
            if any(value != int(value) for value in row[1:]):
                raise PlotError(f"{where}: {mode} mode at {row[0]} V has a code that is not whole")
    return ({mode: numpy.array(rows) for mode, rows in codes.items()},
            {mode: numpy.array(rows).reshape(-1, 3) for mode, rows in model.items()})


# Model bench

def read_words(path):
    """Words {code valid over} of a model run, one a line."""
    rows = []
    for number_of_line, line in enumerate(slurp(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
            raise PlotError(f"{path}, line {number_of_line}: '{line}' is not a word")
        rows.append([int(field) for field in fields])
    if not rows:
        raise PlotError(f"{path} holds no word")
    return numpy.array(rows)


def read_values(path):
    try:
        return spectrum.read_samples(path)
    except ValueError as error:
        raise PlotError(str(error))


def fit_correction(inputs, words, order=3):
    """Polynomial from code to input over the words in range, as (centre, scale, coefficients)."""
    keep = (words[:, 1] == 1) & (words[:, 2] == 0)
    codes = words[keep, 0].astype(float)
    if len(codes) < order + 2:
        raise PlotError(f"correction: {len(codes)} codes in range, at least {order + 2} needed")
    low, high = codes.min(), codes.max()
    if high == low:
        raise PlotError(f"correction: every code is {low:.0f}")
    centre = (high + low) / 2.0
    scale = (high - low) / 2.0
    coefficients = numpy.polynomial.polynomial.polyfit((codes - centre) / scale, inputs[keep], order)
    return centre, scale, coefficients


def correct(correction, codes):
    centre, scale, coefficients = correction
    return numpy.polynomial.polynomial.polyval((numpy.asarray(codes, float) - centre) / scale, coefficients)


def is_even_ramp(inputs):
    if len(inputs) < 8:
        return False
    steps = numpy.diff(inputs)
    return bool(steps.min() > 0 and steps.max() - steps.min() < 1e-6 * (inputs[-1] - inputs[0]))


def load_mode(folder, mode):
    """Slow ramp, tone and correction of one mode of the model bench."""
    raw = read_values(os.path.join(folder, f"{mode}_raw.txt"))
    corrected = read_values(os.path.join(folder, f"{mode}_corrected.txt"))
    if len(raw) != len(corrected):
        raise PlotError(f"{folder}: {len(raw)} raw and {len(corrected)} corrected codes of the {mode} tone")

    # Find the tone's own run, which follows the slow ramp of its correction
    runs = []
    while os.path.exists(os.path.join(folder, f"model_codes_{len(runs) + 1}.txt")):
        runs.append(len(runs) + 1)
    tone = None
    for run in runs:
        words = read_words(os.path.join(folder, f"model_codes_{run}.txt"))
        if len(words) == len(raw) and numpy.array_equal(words[:, 0], raw):
            tone = run
            break
    if tone is None:
        raise PlotError(f"{folder}: no model run wrote the codes of {mode}_raw.txt")
    ramp = tone - 1
    if ramp < 1:
        raise PlotError(f"{folder}: the {mode} tone is run {tone}, with no slow ramp before it")
    inputs = read_values(os.path.join(folder, f"model_inputs_{ramp}.txt"))
    words = read_words(os.path.join(folder, f"model_codes_{ramp}.txt"))
    if len(inputs) != len(words):
        raise PlotError(f"{folder}: run {ramp} has {len(inputs)} inputs and {len(words)} words")
    if not is_even_ramp(inputs):
        raise PlotError(f"{folder}: run {ramp}, before the {mode} tone, is not an even ramp")

    # Redo the correction and hold it to the bench's own corrected tone
    correction = fit_correction(inputs, words)
    error = numpy.max(numpy.abs(correct(correction, raw) - corrected))
    if error > 1e-6:
        raise PlotError(f"{folder}: the correction from run {ramp} misses {mode}_corrected.txt by {error * 1e3:.4f} mV")
    return {"inputs": inputs, "words": words, "correction": correction, "raw": raw,
            "corrected": corrected, "ramp_run": ramp, "tone_run": tone}


def inl_percent(inputs, codes):
    """Deviation of codes from their least-squares line, in %FS of the input."""
    inputs = numpy.asarray(inputs, float)
    codes = numpy.asarray(codes, float)
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise PlotError(f"INL: {len(inputs)} inputs and {len(codes)} codes, at least 3 pairs needed")
    slope, intercept = numpy.polyfit(inputs, codes, 1)
    if abs(slope) * (inputs.max() - inputs.min()) < 1:
        raise PlotError("INL: the codes move by less than one code over the inputs")
    return 100.0 * (codes - (slope * inputs + intercept)) / slope / FULL_SCALE


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, float)
    return float(values[numpy.argmax(numpy.abs(values))])


def binned(inputs, values, width):
    """Means of consecutive groups of a width, the last group dropped if short."""
    count = len(values) // width
    order = numpy.argsort(inputs)
    inputs = numpy.asarray(inputs, float)[order][:count * width].reshape(count, width)
    values = numpy.asarray(values, float)[order][:count * width].reshape(count, width)
    return inputs.mean(axis=1), values.mean(axis=1)


def ramp_inl(mode_data):
    """INL of the slow ramp before and after the correction, in %FS."""
    inputs = mode_data["inputs"]
    words = mode_data["words"]
    keep = (words[:, 1] == 1) & (words[:, 2] == 0)
    before = inl_percent(inputs[keep], words[keep, 0])
    after = 100.0 * (correct(mode_data["correction"], words[keep, 0]) - inputs[keep]) / FULL_SCALE
    return inputs[keep], before, after


def power_dbc(samples):
    """Spectrum in dB below the tone, the tone's bin and the bins' f/fs, as sndr_db counts power."""
    samples = numpy.asarray(samples, float)
    count = len(samples)
    if count < 16 or count % 2:
        raise PlotError(f"{count} samples: an even count of at least 16 is needed")
    power = numpy.abs(numpy.fft.rfft(samples - numpy.mean(samples))) ** 2
    power[1:count // 2] *= 2
    power[0] = 0.0
    tone = int(numpy.argmax(power))
    if power[tone] <= 0:
        raise PlotError("the samples hold no tone")
    floor = power[tone] * 1e-20
    return 10 * numpy.log10(numpy.maximum(power, floor) / power[tone]), tone, numpy.arange(len(power)) / count


def tone_sndr(mode, mode_data, bench_figures):
    """SNDR of the corrected tone, held to the figure that the bench printed where it did."""
    cycles = power_dbc(mode_data["corrected"])[1]
    try:
        sndr = spectrum.sndr_db(mode_data["corrected"], cycles)
    except ValueError as error:
        raise PlotError(f"{mode} tone: {error}")
    printed = bench_figures.get(f"{mode}_sndr_db")
    if printed is not None and abs(sndr - printed) > 0.01:
        raise PlotError(f"{mode} SNDR is {sndr:.3f} dB here and {printed:.3f} dB in the bench's log")
    return sndr


# TIN high time of the front-end decks

def tagged(text, tag, count, where):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) < count + 1:
                raise PlotError(f"{where}: cannot read '{line.strip()}'")
            rows.append(fields[1:])
    return rows


def read_waves(path, names):
    """Columns of a wrdata file by name, the times strictly rising."""
    text = slurp(path)
    lines = text.splitlines()
    if not lines:
        raise PlotError(f"{path} is empty")
    header = lines[0].split()
    columns = []
    for name in names:
        if name not in header:
            raise PlotError(f"{path} has no column {name}")
        columns.append(header.index(name))
    try:
        table = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if table.shape[1] != len(header) or not numpy.all(numpy.isfinite(table)):
        raise PlotError(f"{path}: rows of {table.shape[1]} values under {len(header)} names")
    times = table[:, 0]
    keep = times > numpy.concatenate(([-numpy.inf], numpy.maximum.accumulate(times)[:-1]))
    if keep.sum() < 10:
        raise PlotError(f"{path} holds {keep.sum()} time points")
    return [table[keep, column] for column in columns]


def crossings(times, values, level, start, stop, rising):
    """Times where values cross a level in one direction between two times."""
    above = values >= level
    index = numpy.nonzero(above[1:] != above[:-1])[0] + 1
    index = index[above[index] == rising]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return found[(found >= start) & (found <= stop)]


def high_times(log_text, folder, where):
    """TIN high time of each conversion of a front-end deck, as (mode, inputs, seconds)."""
    plans = tagged(log_text, "model_front", 6, where)
    if len(plans) != 1:
        raise PlotError(f"{where}: {len(plans)} front-end plans, not 1")
    mode, supply, period, cycles, window_end = (number(value, where) for value in plans[0][:5])
    waves = os.path.join(folder, os.path.basename(plans[0][5]))
    conversions = tagged(log_text, "model_conversion", 4, where)
    if len(conversions) < 2:
        raise PlotError(f"{where}: {len(conversions)} conversions, at least 2 needed")
    times, tin = read_waves(waves, ["time", "v(tin)"])
    half = supply / 2.0

    # Rise after DCG opens and the next fall, as the model bench reads them
    inputs = []
    highs = []
    for row in conversions:
        input_volts, begin = number(row[1], where), number(row[2], where)
        k4 = begin + 4 * period
        end = begin + window_end * period
        reset = begin + (window_end + 2.5) * period
        rises = crossings(times, tin, half, k4, end, True)
        if len(rises) == 0:
            raise PlotError(f"{waves}: TIN does not rise in the conversion at {input_volts} V")
        falls = crossings(times, tin, half, rises[0], reset - 1e-10, False)
        if len(falls) == 0:
            raise PlotError(f"{waves}: TIN does not fall in the conversion at {input_volts} V")
        inputs.append(input_volts)
        highs.append(falls[0] - rises[0])
    return ("precise" if mode else "fast"), numpy.array(inputs), numpy.array(highs)


def folder_high_times(folder):
    """TIN high times {mode: (inputs, seconds)} of the front-end decks that a folder holds."""
    found = {}
    for name in ("model_precise", "model_fast"):
        log = os.path.join(folder, f"{name}.log")
        if not os.path.exists(log):
            continue
        mode, inputs, highs = high_times(slurp(log), folder, shown(log))
        found[mode] = (inputs, highs)
    return found


# Figures

def pyplot():
    os.environ.setdefault("MPLBACKEND", "Agg")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    matplotlib.pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return matplotlib.pyplot


def save(figure, footnote, path):
    import io
    import PIL.Image
    height = figure.get_figheight()
    figure.tight_layout(rect=(0, (0.1 + 0.13 * len(footnote)) / height, 1, 1))
    figure.text(0.01, 0.04 / height, "\n".join(footnote), fontsize=7, color="0.35", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot().close(figure)

    # Store a palette image, which is a third of the size of the full-colour one
    buffer.seek(0)
    PIL.Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    say(f"wrote {shown(path)}, {os.path.getsize(path)} bytes")


def plot_transfer(codes, model, facts, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_INCHES, 5.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.3]})
    colours = {"precise": "tab:blue", "fast": "tab:orange"}
    for mode in MODES:
        rows = codes[mode]
        good = (rows[:, 2] == 1) & (rows[:, 3] == 0)
        top.plot(rows[good, 0], rows[good, 1], "o", ms=4, color=colours[mode], label=f"{mode}, transistors")
        if (~good).any():
            top.plot(rows[~good, 0], rows[~good, 1], "o", ms=4, mfc="none", color=colours[mode],
                     label=f"{mode}, invalid or over range")
        if len(model[mode]):
            top.plot(model[mode][:, 0], model[mode][:, 2], "x", ms=6, color="k" if mode == "precise" else "0.45",
                     label=f"{mode}, model")
            bottom.plot(model[mode][:, 0], model[mode][:, 2] - model[mode][:, 1], "x-", ms=5, lw=0.8,
                        color=colours[mode], label=mode)
    top.set_ylabel("code")
    top.set_title(f"Transfer, both modes, {facts['corner']}")
    top.legend(loc="lower right", fontsize=8)
    bottom.set_xlabel("input (V)")
    bottom.set_ylabel("model less\ntransistors (codes)")
    bottom.legend(loc="upper right", fontsize=8)
    save(figure, source_lines(facts, netlist_words(facts)), path)


def plot_inl(model_data, facts, width, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_INCHES, 3.8), sharey=False)
    for axis, mode in zip(axes, MODES):
        inputs, before, after = ramp_inl(model_data[mode])
        for values, label, colour in ((before, "before correction", "tab:red"), (after, "after correction", "tab:green")):
            centres, means = binned(inputs, values, width)
            axis.plot(centres, means, "-", lw=1.2, color=colour, label=label)
        axis.axhline(0, color="0.5", lw=0.6)
        axis.set_title(f"{mode} mode, run {model_data[mode]['ramp_run']}")
        axis.set_xlabel("input (V)")
        axis.legend(fontsize=8)
    axes[0].set_ylabel(f"INL (%FS), mean of {width} inputs")
    figure.suptitle(f"INL on the slow ramp, real-number model, {facts['corner']}", fontsize=10)
    save(figure, source_lines(facts, "real-number model fitted to " + netlist_words(facts)), path)


def plot_spectrum(mode, mode_data, sndr, facts, path):
    plt = pyplot()
    levels, tone, frequencies = power_dbc(mode_data["corrected"])

    # Keep each pixel's highest bin, so that spurs survive and the file stays small
    group = max(1, len(levels) // 1600)
    count = len(levels) // group * group
    shown_levels = levels[:count].reshape(-1, group).max(axis=1)
    shown_frequencies = frequencies[:count].reshape(-1, group)[:, 0]
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 3.8))
    axis.plot(shown_frequencies, shown_levels, lw=0.6, color="tab:blue")
    axis.set_xlim(0, 0.5)
    axis.set_ylim(min(-140, float(numpy.percentile(levels[1:], 1)) - 10), 5)
    axis.set_xlabel("frequency (f / fs)")
    axis.set_ylabel("power (dBc)" if group == 1 else f"power (dBc), highest of {group} bins")
    axis.set_title(f"{mode.capitalize()} mode after correction, SNDR {sndr:.2f} dB, "
                   f"{len(levels) * 2 - 2} samples, tone in bin {tone}, rectangular window")
    save(figure, source_lines(facts, f"real-number model, run {mode_data['tone_run']}, fitted to " + netlist_words(facts)), path)


def plot_ramp(ramps, mid_points, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(WIDTH_INCHES, 3.8))
    markers = ["o-", "s--", "^:", "d-."]
    for axis, mode in zip(axes, MODES):
        for index, (facts, found) in enumerate(ramps):
            if mode not in found:
                continue
            inputs, highs = found[mode]
            order = numpy.argsort(inputs, kind="stable")
            axis.plot(inputs[order], highs[order] * 1e9, markers[index % len(markers)], ms=4, lw=0.9,
                      label=f"front-end decks, {facts['corner']}")
        for facts, value in mid_points.get(mode, []):
            axis.plot([0.5], [value], "k*", ms=9, label=f"transfer, 0.5 V, {facts['corner']}")
        axis.set_title(f"{mode} mode")
        axis.set_xlabel("input (V)")
        axis.legend(fontsize=8)
    axes[0].set_ylabel("TIN high time (ns)")
    figure.suptitle("Ramp time against input", fontsize=10)
    save(figure, [line for facts, _ in ramps for line in source_lines(facts, netlist_words(facts))], path)


def layer_styles(path):
    """Name and colour of each layer/datatype from a KLayout layer properties file."""
    styles = {}
    try:
        tree = xml.etree.ElementTree.parse(path)
    except (OSError, xml.etree.ElementTree.ParseError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    for properties in tree.getroot().iter("properties"):
        source = properties.findtext("source") or ""
        match = re.match(r"(\d+)/(\d+)", source)
        if match:
            styles[(int(match.group(1)), int(match.group(2)))] = (
                properties.findtext("name") or source, properties.findtext("fill-color") or "#808080")
    if not styles:
        raise PlotError(f"{path} names no layer")
    return styles


# Layers in the order they are painted, wells and implants below the metals
STACK = ["Substrate", "nBuLay", "NWell", "PWell", "pSD", "nSD", "ThickGateOx", "Activ", "GatPoly", "Cont",
         "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "MIM", "Vmim",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


def matplotlib_colour(colour, alpha):
    from matplotlib.colors import to_rgba
    return to_rgba(colour, alpha)


def plot_layout(gds, styles, path):
    import klayout.db
    from matplotlib.collections import PolyCollection
    plt = pyplot()
    layout = klayout.db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise PlotError(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{gds} has {len(tops)} top cells, not 1")
    top = tops[0]

    # Merged drawing shapes of each layer, flattened
    layers = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name, colour = styles.get((info.layer, info.datatype), (f"{info.layer}/{info.datatype}", "#808080"))
        if not name.endswith(".drawing") or colour.lower() == "#ffffff":
            continue
        region = klayout.db.Region(top.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        base = name[:-len(".drawing")]
        rank = STACK.index(base) if base in STACK else -1
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        layers.append((rank, base, colour, polygons))
    if not layers:
        raise PlotError(f"{gds} has no drawing shape")
    box = top.dbbox()
    height = (WIDTH_INCHES - 2.0) * box.height() / box.width() + 1.4
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, min(max(height, 3.5), 9.0)))

    # Fill the capacitor and top metal layers faintly, because they cover the devices below
    for rank, base, colour, polygons in sorted(layers, key=lambda layer: layer[0]):
        if rank < STACK.index("Activ"):
            fill, edge = 0.25, 0.25
        elif rank >= STACK.index("Metal5"):
            fill, edge = 0.08, 0.9
        else:
            fill, edge = 0.55, 0.55
        axis.add_collection(PolyCollection(polygons, facecolors=matplotlib_colour(colour, fill),
                                           edgecolors=matplotlib_colour(colour, edge), linewidths=0.4, label=base))
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")
    axis.grid(False)
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{top.name}, {box.width():.1f} x {box.height():.1f} um")
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    stamp = datetime.datetime.fromtimestamp(os.stat(gds).st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    save(figure, [f"{shown(gds)}, written {stamp}", "drawn layout, drawing layers merged"], path)
    return stamp, box


# README of the plots

def write_readme(out, rows, notes):
    lines = [
        "# Datasheet plots",
        "",
        "This file and the PNG files beside it are generated by scripts/plots.py (`make plots`).",
        "Do not edit them by hand. Run `make plots` again after new signoff runs.",
        "",
        "| Plot | Data | Run folder | Corner | Date of the data | Netlist |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {plot} | {data} | {folder} | {corner} | {date} | {netlist} |"
              for plot, data, folder, corner, date, netlist in rows]
    lines += [""] + notes + [""]
    with open(os.path.join(out, "README.md"), "w") as handle:
        handle.write("\n".join(lines))
    say(f"wrote {shown(os.path.join(out, 'README.md'))}")


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from signoff run folders.")
    parser.add_argument("--transfer", required=True, help="run folder of the transfer bench")
    parser.add_argument("--model", required=True, help="run folder of the model bench")
    parser.add_argument("--layout", default=os.path.join(ROOT, "build", "layout"), help="folder of the drawn GDS")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"), help="folder of the plots")
    parser.add_argument("--bin", type=int, default=64, help="inputs averaged in each INL point")
    options = parser.parse_args(arguments)

    try:
        os.makedirs(options.out, exist_ok=True)
        rows = []
        notes = []

        # Transfer
        say(f"reading {shown(options.transfer)}")
        transfer_facts = run_facts(options.transfer)
        transfer_text = slurp(os.path.join(options.transfer, "command.log"))
        codes, model = parse_transfer(transfer_text, shown(os.path.join(options.transfer, "command.log")))
        plot_transfer(codes, model, transfer_facts, os.path.join(options.out, "transfer.png"))
        rows.append(("transfer.png", "transistors, and the model's prediction",
                     transfer_facts["folder"], transfer_facts["corner"], transfer_facts["date"],
                     netlist_words(transfer_facts)))

        # Model bench: INL and spectra
        say(f"reading {shown(options.model)}")
        model_facts = run_facts(options.model)
        bench_figures = figures(slurp(os.path.join(options.model, "command.log")))
        model_data = {mode: load_mode(options.model, mode) for mode in MODES}
        model_source = "model fitted to " + netlist_words(model_facts)
        plot_inl(model_data, model_facts, options.bin, os.path.join(options.out, "inl.png"))
        ramp_runs = ", ".join(f"run {model_data[mode]['ramp_run']} ({mode})" for mode in MODES)
        rows.append(("inl.png", f"slow ramps of the model bench, {ramp_runs}", model_facts["folder"],
                     model_facts["corner"], model_facts["date"], model_source))
        inl_lines = []
        for mode in MODES:
            inputs, before, after = ramp_inl(model_data[mode])
            _, before_means = binned(inputs, before, options.bin)
            _, after_means = binned(inputs, after, options.bin)
            inl_lines.append(f"| {mode} | {len(inputs)} | {worst(before_means):+.3f} | {worst(after_means):+.3f} |")
        for mode in MODES:
            sndr = tone_sndr(mode, model_data[mode], bench_figures)
            plot_spectrum(mode, model_data[mode], sndr, model_facts, os.path.join(options.out, f"spectrum_{mode}.png"))
            rows.append((f"spectrum_{mode}.png", f"tone of model run {model_data[mode]['tone_run']}, "
                         f"{mode}_corrected.txt, SNDR {sndr:.2f} dB", model_facts["folder"], model_facts["corner"],
                         model_facts["date"], model_source))

        # Ramp time
        ramps = []
        mid_points = {}
        for folder, facts in ((options.transfer, transfer_facts), (options.model, model_facts)):
            found = folder_high_times(folder)
            if found:
                ramps.append((facts, found))
        for mode in MODES:
            value = figures(transfer_text).get(f"{mode}_mid_ramp_ns")
            if value is not None:
                mid_points.setdefault(mode, []).append((transfer_facts, value))
        if ramps:
            plot_ramp(ramps, mid_points, os.path.join(options.out, "ramp.png"))
            for facts, found in ramps:
                rows.append(("ramp.png", "TIN high time of the front-end decks model_precise and model_fast, "
                             + " and ".join(f"{len(found[mode][0])} conversions ({mode})" for mode in found),
                             facts["folder"], facts["corner"], facts["date"], netlist_words(facts)))
            if mid_points:
                rows.append(("ramp.png", "mid-scale ramp of the transfer decks, one point a mode",
                             transfer_facts["folder"], transfer_facts["corner"], transfer_facts["date"],
                             netlist_words(transfer_facts)))
        else:
            notes.append("No run folder holds a sweep of the ramp time, so ramp.png is not drawn.")
            say("no run folder holds a sweep of the ramp time; ramp.png is not drawn")

        # Layouts
        styles = layer_styles(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                           "klayout", "tech", "sg13g2.lyp"))
        sizes = []
        for block in BLOCKS:
            gds = os.path.join(options.layout, f"{block}.gds")
            if not os.path.exists(gds):
                raise PlotError(f"{shown(gds)} is missing; run make layout")
            stamp, box = plot_layout(gds, styles, os.path.join(options.out, f"layout_{block}.png"))
            sizes.append(f"| {block} | {box.width():.2f} | {box.height():.2f} |")
            rows.append((f"layout_{block}.png", "drawn layout, drawing layers merged", shown(gds), "", stamp, "drawn layout"))

        # Figures beside the plots
        notes += [
            "INL before the correction is the deviation of each code from the least-squares line of the",
            "codes against the input. INL after the correction is the corrected estimate less the input.",
            f"Both are in %FS of the 0.8 V span and averaged over {options.bin} neighbouring inputs of the",
            "slow ramp, so that the model's noise does not hide the bow. The correction is fitted on the",
            "same ramp.",
            "",
            "| Mode | Words in range | Worst INL before (%FS) | Worst INL after (%FS) |",
            "|---|---|---|---|",
            *inl_lines,
            "",
            "| Block | Width (um) | Height (um) |",
            "|---|---|---|",
            *sizes,
        ]
        write_readme(options.out, rows, notes)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
