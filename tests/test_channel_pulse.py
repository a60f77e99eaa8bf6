#!/usr/bin/env python3
"""Channel pulse response against an inverse FFT of its S21."""

import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHANNEL = os.path.join(ROOT, "cells", "channel_12mm.spice")

# time window and grid
STEP = 1e-12
POINTS = 20480
WINDOW = STEP * POINTS
BINS = 1024
FREQ_STEP = 1 / WINDOW

# one UI pulse of 1 V differential EMF, linear edges
DELAY = 100e-12
EDGE = 30e-12
UI = 500e-12

PEAK_TOLERANCE = 0.03
RMS_TOLERANCE = 0.01

PORTS = """
Vp srcp 0 {source_p}
Vn srcn 0 {source_n}
Rsp srcp txd_p 50
Rsn srcn txd_n 50
Rlp rxd_p 0 50
Rln rxd_n 0 50
Rtcp txc_p 0 50
Rtcn txc_n 0 50
Rrcp rxc_p 0 50
Rrcn rxc_n 0 50
Xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
"""


class Failure(Exception):
    pass


def pulse_corners():
    """Time and EMF of the PWL pulse, shared by the deck and the reference."""
    times = [0, DELAY, DELAY + EDGE, DELAY + UI, DELAY + UI + EDGE, WINDOW]
    levels = [0, 0, 1, 1, 0, 0]
    return times, levels


def run_deck(work, name, body, control, output):
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write("* %s\n.include %s\n%s\n.control\nset num_threads=1\n%s\n.endc\n.end\n"
                     % (name, CHANNEL, body, control))
    result = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True,
                            text=True, timeout=600)
    path = os.path.join(work, output)
    if result.returncode != 0 or not os.path.exists(path):
        raise Failure("ngspice %s gave no output (exit %d): %s"
                      % (name, result.returncode, result.stderr.strip()[-400:]))
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise Failure("cannot read %s: %s" % (output, error))
    if data.ndim != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise Failure("%s holds no usable table" % output)
    return data


def differential_response(work):
    """Vout differential over EMF differential, from 1 Hz up in FREQ_STEP bins."""
    body = PORTS.format(source_p="dc 0 ac 0.5", source_n="dc 0 ac -0.5")
    stop = 1 + BINS * FREQ_STEP
    control = ("ac lin %d 1 %.9g\nlet h = v(rxd_p)-v(rxd_n)\n"
               "wrdata s21.txt real(h) imag(h)" % (BINS + 1, stop))
    data = run_deck(work, "s21", body, control, "s21.txt")
    if data.shape[0] != BINS + 1 or data.shape[1] < 4:
        raise Failure("s21.txt has %d rows, expected %d" % (data.shape[0], BINS + 1))
    frequency = data[:, 0]
    expected = 1 + np.arange(BINS + 1) * FREQ_STEP
    if np.max(np.abs(frequency - expected)) > 1e-6 * FREQ_STEP * BINS:
        raise Failure("s21.txt frequencies are off the FFT grid")
    return data[:, 1] + 1j * data[:, 3]


def pulse_response(work):
    times, levels = pulse_corners()
    pairs = " ".join("%.6g %.6g" % (t, 0.5 * v) for t, v in zip(times, levels))
    negative = " ".join("%.6g %.6g" % (t, -0.5 * v) for t, v in zip(times, levels))
    body = PORTS.format(source_p="pwl(%s)" % pairs, source_n="pwl(%s)" % negative)
    control = ("tran %g %g 0 %g\nlet out = v(rxd_p)-v(rxd_n)\nwrdata pulse.txt out"
               % (STEP, WINDOW - STEP, STEP))
    data = run_deck(work, "pulse", body, control, "pulse.txt")
    grid = np.arange(POINTS) * STEP
    if data[-1, 0] < grid[-1] * 0.999:
        raise Failure("pulse.txt ends at %g s" % data[-1, 0])
    return np.interp(grid, data[:, 0], data[:, 1])


def reference_response(response):
    times, levels = pulse_corners()
    grid = np.arange(POINTS) * STEP
    spectrum = np.fft.rfft(np.interp(grid, times, levels))
    transfer = np.zeros(len(spectrum), dtype=complex)
    transfer[:BINS + 1] = response
    return np.fft.irfft(spectrum * transfer, n=POINTS)


def compare(simulated, reference):
    """Peak and RMS errors relative to the reference peak, and whether they pass."""
    peak = np.max(reference)
    if peak <= 0:
        return np.inf, np.inf, False
    peak_error = abs(np.max(simulated) - peak) / peak
    rms_error = np.sqrt(np.mean((simulated - reference) ** 2)) / peak
    return peak_error, rms_error, peak_error < PEAK_TOLERANCE and rms_error < RMS_TOLERANCE


def main():
    failures = 0
    with tempfile.TemporaryDirectory() as work:
        try:
            print("running AC of the data pair, %d bins of %.4g MHz" % (BINS, FREQ_STEP / 1e6))
            response = differential_response(work)
            index = int(round(1e9 / FREQ_STEP))
            print("  S21 at %.4g GHz: %.3f dB" % (index * FREQ_STEP / 1e9,
                                                 20 * np.log10(abs(2 * response[index]))))

            print("running transient of a one UI pulse, %g ps step" % (STEP * 1e12))
            simulated = pulse_response(work)
        except (Failure, subprocess.TimeoutExpired) as error:
            print("FAIL channel.ngspice_runs: %s" % error)
            return 1

    reference = reference_response(response)
    peak_time = np.argmax(reference) * STEP
    print("  reference peak %.4f V at %.1f ps, simulated peak %.4f V at %.1f ps"
          % (np.max(reference), peak_time * 1e12, np.max(simulated),
             np.argmax(simulated) * STEP * 1e12))

    # check the transient against the FFT reference
    peak_error, rms_error, passed = compare(simulated, reference)
    print("%s channel.pulse_against_fft: peak error %.3f %%, RMS error %.3f %% of peak"
          % ("PASS" if passed else "FAIL", 100 * peak_error, 100 * rms_error))
    failures += not passed

    # check that the comparison rejects a scaled or inverted response
    for name, wrong in [("factor 2", 2 * simulated), ("factor 0.5", 0.5 * simulated),
                        ("sign flip", -simulated)]:
        _, _, accepted = compare(wrong, reference)
        print("%s channel.rejects_%s: the comparison %s it"
              % ("FAIL" if accepted else "PASS", name.replace(" ", "_").replace(".", "_"),
                 "accepted" if accepted else "rejected"))
        failures += accepted

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
