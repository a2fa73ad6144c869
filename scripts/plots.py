#!/usr/bin/env python3
import argparse
import csv
import sys

import numpy

BITS = 9
HEADER_KEYS = ('fs_hz', 'points', 'cycles')
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 3.6, 100  # 640 x 360 px


class BadInput(Exception):
    pass


# SPECTRUM OF A SINE RUN

def read_codes(path):
    header, codes = {}, []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            line = line.strip()
            if line.startswith('#'):
                if codes:
                    raise BadInput(f'{path}:{number}: header line after the codes')
                header.update(pair.split('=', 1) for pair in line[1:].split() if '=' in pair)
                continue
            try:
                code = int(line)
            except ValueError:
                raise BadInput(f'{path}:{number}: {line!r} is not an integer code') from None
            if not 0 <= code < 2 ** BITS:
                raise BadInput(f'{path}:{number}: code {code} is not a {BITS}-bit code')
            codes.append(code)
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise BadInput(f'{path}: the header lacks {", ".join(missing)}')
    try:
        rate, points, cycles = float(header['fs_hz']), int(header['points']), int(header['cycles'])
    except ValueError:
        raise BadInput(f'{path}: fs_hz, points or cycles is not a number') from None
    if len(codes) != points:
        raise BadInput(f'{path}: {len(codes)} codes, but the header says points={points}')
    if not 0 < cycles < points // 2:
        raise BadInput(f'{path}: cycles={cycles} is not between 0 and half of points={points}')
    return header, rate, cycles, numpy.array(codes, dtype=float)


def spectrum(codes, cycles):
    """(dBFS of bins 0 to N/2, SNDR in dB) of a coherent sine, rectangular window."""
    points = len(codes)
    amplitude = 2 * numpy.abs(numpy.fft.rfft(codes)) / points
    amplitude[0] /= 2
    if points % 2 == 0:
        amplitude[-1] /= 2
    full_scale = 2 ** (BITS - 1)
    dbfs = 20 * numpy.log10(numpy.maximum(amplitude / full_scale, 1e-12))

    # the rms of each bin, dc left out
    power = amplitude ** 2 / 2
    if points % 2 == 0:
        power[-1] *= 2
    noise = power[1:].sum() - power[cycles]
    if noise <= 0:
        raise BadInput('the codes hold no noise or distortion, so SNDR is unbounded')
    return dbfs, 10 * numpy.log10(power[cycles] / noise)


def draw_spectrum(path, output):
    header, rate, cycles, codes = read_codes(path)
    dbfs, sndr = spectrum(codes, cycles)
    frequency = numpy.arange(len(dbfs)) * rate / len(codes) / 1e3

    pyplot = figure_module()
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    axes.plot(frequency[1:], dbfs[1:], linewidth=0.7)
    axes.set_xlim(0, rate / 2e3)
    axes.set_ylim(-120, 5)
    axes.set_xlabel('Frequency (kHz)')
    axes.set_ylabel('dBFS')
    corner = header.get('corner', 'unknown corner')
    axes.set_title(f'{len(codes)} points, {cycles} cycles, {corner}: SNDR {sndr:.2f} dB', fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f'sndr_db = {sndr:.2f}')


# CODE ERROR OVER THE DC LEVELS

def read_code_errors(path):
    errors = {}
    with open(path, newline='') as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ['corner', 'ideal', 'code', 'error_lsb']:
            raise BadInput(f'{path}: the header is not corner, ideal, code, error_lsb')
        for entry in reader:
            try:
                errors.setdefault(entry['corner'], []).append((int(entry['ideal']), float(entry['error_lsb'])))
            except (TypeError, ValueError):
                raise BadInput(f'{path}: {entry!r} is garbled') from None
    if not errors:
        raise BadInput(f'{path}: no code')
    return errors


def draw_code_errors(path, output):
    errors = read_code_errors(path)

    pyplot = figure_module()
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for corner, points in errors.items():
        ideal, error = zip(*sorted(points))
        axes.plot(ideal, error, marker='o', label=corner)
    for bound in (-2, 2):
        axes.axhline(bound, color='grey', linestyle='--', linewidth=0.8)
    axes.set_xlim(0, 2 ** BITS - 1)
    axes.set_ylim(-2.5, 2.5)
    axes.set_xlabel('Ideal code')
    axes.set_ylabel('Code error (LSB)')
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def figure_module():
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as pyplot
    return pyplot


def main(argv=None):
    parser = argparse.ArgumentParser(description='Plots of the datasheet.')
    parser.add_argument('kind', choices=('spectrum', 'codes'))
    parser.add_argument('input')
    parser.add_argument('output')
    args = parser.parse_args(argv)
    try:
        (draw_spectrum if args.kind == 'spectrum' else draw_code_errors)(args.input, args.output)
    except (OSError, BadInput) as error:
        sys.exit(f'plots: {error}')


if __name__ == '__main__':
    main()
