import argparse
import sys

import numpy as np

from measure import rawfile

DEPTH_DB = 10.0         # dip below the lower shoulder
PHASE_JUMP_DEG = 90.0   # phase turn across the dip


def zeros(frequency, transfer, fmin, fmax, depth_db=DEPTH_DB, phase_jump_deg=PHASE_JUMP_DEG):
    """Transmission zeros of a complex transfer inside [fmin, fmax], deepest first.

    Each is (frequency, depth in dB, phase turn in degrees). A zero is a local minimum of
    the magnitude that lies depth_db below both sides and across which the phase turns by
    at least phase_jump_deg. A lossless transfer such as Y21 changes the sign of its
    imaginary part there, which is a turn of 180 degrees between two samples.
    """
    frequency = np.real(np.asarray(frequency)).astype(float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.shape != transfer.shape:
        raise ValueError("frequency and transfer differ in length")
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise over at least 3 points")
    if not fmin < fmax:
        raise ValueError(f"empty range {fmin:g} to {fmax:g} Hz")
    if fmin < frequency[0] * (1 - 1e-9) or fmax > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"range {fmin:g} to {fmax:g} Hz is outside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer holds non-finite values")

    inside = np.flatnonzero((frequency >= fmin * (1 - 1e-9)) & (frequency <= fmax * (1 + 1e-9)))
    magnitude = np.abs(transfer)
    phase = np.unwrap(np.angle(transfer))
    found = []
    for index in inside[1:-1]:
        if not (magnitude[index] <= magnitude[index - 1] and magnitude[index] <= magnitude[index + 1]):
            continue
        if magnitude[index] == magnitude[index - 1] and index - 1 != inside[0]:
            continue    # count a flat bottom once

        # Walk out to the depth threshold on both sides, within the range.
        floor = max(magnitude[index], 1e-300)
        target = floor * 10 ** (depth_db / 20)
        left = index - 1
        while left > inside[0] and magnitude[left] < target and magnitude[left - 1] >= magnitude[left]:
            left -= 1
        right = index + 1
        while right < inside[-1] and magnitude[right] < target and magnitude[right + 1] >= magnitude[right]:
            right += 1
        depth = 20 * np.log10(min(magnitude[left], magnitude[right]) / floor)
        turn = np.degrees(abs(phase[right] - phase[left]))
        if depth < depth_db or turn < phase_jump_deg:
            continue
        found.append((_refine(frequency, transfer, index), float(depth), float(turn)))
    return sorted(found, key=lambda item: -item[1])


def _refine(frequency, transfer, index):
    """Real part of the root of a straight line fitted to the three samples around the minimum."""
    span = slice(max(index - 1, 0), index + 2)
    offset = frequency[span] - frequency[index]
    slope, intercept = np.polyfit(offset, transfer[span], 1)
    if slope == 0:
        return float(frequency[index])
    root = frequency[index] + np.real(-intercept / slope)
    return float(np.clip(root, frequency[span][0], frequency[span][-1]))


def find_zero(frequency, transfer, fmin, fmax, **limits):
    """Frequency of the deepest transmission zero in [fmin, fmax], or None."""
    found = zeros(frequency, transfer, fmin, fmax, **limits)
    return found[0][0] if found else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.zero",
                                     description="Deepest transmission zero of one complex vector.")
    parser.add_argument("raw")
    parser.add_argument("vector")
    parser.add_argument("fmin", type=float)
    parser.add_argument("fmax", type=float)
    args = parser.parse_args(argv)

    try:
        plot = rawfile.last_plot(args.raw, ("frequency", args.vector))
        found = zeros(plot["frequency"], plot[args.vector], args.fmin, args.fmax)
    except (rawfile.RawError, ValueError) as error:
        print(f"zero: {error}", file=sys.stderr)
        return 1

    print(f"zero_found = {1 if found else 0}")
    if found:
        frequency, depth, turn = found[0]
        print(f"zero_ghz = {frequency / 1e9:.4f}")
        print(f"zero_depth_db = {depth:.4f}")
        print(f"zero_phase_turn_deg = {turn:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
