import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import record

REFERENCE = 1e6
WINDOW = math.sqrt(2)

# wrdata prints each frequency to nine digits, so equal sweeps agree within that and no more
SAME_FREQUENCY = 1e-8

# ix at Iy = +10 and -10 uA, then iy at Ix = +10 and -10 uA
RESPONSES = ("x_pos", "x_neg", "y_pos", "y_neg")
PRODUCTS = (("x_product", "x_pos", "x_neg"), ("y_product", "y_pos", "y_neg"))


class ResponseError(ValueError):
    pass


def read_response(path):
    """The frequencies and complex values of a wrdata record of one complex vector."""
    rows = [values for _, values in record.lines(path, 3, "a frequency and a complex value", ResponseError, f"{path}: ")]
    if len(rows) < 2:
        raise ResponseError(f"{path}: holds {len(rows)} points, too few for a sweep")
    data = np.array(rows)
    frequencies = data[:, 0]
    if not (frequencies[0] > 0 and (np.diff(frequencies) > 0).all()):
        raise ResponseError(f"{path}: its frequencies do not rise from a positive start")
    return frequencies, data[:, 1] + 1j * data[:, 2]


def edge(frequencies, response, reference=REFERENCE):
    """The lowest frequency from the reference up where the gain leaves the 3 dB window around its value at the
    reference, in either direction, or the sweep's top where it never leaves.

    The crossing is interpolated in decibels over log frequency between the last point inside and the first
    outside."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.abs(np.asarray(response))
    if frequencies.ndim != 1 or frequencies.shape != gain.shape or frequencies.size < 2:
        raise ResponseError("the frequencies and the response are not two rows of equal length")
    if not (np.isfinite(frequencies).all() and np.isfinite(gain).all()):
        raise ResponseError("the sweep holds a value that is no finite number")
    start = np.flatnonzero(np.isclose(frequencies, reference, rtol=1e-6, atol=0))
    if start.size != 1:
        raise ResponseError(f"the sweep holds no single point at {reference:g} Hz")
    start = start[0]
    if not gain[start] > 0:
        raise ResponseError(f"the gain at {reference:g} Hz is zero")

    decibels = 20 * np.log10(np.maximum(gain, 1e-300) / gain[start])
    bound = 20 * math.log10(WINDOW)
    outside = np.flatnonzero(np.abs(decibels[start:]) > bound)
    if outside.size == 0:
        return float(frequencies[-1])
    last = start + outside[0]
    limit = math.copysign(bound, decibels[last])
    low, high = decibels[last - 1], decibels[last]
    share = (limit - low) / (high - low)
    return float(10 ** (math.log10(frequencies[last - 1]) + share * math.log10(frequencies[last] / frequencies[last - 1])))


def product_part(first, second):
    """Half the difference of two responses of one input at the two signs of the other input."""
    (frequencies, one), (others, two) = first, second
    if frequencies.shape != others.shape or not np.allclose(frequencies, others, rtol=SAME_FREQUENCY, atol=0):
        raise ResponseError("the two responses are not on one frequency sweep")
    return frequencies, (one - two) / 2


def bandwidths(folder):
    """Each condition's name and bandwidth in Hz: the four responses, then each input's product part."""
    folder = Path(folder)
    read = {name: read_response(folder / f"ac_{name}.txt") for name in RESPONSES}
    found = {}
    for name in RESPONSES:
        try:
            found[name] = edge(*read[name])
        except ResponseError as error:
            raise ResponseError(f"ac_{name}.txt: {error}") from None
    for name, positive, negative in PRODUCTS:
        try:
            found[name] = edge(*product_part(read[positive], read[negative]))
        except ResponseError as error:
            raise ResponseError(f"{name}: {error}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.measure.bandwidth",
                                     description="Print bw_mhz of each response of the ac bench and of each input's product "
                                                 "part, from the records that ngspice's wrdata wrote.")
    parser.add_argument("folder", nargs="?", help="the folder of ac_x_pos.txt and the other records (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    if args.folder is None and not os.environ.get("SIGNOFF_DIR"):
        print("bandwidth: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(args.folder if args.folder is not None else os.environ["SIGNOFF_DIR"])
    try:
        found = bandwidths(folder)
    except (ValueError, OSError) as error:
        print(f"bandwidth: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"bw_{name}_mhz = {value / 1e6:.6g}")
    for value in found.values():
        print(f"bw_mhz = {value / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
