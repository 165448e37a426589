# ---------------------------------------------------------------------------
# datasheet_plots.py
# Datasheet plots from S-parameter, compression and sweep runs
# ---------------------------------------------------------------------------
# Usage: python3 scripts/datasheet_plots.py sparam FOLDER OUTDIR
#        python3 scripts/datasheet_plots.py compression FOLDER PNG
#        python3 scripts/datasheet_plots.py sweep CSV PNG
# FOLDER of sparam holds one folder a corner with state_0.s2p to
# state_15.s2p. FOLDER of compression holds CORNER.csv from make compression.

import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

STATES = 16
STEP_DB = 0.75
BAND_HZ = (2.7e9, 3.5e9)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
# ss_cold and ss_hot share process and supply, so their sweeps can overlap
LINES = {"ss_cold": (0, (5, 3)), "ss_hot": (0, (1, 2))}
LIMIT_BYTES = 200000
DPI = 110


class PlotError(Exception):
    pass


def save(figure, path, source):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={
        "Software": "scripts/datasheet_plots.py", "Source": source})
    plt.close(figure)
    size = os.path.getsize(path)
    if size >= LIMIT_BYTES:
        raise PlotError("%s is %d bytes, over %d" % (path, size, LIMIT_BYTES))
    print("%s: %d bytes" % (path, size))


def limit_line(axes, value, text, left=False):
    axes.axhline(value, color="grey", linestyle=":", linewidth=1)
    axes.annotate(text, (0.0 if left else 1.0, value), xycoords=("axes fraction", "data"),
                  xytext=(4 if left else -4, 3), textcoords="offset points",
                  ha="left" if left else "right", fontsize=8, color="grey")


# ---------------------------------------------------------------------------
# S-parameters
# ---------------------------------------------------------------------------

def read_corner(folder):
    import skrf
    networks = []
    for state in range(STATES):
        path = os.path.join(folder, "state_%d.s2p" % state)
        if not os.path.isfile(path):
            raise PlotError("%s is missing" % path)
        try:
            network = skrf.Network(path)
        except Exception as error:
            raise PlotError("cannot read %s: %s" % (path, error))
        if network.nports != 2 or len(network.f) == 0 or not numpy.all(numpy.isfinite(network.s)):
            raise PlotError("%s is not a finite two-port with data" % path)
        if networks and not numpy.allclose(network.f, networks[0].f, rtol=1e-9, atol=0):
            raise PlotError("%s is on another frequency grid than state 0" % path)
        networks.append(network)
    frequency = networks[0].f
    attenuation = numpy.array([-network.s_db[:, 1, 0] for network in networks])
    phase = numpy.array([network.s_deg[:, 1, 0] for network in networks])
    s11 = numpy.array([network.s_db[:, 0, 0] for network in networks])
    s22 = numpy.array([network.s_db[:, 1, 1] for network in networks])
    return frequency, attenuation, phase, s11, s22


