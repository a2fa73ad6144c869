#!/usr/bin/env python3
import math
import sys

POINTS, CYCLES, RATE, BITS = 4096, 127, 50000, 9
LEVEL_DBFS = -0.5
PHASE = 0.1  # rad, so that no sample sits on a code edge


def codes(amplitude_dbfs=LEVEL_DBFS):
    middle = 2 ** (BITS - 1)
    amplitude = middle * 10 ** (amplitude_dbfs / 20)
    return [min(2 ** BITS - 1, max(0, math.floor(middle + amplitude * math.sin(2 * math.pi * CYCLES * n / POINTS + PHASE))))
            for n in range(POINTS)]


def main(path):
    # the header holds key=value words only, as every codes file does
    lines = [f'# generated_by=tests/cases/spectrum/ideal_sine.py quantiser_bits={BITS} level_dbfs={LEVEL_DBFS}',
             f'# corner=tt fs_hz={RATE} points={POINTS} cycles={CYCLES}',
             *map(str, codes())]
    with open(path, 'w') as stream:
        stream.write('\n'.join(lines) + '\n')


if __name__ == '__main__':
    main(sys.argv[1])
