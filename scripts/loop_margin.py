#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_margin.py : loop gain, crossings and phase margin from Tian probes
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import sys

import numpy as np

# A wider phase step between two samples at a crossing leaves its margin unknown.
MAX_PHASE_STEP_DEG = 60.0


class MarginError(Exception):
    pass


@dataclasses.dataclass
class Crossing:
    frequency: float
    rising: bool
    margin_deg: float


@dataclasses.dataclass
class Loop:
    crossings: list
    dc_gain_db: float

    @property
    def margin_deg(self):
        return min(crossing.margin_deg for crossing in self.crossings)

    @property
    def ugf(self):
        return self.crossings[0].frequency

    @property
    def returns(self):
        return sum(crossing.rising for crossing in self.crossings)


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_table(path, names):
    """The scale and complex vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MarginError(f"{path} is empty")
    header = lines[0]
    expected = ["frequency", *[name for name in names for _ in (0, 1)]]
    if [word.lower() for word in header] != [word.lower() for word in expected]:
        raise MarginError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    rows = []
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(expected):
            raise MarginError(f"{path}:{number}: {len(row)} columns, {len(expected)} expected")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MarginError(f"{path}:{number}: not a number: {' '.join(row)}") from None
        if not all(map(math.isfinite, values)):
            raise MarginError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MarginError(f"{path}: {len(rows)} samples")
    table = np.array(rows)
    vectors = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return table[:, 0], vectors


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian(tv, ia):
    """Loop gain T from the two injections of a Tian probe.

    tv is -v(driving side)/v(gate side) with the series source driven. ia is the current through
    that source, from the gate side to the driving side, per ampere injected into the gate side.
    This is (Tv Ti - 1)/(Tv + Ti + 2) with Ti = ia/(1 - ia), written so that a probe on a gate,
    where ia is nearly 1, divides by nothing small.
    """
    tv, ia = np.asarray(tv, complex), np.asarray(ia, complex)
    denominator = (tv + 2) * (1 - ia) + ia
    if np.any(denominator == 0):
        raise MarginError("the probe data give an infinite loop gain")
    return (tv * ia - 1 + ia) / denominator


def wrap_deg(angle):
    """An angle brought into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def analyse(frequency, gain):
    """Every 0 dB crossing of a loop gain, falling and rising, with its phase margin."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise MarginError("the loop gain needs two or more samples, one for each frequency")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise MarginError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MarginError("the frequencies are not positive and rising")
    if np.any(gain == 0):
        raise MarginError("the loop gain is exactly zero at some frequency")

    level = 20 * np.log10(np.abs(gain))
    if level[0] <= 0:
        raise MarginError(f"the loop gain is {level[0]:.1f} dB at {frequency[0]:.4g} Hz, the first frequency, so no crossing is seen")
    if level[-1] >= 0:
        raise MarginError(f"the loop gain is still {level[-1]:.1f} dB at {frequency[-1]:.4g} Hz, the last frequency")

    above = level > 0
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = level[index] / (level[index] - level[index + 1])
        low, high = math.log10(frequency[index]), math.log10(frequency[index + 1])
        step = math.degrees(np.angle(gain[index + 1] / gain[index]))
        if abs(step) > MAX_PHASE_STEP_DEG:
            raise MarginError(f"the phase moves {step:.0f} deg between {frequency[index]:.4g} and {frequency[index + 1]:.4g} Hz "
                              "at a crossing; the sweep is too coarse there")
        phase = math.degrees(np.angle(gain[index])) + share * step
        crossings.append(Crossing(10 ** (low + share * (high - low)), bool(above[index + 1]), wrap_deg(180.0 + phase)))
    return Loop(crossings, float(level[0]))


def describe(name, loop):
    """Plain lines for a log: every crossing of a loop, and where it returns above 0 dB."""
    lines = []
    for crossing in loop.crossings:
        sense = "rising" if crossing.rising else "falling"
        lines.append(f"{name}: {sense} 0 dB crossing at {crossing.frequency / 1e6:.4g} MHz, margin {crossing.margin_deg:.2f} deg")
        if crossing.rising:
            lines.append(f"{name}: the loop gain returns above 0 dB at {crossing.frequency / 1e6:.4g} MHz")
    return lines


# ----------------------------------------------------------------------------
# Post-processing of a deck's probe file
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: loop_margin.py FILE  (a file in $SIGNOFF_DIR with columns frequency, tv, ia)")
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    try:
        frequency, vectors = read_table(path, ["tv", "ia"])
        loop = analyse(frequency, tian(vectors["tv"], vectors["ia"]))
    except MarginError as error:
        print(f"error: loop_margin: {error}")
        return 1
    for line in describe(os.path.splitext(os.path.basename(path))[0], loop):
        print(line)
    print(f"pm_deg = {loop.margin_deg:.3f}")
    print(f"ugf_mhz = {loop.ugf / 1e6:.4f}")
    print(f"returns = {loop.returns}")
    print(f"loop_gain_db = {loop.dc_gain_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