def sparam(folder, outdir):
    corners = [corner for corner in CORNERS if os.path.isdir(os.path.join(folder, corner))]
    if "tt" not in corners:
        raise PlotError("%s has no tt folder" % folder)
    data = {corner: read_corner(os.path.join(folder, corner)) for corner in corners}

    # Attenuation of every state at tt
    frequency, attenuation = data["tt"][0], data["tt"][1]
    figure, axes = plt.subplots(figsize=(7.0, 4.6))
    colours = plt.cm.viridis(numpy.linspace(0.0, 0.9, STATES))
    for state in range(STATES):
        axes.plot(frequency / 1e9, attenuation[state], color=colours[state], linewidth=1.2,
                  label=format(state, "04b"))
    axes.axvspan(*(f / 1e9 for f in BAND_HZ), color="0.93", zorder=0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Attenuation, -S21 (dB)")
    axes.set_title("Attenuation of the sixteen states, extracted cells, tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(ncol=2, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5),
                title="Code", title_fontsize=8)
    figure.tight_layout()
    save(figure, os.path.join(outdir, "attenuation.png"), folder)

    # RMS errors against frequency
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 6.0), sharex=True)
    for corner in corners:
        frequency, attenuation, phase = data[corner][:3]
        codes = numpy.arange(1, STATES)[:, None]
        step_errors = attenuation[1:] - attenuation[0] - STEP_DB * codes
        phase_errors = (phase[1:] - phase[0] + 180.0) % 360.0 - 180.0
        top.plot(frequency / 1e9, numpy.sqrt(numpy.mean(step_errors ** 2, axis=0)),
                 color=COLOURS[corner], label=corner)
        bottom.plot(frequency / 1e9, numpy.sqrt(numpy.mean(phase_errors ** 2, axis=0)),
                    color=COLOURS[corner], label=corner)
    limit_line(top, 0.5, "limit 0.5 dB")
    limit_line(bottom, 7.0, "limit 7 deg")
    top.set_ylim(0, 0.6)
    bottom.set_ylim(0, 8.0)
    top.set_ylabel("RMS attenuation error (dB)")
    bottom.set_ylabel("RMS phase error (deg)")
    bottom.set_xlabel("Frequency (GHz)")
    top.set_title("RMS errors over the sixteen states, referred to 0000, extracted cells")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    save(figure, os.path.join(outdir, "errors.png"), folder)

    # Worst match over the states
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.8), sharey=True)
    for corner in corners:
        frequency, s11, s22 = data[corner][0], data[corner][3], data[corner][4]
        left.plot(frequency / 1e9, s11.max(axis=0), color=COLOURS[corner], label=corner)
        right.plot(frequency / 1e9, s22.max(axis=0), color=COLOURS[corner], label=corner)
    for axes, name in ((left, "S11"), (right, "S22")):
        limit_line(axes, -10.0, "limit -10 dB")
        axes.set_title("Worst %s over the sixteen states" % name, fontsize=10)
        axes.set_xlabel("Frequency (GHz)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8, loc="lower right")
    left.set_ylabel("dB")
    left.set_ylim(top=max(-9.5, max(axes.get_ylim()[1] for axes in (left, right))))
    figure.tight_layout()
    save(figure, os.path.join(outdir, "match.png"), folder)


# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

def read_rows(path, columns):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError("cannot open %s: %s" % (path, error.strerror))
    if not rows:
        raise PlotError("%s has no rows" % path)
    for number, row in enumerate(rows, start=2):
        for column in columns:
            if row.get(column) is None:
                raise PlotError("%s has no column %s" % (path, column))
            if column in ("state", "corner"):
                continue
            try:
                value = float(row[column])
            except ValueError:
                raise PlotError("%s:%d: %s \"%s\" is not a number" % (path, number, column, row[column]))
            if not math.isfinite(value):
                raise PlotError("%s:%d: %s is not finite" % (path, number, column))
            row[column] = value
    return rows


def compression(folder, png):
    corners = [corner for corner in CORNERS if os.path.isfile(os.path.join(folder, corner + ".csv"))]
    if not corners:
        raise PlotError("%s holds no CORNER.csv" % folder)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 6.2), sharex=True)
    for corner in corners:
        rows = read_rows(os.path.join(folder, corner + ".csv"),
                         ("state", "power_dbm", "gain_change_db", "vds_peak_v", "off_oxide_peak_v"))
        for state, style in (("0000", "-"), ("1111", "--")):
            points = [row for row in rows if row["state"] == state]
            if len(points) < 2:
                raise PlotError("%s.csv has %d rows of state %s" % (corner, len(points), state))
            power = [row["power_dbm"] for row in points]
            top.plot(power, [row["gain_change_db"] for row in points], style, marker="o",
                     markersize=3, color=COLOURS[corner], label="%s, %s" % (state, corner))
            bottom.plot(power, [max(row["vds_peak_v"], row["off_oxide_peak_v"]) for row in points],
                        style, marker="o", markersize=3, color=COLOURS[corner],
                        label="%s, %s" % (state, corner))
    limit_line(top, -1.0, "-1 dB")
    limit_line(top, 1.0, "+1 dB")
    limit_line(bottom, 1.8, "rating 1.8 V", left=True)
    top.set_ylim(-1.2, 1.2)
    top.set_ylabel("Gain change from 0 dBm (dB)")
    bottom.set_ylabel("Peak drain-source or\noff-gate voltage (V)")
    bottom.set_xlabel("Available input power at 3.1 GHz (dBm)")
    top.set_title("Compression up to the devices' rating, extracted cells")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    top.legend(fontsize=8, loc="lower left", ncol=2)
    bottom.legend(fontsize=8, loc="lower right", ncol=2)
    figure.tight_layout()
    save(figure, png, folder)


# ---------------------------------------------------------------------------
# Model sweep over temperature
# ---------------------------------------------------------------------------

def sweep(path, png):
    rows = read_rows(path, ("corner", "temp_c", "rms_atten_error_db"))
    corners = sorted({row["corner"] for row in rows},
                     key=lambda name: CORNERS.index(name) if name in CORNERS else len(CORNERS))
    figure, axes = plt.subplots(figsize=(7.0, 4.0))
    for corner in corners:
        points = sorted((row["temp_c"], row["rms_atten_error_db"]) for row in rows
                        if row["corner"] == corner)
        axes.plot([point[0] for point in points], [point[1] for point in points], marker="o",
                  markersize=3, color=COLOURS.get(corner), linestyle=LINES.get(corner, "-"),
                  label=corner)
    limit_line(axes, 0.5, "limit 0.5 dB")
    axes.set_ylim(0, max(0.6, axes.get_ylim()[1]))
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("RMS attenuation error (dB)")
    axes.set_title("Model, worst RMS attenuation error over 2.7 to 3.5 GHz")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, png, path)


COMMANDS = {"sparam": sparam, "compression": compression, "sweep": sweep}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in COMMANDS:
        sys.exit("usage: python3 scripts/datasheet_plots.py sparam|compression|sweep INPUT OUTPUT")
    try:
        COMMANDS[sys.argv[1]](sys.argv[2], sys.argv[3])
    except PlotError as error:
        sys.exit("datasheet_plots: error: %s" % error)
