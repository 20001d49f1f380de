import time

import pint  # noqa: F401

from jalquad import blocks, kit, units

REPEATS = 500


def each(make, repeats=REPEATS):
    start = time.perf_counter()
    for _ in range(repeats):
        made = make()
    return (time.perf_counter() - start) / repeats, made


def main():
    k = kit.load("sky130")
    plain = dict(ib=10e-6, wn=2.74e-6, ln=1.92e-6, wp=17.5e-6, lp=1.92e-6)
    quantities = {name: units.Quantity(value * 1e6, "uA" if name == "ib" else "um") for name, value in plain.items()}
    numbers, _ = each(lambda: blocks.SquaringLoop(k, **plain, pfingers=4))
    typed, _ = each(lambda: blocks.SquaringLoop(k, **quantities, pfingers=4))
    drawn, _ = each(lambda: blocks.SquaringLoop(k, **plain, pfingers=4).drawing, 20)
    print(f"construct from plain numbers   {numbers * 1e6:8.1f} us")
    print(f"construct from pint quantities {typed * 1e6:8.1f} us")
    print(f"construct and draw             {drawn * 1e3:8.1f} ms")


if __name__ == "__main__":
    main()
