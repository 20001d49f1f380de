import argparse
import math
import numbers
import os
import sys
from pathlib import Path

import numpy as np

from . import record

HARMONICS = range(2, 10)
FREQUENCY = 1e6

# A fundamental below a millionth of the record's peak is refused: its harmonics sink into the rounding of the
# printed currents, and such a record most often comes from a dead input or the wrong node.
FLOOR = 1e-6

# A record that spans P periods off by more than this fraction leaks the fundamental into the harmonic bins.
SPAN = 1e-6


class RecordError(ValueError):
    pass


def is_prime(number):
    return number >= 2 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def check_plan(samples, periods):
    """Refuse a record of samples samples and periods periods that is not coherent or holds a harmonic at or above
    the Nyquist bin."""
    for name, value in (("samples", samples), ("periods", periods)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise RecordError(f"{name} {value!r} is not a whole number")
    if not is_prime(periods):
        raise RecordError(f"{periods} periods is not a prime number")
    # P = 2 is refused as well: it divides any power-of-two record, which then samples each phase twice.
    if periods == 2:
        raise RecordError("2 periods divide a power-of-two record; take an odd prime")
    if samples < 2 or samples & (samples - 1):
        raise RecordError(f"{samples} samples is not a power of two")
    if (top := HARMONICS[-1] * periods) >= samples // 2:
        raise RecordError(f"harmonic {HARMONICS[-1]} of {periods} periods falls in bin {top}, not below the Nyquist bin "
                          f"{samples // 2} of {samples} samples")


def spectrum(record):
    """The one-sided amplitude of each bin of a record."""
    return np.abs(np.fft.rfft(record)) * 2 / record.size


def harmonics(samples, periods):
    """The magnitude of each of harmonics 2 to 9 over the fundamental's, in a coherent record of periods periods."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1:
        raise RecordError(f"the record has the shape {record.shape}, not one row of samples")
    check_plan(record.size, periods)
    if not np.isfinite(record).all():
        raise RecordError("the record holds a value that is no finite number")

    found = spectrum(record)
    fundamental, peak = found[periods], np.abs(record).max()
    if not fundamental > FLOOR * peak:
        raise RecordError(f"the fundamental in bin {periods} is {fundamental:.3g}, too small to measure against the "
                          f"record's peak of {peak:.3g}")
    return {order: float(found[order * periods] / fundamental) for order in HARMONICS}


def thd_percent(samples, periods):
    """THD in % of a coherent record of periods fundamental periods, from harmonics 2 to 9."""
    return 100 * math.sqrt(sum(ratio ** 2 for ratio in harmonics(samples, periods).values()))


def last_digit(word):
    """One unit in the last printed digit of a number such as 3.29697266e-05."""
    mantissa, _, exponent = word.lower().partition("e")
    return 10.0 ** (int(exponent or 0) - len(mantissa.partition(".")[2]))


def read_record(path, samples, periods, frequency=FREQUENCY):
    """The first samples currents of a wrdata record of time and current, which must be uniform and span periods
    periods of frequency."""
    check_plan(samples, periods)
    if not (math.isfinite(frequency) and frequency > 0):
        raise RecordError(f"the frequency {frequency!r} is not a positive number")
    times, currents, digit = [], [], 0.0
    for words, values in record.lines(path, 2, "a time and a current", RecordError):
        times.append(values[0])
        currents.append(values[1])
        digit = max(digit, last_digit(words[0]))

    # linearize ends on the point that closes the last period, which is the first sample again
    if len(times) not in (samples, samples + 1):
        raise RecordError(f"holds {len(times)} samples, not {samples} or {samples + 1}")

    times = np.array(times)
    steps = np.diff(times)
    step = (times[-1] - times[0]) / steps.size
    # wrdata prints each time to numdgt digits, so a printed step is off by up to one unit in the last digit
    if not step > 0 or np.abs(steps - step).max() > 2 * digit + 1e-9 * step:
        raise RecordError(f"its time steps run from {steps.min():.9g} to {steps.max():.9g} s, not uniformly")

    period = 1 / frequency
    if abs(samples * step - periods * period) > SPAN * periods * period + 2 * digit * samples / steps.size:
        raise RecordError(f"{samples} steps of {step:.9g} s span {samples * step:.9g} s, not {periods} periods of "
                          f"{period:.6g} s")
    return np.array(currents[:samples])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.measure.thd",
                                     description="Print thd_pct, the THD from harmonics 2 to 9 of a coherent record of "
                                                 "time and current that ngspice's wrdata wrote.")
    parser.add_argument("record", nargs="?", help="the record (default $SIGNOFF_DIR/thd.txt)")
    parser.add_argument("--periods", type=int, required=True, help="the prime number of fundamental periods in the record")
    parser.add_argument("--samples", type=int, required=True, help="the record length, a power of two")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="the fundamental in Hz (default 1e6)")
    args = parser.parse_args(argv)

    if args.record is None and not os.environ.get("SIGNOFF_DIR"):
        print("thd: no record given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(args.record) if args.record is not None else Path(os.environ["SIGNOFF_DIR"]) / "thd.txt"
    try:
        value = thd_percent(read_record(path, args.samples, args.periods, args.frequency), args.periods)
    except (ValueError, OSError) as error:
        print(f"thd: {path}: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
