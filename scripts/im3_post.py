#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# im3_post.py : input-referred IM3 from the im3 bench's waveforms
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np

import runlog

TONES_HZ = (8e6, 15e6)
IM3_HZ   = 1e6
WINDOW_S = (2e-6, 4e-6)


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_columns(path, count):
    """Rows of floats from an ngspice wrdata file with exactly count columns."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != count:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, {count} expected")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise MeasureError(f"{path}: no samples")
    return np.array(rows)


def read_value(path, name):
    """The value printed as 'name = value' in a file."""
    with open(path) as handle:
        text = handle.read()
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{path}: {name} is printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def amplitudes(time, signal, window, frequencies):
    """Peak amplitude of each frequency over a coherent window of uniform samples."""
    start, stop = window
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    samples = signal[inside]
    count = len(samples)
    if count < 64:
        raise MeasureError(f"only {count} samples in the window {start:g} to {stop:g} s")
    steps = np.diff(time[inside])
    step = (stop - start) / count
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasureError("the samples are not uniform over the window")
    spectrum = np.fft.rfft(samples - np.mean(samples)) * 2 / count
    found = []
    for frequency in frequencies:
        cycles = frequency * (stop - start)
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"{frequency:g} Hz is not coherent with the window")
        found.append(abs(spectrum[int(round(cycles))]))
    return found


def im3_below_tones(time, source, output, gain_1mhz, window=WINDOW_S):
    """Input-referred IM3 in dB below the weaker of the two input tones."""
    if not gain_1mhz > 0:
        raise MeasureError(f"the gain at 1 MHz is {gain_1mhz}")
    tone_low, tone_high = amplitudes(time, source, window, TONES_HZ)
    (product,) = amplitudes(time, output, window, (IM3_HZ,))
    if min(tone_low, tone_high) <= 0:
        raise MeasureError("a tone is missing at the input")
    product_in = max(product / gain_1mhz, 1e-18)
    return min(20 * math.log10(tone / product_in) for tone in (tone_low, tone_high))


# ----------------------------------------------------------------------------
# Bench post-processing
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        runlog.check_run_log(os.path.join(folder, "run.log"))
        table = read_columns(os.path.join(folder, "im3_wave.txt"), 4)
        gain = read_value(os.path.join(folder, "im3_gain.txt"), "gain_1mhz")
        im3 = im3_below_tones(table[:, 0], table[:, 1], table[:, 3], gain)
    except (OSError, MeasureError, runlog.RunLogError) as error:
        print(f"error: im3_post: {error}")
        return 1
    print(f"im3_db = {im3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
