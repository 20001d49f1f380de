import numpy as np

FULL_SCALE = 40e-6

# the design's loop table as (scale, input weight of Ix, input weight of Iy, weight into iout)
DESIGN_LOOPS = ((1.0, 0.0, 0.0, 1.0), (1.0, -1.0, -1.0, 1.0), (0.5, -0.5, 0.0, -2.0), (0.5, 0.0, -0.5, -2.0))


def loop_io(iin, ib, mismatch=0.0, scale=1.0):
    """The PMOS current of a squaring loop at input iin, in amperes.

    The loop's NMOS and PMOS have transconductance parameters scale K (1 - mismatch/2) and scale K (1 + mismatch/2),
    against K (1 - mismatch/2) and K (1 + mismatch/2) in the bias pair that carries ib. Beyond the input limit the
    device that would carry a negative current is off, and the other carries the whole input."""
    iin = np.asarray(iin, dtype=float)
    if not np.isfinite(ib) or ib <= 0:
        raise ValueError(f"loop_io: the bias current {ib!r} is not a positive number")
    if not -1 < mismatch < 1 or scale <= 0:
        raise ValueError(f"loop_io: mismatch {mismatch!r} or scale {scale!r} is out of range")

    # The loop's Kirchhoff voltage law reads a sqrt(In) + b sqrt(Ip) = c with In = Ip - iin, so a^2 (p^2 - iin)
    # = (c - b p)^2 for p = sqrt(Ip): (a^2 - b^2) p^2 + 2 b c p - (c^2 + a^2 iin) = 0.
    a = 1 / np.sqrt(scale * (1 - mismatch / 2))
    b = 1 / np.sqrt(scale * (1 + mismatch / 2))
    c = (1 / np.sqrt(1 - mismatch / 2) + 1 / np.sqrt(1 + mismatch / 2)) * np.sqrt(ib)
    quadratic = a * a - b * b
    constant = c * c + a * a * iin
    if abs(quadratic) < 1e-12:
        p = constant / (2 * b * c)
    else:
        p = (-b * c + np.sqrt(np.maximum(b * b * c * c + quadratic * constant, 0.0))) / quadratic

    # limits: PMOS off below the lower one, NMOS off above the upper one
    lower = -(c / a) ** 2
    upper = (c / b) ** 2
    io = np.where(iin <= lower, 0.0, np.where(iin >= upper, iin, p * p))
    return io if io.ndim else float(io)


def multiplier_iout(ix, iy, ib, mismatch=0.0, loops=DESIGN_LOOPS):
    """Iout of the four-loop multiplier, positive out of iout."""
    ix = np.asarray(ix, dtype=float)
    iy = np.asarray(iy, dtype=float)
    total = np.zeros(np.broadcast(ix, iy).shape)
    for scale, from_x, from_y, weight in loops:
        total = total + weight * loop_io(from_x * ix + from_y * iy, ib, mismatch, scale)
    return total if total.ndim else float(total)


def gain_ratio(ix, iy, ib, mismatch=0.0, loops=DESIGN_LOOPS):
    """(Iout(ix, iy) - Iout(0, 0)) 8 IB / (ix iy), as the gain row defines it."""
    if ix == 0 or iy == 0:
        raise ValueError("gain_ratio: the gain ratio needs both inputs nonzero")
    return (multiplier_iout(ix, iy, ib, mismatch, loops) - multiplier_iout(0.0, 0.0, ib, mismatch, loops)) * 8 * ib / (ix * iy)


def residual_percent(measured, model, full_scale=FULL_SCALE):
    """measured - model as a percentage of the loop's full scale."""
    return (np.asarray(measured, dtype=float) - np.asarray(model, dtype=float)) / full_scale * 100
