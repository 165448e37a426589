# ---------------------------------------------------------------------------
# sparam_crosscheck.py
# scikit-rf recomputation of the RMS errors
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/sparam_figures.tcl [DIR] | python3 scripts/sparam_crosscheck.py [DIR]
# The Tcl figures arrive on standard input and are passed through unchanged.
# DIR defaults to the run folder in SIGNOFF_DIR.

import math
import os
import re
import sys

STATES = 16
STEP_DB = 0.75
BAND_HZ = (2.7e9, 3.5e9)
REFERENCE_OHMS = 50.0
TOLERANCE = 0.001
FIGURES = ("rms_atten_error_db", "rms_phase_error_deg")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------------------
# Tcl figures
# ---------------------------------------------------------------------------

def tcl_figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise CheckError("the Tcl figures give %s twice" % name)
        try:
            number = float(value)
        except ValueError:
            raise CheckError("the Tcl figure %s is \"%s\", not a number" % (name, value))
        if not math.isfinite(number):
            raise CheckError("the Tcl figure %s is \"%s\", not a finite number" % (name, value))
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CheckError("the Tcl figures lack %s" % ", ".join(missing))
    return found


# ---------------------------------------------------------------------------
# Touchstone files through scikit-rf
# ---------------------------------------------------------------------------

def read_state(skrf, numpy, path):
    # scikit-rf takes a file without an option line as GHz S MA R 50 and a
    # falling frequency as the start of noise data, so both are refused here.
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError("cannot open %s: %s" % (path, error.strerror))
    options = [line for line in text.splitlines() if line.lstrip().startswith("#")]
    if len(options) != 1:
        raise CheckError("%s has %d option lines, expected 1" % (path, len(options)))

    try:
        touchstone = skrf.io.touchstone.Touchstone(path)
        network = skrf.Network(path)
    except Exception as error:
        raise CheckError("scikit-rf cannot read %s: %s" % (path, error))

    if touchstone.parameter.lower() != "s":
        raise CheckError("%s holds %s parameters, not S" % (path, touchstone.parameter.upper()))
    if touchstone.noise is not None:
        raise CheckError("%s has a frequency that does not ascend" % path)
    if network.nports != 2:
        raise CheckError("%s is a %d-port, not a two-port" % (path, network.nports))
    if not numpy.allclose(network.z0, REFERENCE_OHMS):
        raise CheckError("%s is referred to %s ohm, not %g ohm"
                         % (path, network.z0[0, 0].real, REFERENCE_OHMS))

    frequencies = network.f
    if len(frequencies) == 0:
        raise CheckError("%s has no data" % path)
    if not numpy.all(numpy.isfinite(frequencies)) or not numpy.all(numpy.isfinite(network.s)):
        raise CheckError("%s holds a value that is not a finite number" % path)
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise CheckError("%s has a frequency that does not ascend" % path)
    if numpy.any(numpy.abs(network.s[:, 1, 0]) == 0):
        raise CheckError("%s has an S21 of zero" % path)
    return network


# ---------------------------------------------------------------------------
# RMS errors over the band
# ---------------------------------------------------------------------------

def rms_errors(numpy, networks):
    grid = networks[0].f
    for state, network in enumerate(networks):
        if len(network.f) != len(grid) or not numpy.allclose(network.f, grid, rtol=1e-9, atol=0):
            raise CheckError("state %d is on another frequency grid than state 0" % state)

    low, high = BAND_HZ
    margin = 1e-9 * high
    band = (grid >= low - margin) & (grid <= high + margin)
    if not numpy.any(band):
        raise CheckError("no frequency point in %g to %g Hz" % BAND_HZ)

    # states by rows, band points by columns
    attenuation = numpy.array([-network.s_db[band, 1, 0] for network in networks])
    phase = numpy.array([network.s_deg[band, 1, 0] for network in networks])

    codes = numpy.arange(1, STATES)[:, None]
    step_errors = attenuation[1:] - attenuation[0] - STEP_DB * codes
    phase_errors = (phase[1:] - phase[0] + 180.0) % 360.0 - 180.0

    rms_atten = numpy.sqrt(numpy.mean(step_errors ** 2, axis=0))
    rms_phase = numpy.sqrt(numpy.mean(phase_errors ** 2, axis=0))
    return {"rms_atten_error_db": float(rms_atten.max()),
            "rms_phase_error_deg": float(rms_phase.max())}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(arguments):
    if sys.stdin.isatty():
        print("crosscheck: error: pipe the output of scripts/sparam_figures.tcl into this script")
        return 2
    text = sys.stdin.read()
    try:
        lines = check(arguments, text)
    except CheckError as error:
        # The error goes first, because signoff quotes a failed post's first
        # line that holds the word error, and the Tcl lines hold one too.
        print("crosscheck: error: %s" % error)
        sys.stdout.write(text)
        return 1
    sys.stdout.write(text)
    print("\n".join(lines))
    return 0


def check(arguments, text):
    if arguments:
        folder = arguments[0]
    elif "SIGNOFF_DIR" in os.environ:
        folder = os.environ["SIGNOFF_DIR"]
    else:
        raise CheckError("give the run folder, or set SIGNOFF_DIR")

    tcl = tcl_figures(text)

    try:
        import numpy
        import skrf
    except ImportError as error:
        raise CheckError("scikit-rf is not installed (%s)" % error)

    networks = [read_state(skrf, numpy, os.path.join(folder, "state_%d.s2p" % state))
                for state in range(STATES)]
    recomputed = rms_errors(numpy, networks)

    lines = []
    failed = []
    for name in FIGURES:
        difference = abs(recomputed[name] - tcl[name])
        lines.append("skrf_%-20s = %.4f" % (name, recomputed[name]))
        lines.append("crosscheck: %s %.5f from scikit-rf %s, %.4f from Tcl, difference %.5f"
                     % (name, recomputed[name], skrf.__version__, tcl[name], difference))
        if difference > TOLERANCE:
            failed.append("%s is %.5f from scikit-rf and %.4f from Tcl"
                          % (name, recomputed[name], tcl[name]))
    if failed:
        raise CheckError("; ".join(failed) + ", more than %g apart" % TOLERANCE)
    lines.append("crosscheck: scikit-rf and Tcl agree within %g" % TOLERANCE)
    return lines


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
