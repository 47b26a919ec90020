import numpy as np

SAMPLES_PER_PERIOD = 256


def check_time(time):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise ValueError(f"transient holds {time.size} time points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time vector is not monotonic")
    return time


def window_periods(time, freq, start, stop):
    """The last whole periods of freq inside [start, stop], as (first time, count)."""
    time = check_time(time)
    slack = 1e-6 / freq
    if not start < stop:
        raise ValueError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    count = int(np.floor((stop - start) * freq + 1e-6))
    if count < 1:
        raise ValueError(f"window {start:g} to {stop:g} s holds no whole period of {freq:g} Hz")
    return min(stop, time[-1]) - count / freq, count


def uniform_grid(time, freq, start, periods):
    time = check_time(time)
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) / (freq * SAMPLES_PER_PERIOD)
    slack = 1e-6 / freq
    if grid[0] < time[0] - slack or grid[-1] > time[-1] + slack:
        raise ValueError(f"{periods} periods from {start:g} s do not fit the run ({time[0]:g} to {time[-1]:g} s)")
    return grid


def fundamental(time, values, freq, start, periods):
    """Complex peak amplitude of the tone at freq over whole periods from start.

    ngspice steps are uneven, so the waveform is first resampled onto a uniform grid.
    """
    grid = uniform_grid(time, freq, start, periods)
    samples = np.interp(grid, time, np.asarray(values, dtype=float))
    return 2 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))


def mean(time, values, freq, start, periods):
    grid = uniform_grid(time, freq, start, periods)
    return float(np.mean(np.interp(grid, time, np.asarray(values, dtype=float))))
