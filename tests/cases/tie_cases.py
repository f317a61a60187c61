#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tie_cases.py    clock waveforms for the pllmeas tie tests
# ---------------------------------------------------------------------------
import math
import pathlib
import sys

HEADER = "# written by tests/cases/tie_cases.py\n"

CLOCK_HZ     = 700e6
RIPPLE_HZ    = 20e6
TIE_PEAK     = 10e-12       # phase modulation, peak
OFFSET_HZ    = 703.5e6      # clean clock off the nominal frequency
FIRST_EDGE   = 1.3e-9
EDGE_COUNT   = 141          # 4 ripple periods and one edge
RAMP         = 60e-12       # 0 to 100%
LEVEL        = 1.2


def trapezoid(rises, period):
    """PWL corners of a clock whose rising ramps are centred on rises."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, LEVEL),
                    (fall - RAMP / 2, LEVEL), (fall + RAMP / 2, 0.0)]
    corners.append((rises[-1] + period, 0.0))
    return corners


def write(path, corners):
    with open(path, "w") as out:
        out.write(HEADER)
        out.write("time             v(clk_out)\n")
        for time, value in corners:
            out.write("%.12e  %.6e\n" % (time, value))


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).parent)
    period = 1 / CLOCK_HZ

    # Rising edges moved by 10 ps peak at 20 MHz. The cosine is centred on the
    # record, so the fitted line takes none of it and the swing stays 20 ps.
    middle = (EDGE_COUNT - 1) // 2
    rises = [FIRST_EDGE + k * period
             + TIE_PEAK * math.cos(2 * math.pi * RIPPLE_HZ * (k - middle) * period)
             for k in range(EDGE_COUNT)]
    write(folder / "tie_pm.txt", trapezoid(rises, period))

    # clean clock 0.5% fast
    offset_period = 1 / OFFSET_HZ
    rises = [FIRST_EDGE + k * offset_period for k in range(EDGE_COUNT)]
    write(folder / "tie_offset.txt", trapezoid(rises, offset_period))

    # two rising edges
    write(folder / "tie_few.txt", trapezoid([FIRST_EDGE, FIRST_EDGE + period], period))

    # one unreadable value in the middle of a clock
    corners = trapezoid([FIRST_EDGE + k * period for k in range(6)], period)
    with open(folder / "tie_garbled.txt", "w") as out:
        out.write(HEADER)
        out.write("time             v(clk_out)\n")
        for number, (time, value) in enumerate(corners):
            text = "%.6e" % value
            if number == 9:
                text = text.replace("0", "O", 1)
            out.write("%.12e  %s\n" % (time, text))


if __name__ == "__main__":
    main()
