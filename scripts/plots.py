#!/usr/bin/env python3
import argparse
import csv
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr  # noqa: E402

BITS = 9
HEADER_KEYS = ('fs_hz', 'points', 'cycles')
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 3.6, 100  # 640 x 360 px


class BadInput(Exception):
    pass


# SPECTRUM OF A SINE RUN

def read_codes(path):
    try:
        header, codes = sndr.read_codes(path)
    except sndr.Garbled as error:
        raise BadInput(str(error)) from None
    for code in codes:
        if not 0 <= code < 2 ** BITS:
            raise BadInput(f'{path}: code {code} is not a {BITS}-bit code')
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


# The SNDR is the project's own measurement (scripts/sndr.py); only the dBFS scale is drawn here.
def spectrum(codes, cycles):
    """(dBFS of bins 0 to N/2, SNDR in dB) of a coherent sine, rectangular window."""
    try:
        power = sndr.spectrum(codes)
        value = sndr.sndr_db(codes, cycles)
    except sndr.Garbled as error:
        raise BadInput(str(error)) from None
    full_scale = 2 ** (BITS - 1)
    # a sine's rms power is half its peak squared; DC and the last bin are not doubled
    peak_squared = 2 * power
    peak_squared[[0, -1]] = power[[0, -1]]
    dbfs = 10 * numpy.log10(numpy.maximum(peak_squared / full_scale ** 2, 1e-24))
    return dbfs, value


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
