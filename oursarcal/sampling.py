"""Input switch time constant and distortion"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

DATA_FILE = "sampling.txt"
COLUMNS = ("stair", "source", "vin", "plate")
SMALL_STEP_V = 0.05
SETTLE_S = 200e-9
HARMONICS = 5


class SamplingDataError(ValueError):
    """The bench output is missing, damaged or not what the bench writes."""


def integrate(values, time):
    if hasattr(np, "trapezoid"):
        return np.trapezoid(values, time)
    return np.trapz(values, time)


def load(path):
    """Return the bench columns as a dict of arrays, with time under "time"."""
    path = Path(path)
    if not path.is_file():
        raise SamplingDataError(f"{path}: no such file")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SamplingDataError(f"{path}: not a numeric table ({error})") from None

    # Check shape and values; wrdata repeats the time before every vector
    if raw.shape[1] != 2 * len(COLUMNS):
        raise SamplingDataError(f"{path}: {raw.shape[1]} columns, expected {2 * len(COLUMNS)}")
    if raw.shape[0] < 100:
        raise SamplingDataError(f"{path}: only {raw.shape[0]} rows")
    if not np.all(np.isfinite(raw)):
        raise SamplingDataError(f"{path}: contains NaN or infinite values")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0):
        raise SamplingDataError(f"{path}: time is not monotonic")

    data = {"time": time}
    for index, name in enumerate(COLUMNS):
        data[name] = raw[:, 2 * index + 1]
    return data


def sine_start(data):
    """Time at which the sine source leaves zero."""
    moving = np.nonzero(np.abs(data["source"] - data["stair"]) > 1e-6)[0]
    if moving.size == 0:
        raise SamplingDataError("no sine found in the source column")
    return data["time"][moving[0]]


def step_segments(time, stair, end):
    """Index ranges from each staircase edge to the next, before end."""
    change = np.abs(np.diff(stair)) > 1e-9
    starts = [i for i in range(1, len(change)) if change[i] and not change[i - 1] and time[i] < end]
    if change[0]:
        starts.insert(0, 0)
    bounds = starts + [int(np.searchsorted(time, end))]
    return [(bounds[k], bounds[k + 1]) for k in range(len(starts)) if bounds[k + 1] > bounds[k] + 2]


def time_constants(data):
    """Switch time constant at each small staircase step, as (level, tau) pairs.

    The plate current is (vin - plate) / R, so over a whole step the integral of
    vin - plate divided by the change of the plate is R C, whatever the source edge.
    """
    time = data["time"]
    results = []
    for first, last in step_segments(time, data["stair"], sine_start(data)):
        # Skip the large moves between the two parts of the bench
        step = data["stair"][last - 1] - data["stair"][first]
        if abs(step) > SMALL_STEP_V or abs(step) < 1e-4:
            continue

        # Integrate the drop across the switch
        span = slice(first, last)
        area = integrate(data["vin"][span] - data["plate"][span], time[span])
        change = data["plate"][last - 1] - data["plate"][first]
        if abs(change) < 0.5 * abs(step):
            raise SamplingDataError(f"plate did not follow the step at {time[first] * 1e9:.1f} ns")
        level = 0.5 * (data["plate"][first] + data["plate"][last - 1])
        results.append((level, area / change))
    if not results:
        raise SamplingDataError("no staircase steps found")

    # Refuse a plate that leads its input, which means swapped or damaged columns
    worst = max(tau for _, tau in results)
    if worst <= 0 or min(tau for _, tau in results) < -0.1 * worst:
        raise SamplingDataError("negative time constant, the plate leads the input")
    return results


def fit_frequency(time, signal):
    """Frequency of a pure sine, from zero crossings refined by least squares."""
    centred = signal - np.mean(signal)
    rising = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    if len(rising) < 2:
        raise SamplingDataError("fewer than two periods of the sine")
    guess = (len(rising) - 1) / (time[rising[-1]] - time[rising[0]])

    def residual(p):
        phase = 2 * np.pi * p[3] * time
        return p[0] + p[1] * np.sin(phase) + p[2] * np.cos(phase) - signal

    start = [np.mean(signal), np.std(signal) * np.sqrt(2), 0.0, guess]
    return least_squares(residual, start, x_scale=[1, 1, 1, guess]).x[3]


def harmonic_amplitudes(time, signal, frequency, count=HARMONICS):
    """Amplitudes of the fundamental and its harmonics by a linear least-squares fit."""
    phase = 2 * np.pi * frequency * time
    basis = [np.ones_like(time)]
    for order in range(1, count + 1):
        basis += [np.sin(order * phase), np.cos(order * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), signal, rcond=None)
    return np.hypot(coefficients[1::2], coefficients[2::2])


def distortion_dbc(data):
    """Total harmonic distortion of the plate, in dB below the fundamental."""
    keep = data["time"] >= sine_start(data) + SETTLE_S
    time = data["time"][keep]
    if time.size < 100:
        raise SamplingDataError("too little data after the sine starts")

    # Take the frequency from the ideal source, then fit the plate
    frequency = fit_frequency(time, data["source"][keep] - data["stair"][keep])
    if (time[-1] - time[0]) * frequency < 2:
        raise SamplingDataError("fewer than two periods of the sine")
    amplitudes = harmonic_amplitudes(time, data["plate"][keep], frequency)
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / amplitudes[0] ** 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help=f"bench output, default $SIGNOFF_DIR/{DATA_FILE}")
    args = parser.parse_args(argv)

    # Find the bench output
    path = args.data
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("sampling: SIGNOFF_DIR is not set and no --data given", file=sys.stderr)
            return 2
        path = Path(folder) / DATA_FILE

    # Measure both parts
    try:
        print(f"sampling: reading {path}")
        data = load(path)
        steps = time_constants(data)
        level, tau = max(steps, key=lambda pair: pair[1])
        print(f"sampling: {len(steps)} steps, worst at {level:.3f} V")
        thd = distortion_dbc(data)
    except SamplingDataError as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1

    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"thd_dbc = {thd:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
