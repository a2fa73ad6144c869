#!/usr/bin/env python3
import argparse
import math
import sys

import numpy


class Garbled(Exception):
    pass


# RECORD
# A codes file holds '#' lines of key=value pairs (corner, fs_hz, points, cycles), then one integer
# code a line.

def read_codes(path):
    header = {}
    codes = []
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise Garbled(f'{path}: {error.strerror}')
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith('#'):
            for pair in text[1:].split():
                if '=' not in pair:
                    raise Garbled(f'{path}:{number}: header word without "=": {pair}')
                key, value = pair.split('=', 1)
                header[key] = value
            continue
        try:
            codes.append(int(text))
        except ValueError:
            raise Garbled(f'{path}:{number}: not a code: {text}')
    return header, codes


def write_codes(path, codes, **header):
    with open(path, 'w') as file:
        file.write('# ' + ' '.join(f'{key}={value}' for key, value in header.items()) + '\n')
        for code in codes:
            file.write(f'{code}\n')


# COHERENT SINE

def sine_inputs(points, cycles, amplitude):
    if points < 1024 or points & (points - 1):
        raise ValueError(f'{points} points: a record must be a power of two of at least 1024')
    if math.gcd(points, cycles) != 1 or cycles >= points // 2:
        raise ValueError(f'{cycles} periods in {points} points is not coherent')
    return [amplitude * math.sin(2 * math.pi * cycles * n / points) for n in range(points)]


def largest_prime_below(limit):
    for candidate in range(int(limit), 1, -1):
        if all(candidate % divisor for divisor in range(2, int(candidate ** 0.5) + 1)):
            return candidate
    raise ValueError(f'no prime below {limit}')


# MEASUREMENT
# The record is coherent, so the signal sits in one bin and no window is needed. Everything but
# that bin and DC counts as noise and distortion.

def spectrum(codes):
    values = numpy.asarray(codes, dtype=float)
    points = len(values)
    if points < 1024 or points & (points - 1):
        raise Garbled(f'{points} codes: a record must be a power of two of at least 1024')
    if not numpy.all(numpy.isfinite(values)):
        raise Garbled('the record holds a value that is not finite')
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    power[1:-1] *= 2
    return power / points ** 2


def sndr_db(codes, cycles):
    power = spectrum(codes)
    if not 0 < cycles < len(power) - 1:
        raise Garbled(f'signal bin {cycles} lies outside the spectrum')
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise Garbled('no signal or no noise in the record, so SNDR is undefined')
    return 10 * math.log10(signal / rest)


def signal_dbfs(codes, cycles, full_scale):
    power = spectrum(codes)
    amplitude = math.sqrt(2 * power[cycles])
    return 20 * math.log10(amplitude / (full_scale / 2))


def main():
    parser = argparse.ArgumentParser(description='SNDR of a coherent-sine code record')
    parser.add_argument('codes')
    parser.add_argument('--bits', type=int, default=9)
    args = parser.parse_args()
    try:
        header, codes = read_codes(args.codes)
        if 'cycles' not in header:
            raise Garbled(f'{args.codes}: no cycles= in the header')
        cycles = int(header['cycles'])
        if 'points' in header and int(header['points']) != len(codes):
            raise Garbled(f'{args.codes}: {len(codes)} codes against points={header["points"]}')
        value = sndr_db(codes, cycles)
        level = signal_dbfs(codes, cycles, 2 ** args.bits)
    except (Garbled, ValueError) as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    print(f'sndr_db = {value:.3f}')
    print(f'signal_dbfs = {level:.3f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
