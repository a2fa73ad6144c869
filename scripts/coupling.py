#!/usr/bin/env python3
import argparse
import collections
import re
import sys

PAIRS = '''ap an  bp bn  tp tn  fp fn  vgp vgn  vinp vinn  otap otan  outp outn  foldp foldn  topp topn
casp casn  btailp btailn  bdiodep bdioden  auxp auxn  highap highan  lowap lowan  bottomap bottoman
highbp highbn  lowbp lowbn  bottombp bottombn  vrefp vrefn'''.split()
MIRROR = dict(zip(PAIRS[0::2], PAIRS[1::2]))
MIRROR.update(zip(PAIRS[1::2], PAIRS[0::2]))

# SPICE scale factors; a value may carry one, and then the unit F, and nothing else
SCALE = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12,
         'f': 1e-15, 'a': 1e-18, '': 1.0}
NUMBER = re.compile(r'([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)f?', re.I)


def mirror(net):
    # hierarchical names such as xota_foldp mirror by their last part
    head, _, tail = net.rpartition('_')
    if tail in MIRROR and head:
        return f'{head}_{MIRROR[tail]}'
    return MIRROR.get(net, net)


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f'not a capacitance: {text!r}')
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read(path):
    """Capacitance between each pair of nets, in fF; a capacitor line that cannot be read is an error."""
    couplings = collections.defaultdict(float)
    with open(path) as deck:
        for number, line in enumerate(deck, 1):
            fields = line.split()
            if not fields or not re.match(r'c', fields[0], re.I):
                continue
            if len(fields) < 4:
                raise ValueError(f'{path}:{number}: capacitor without two nets and a value: {line.strip()!r}')
            try:
                value = farads(fields[3])
            except ValueError as error:
                raise ValueError(f'{path}:{number}: {error}') from None
            if fields[1] != fields[2]:
                couplings[frozenset(fields[1:3])] += value * 1e15
    return couplings


def compare(couplings, nets):
    rows, seen = [], set()
    for net in nets:
        twin = mirror(net)
        neighbours = {other for pair in couplings for other in pair if net in pair or twin in pair}
        neighbours -= {net, twin}
        for other in sorted(neighbours):
            key = frozenset((net, other))
            twin_key = frozenset((twin, mirror(other)))
            if key in seen or twin_key == key:
                continue
            seen.update((key, twin_key))
            left, right = couplings.get(key, 0.0), couplings.get(twin_key, 0.0)
            rows.append((f'{net}-{other}', left, f'{twin}-{mirror(other)}', right, left - right))
    return rows


def worst_difference(rows, least=0.0):
    """Largest mirrored difference in magnitude, over the rows whose larger value reaches least."""
    worst = 0.0
    for p_name, p_value, n_name, n_value, difference in rows:
        if max(p_value, n_value) >= least:
            worst = max(worst, abs(difference))
    return worst


def wiring(couplings, net):
    """All extracted capacitance of a net to every other net, in fF."""
    return sum(value for pair, value in couplings.items() if net in pair)


def plates(couplings, names):
    """Couplings between the plates and to their mirror images, and each plate's wiring."""
    lines = []
    for i, plate in enumerate(names):
        for other in names[i + 1:]:
            left = couplings.get(frozenset((plate, other)), 0.0)
            right = couplings.get(frozenset((mirror(plate), mirror(other))), 0.0)
            lines.append(f'coupling {plate}-{other} = {left:.3f} fF, {mirror(plate)}-{mirror(other)} = {right:.3f} fF')
    for plate in names:
        if mirror(plate) != plate:
            value = couplings.get(frozenset((plate, mirror(plate))), 0.0)
            lines.append(f'coupling {plate}-{mirror(plate)} = {value:.3f} fF')
    for plate in names:
        lines.append(f'wiring {plate} = {wiring(couplings, plate):.3f} fF, '
                     f'{mirror(plate)} = {wiring(couplings, mirror(plate)):.3f} fF')
    return lines


def main():
    parser = argparse.ArgumentParser(description='Mirrored couplings in an extracted netlist, in fF.')
    parser.add_argument('deck', nargs='?', default='build/extracted/core.spice')
    parser.add_argument('--nets', nargs='+', default=['bp', 'vgp', 'ap', 'tp'])
    parser.add_argument('--min', type=float, default=0.0, help='hide pairs whose larger value is below this')
    parser.add_argument('--plates', nargs='*', default=['tp', 'ap'],
                        help='plates whose couplings to each other and to their twins, and wiring, are printed')
    args = parser.parse_args()
    try:
        couplings = read(args.deck)
    except (OSError, ValueError) as error:
        sys.exit(f'coupling: {error}')
    if not couplings:
        sys.exit(f'coupling: no capacitors in {args.deck}')
    rows = compare(couplings, args.nets)
    for p_name, p_value, n_name, n_value, difference in rows:
        if max(p_value, n_value) < args.min:
            continue
        print(f'{p_name:18s} {p_value:8.3f}  {n_name:18s} {n_value:8.3f}  {difference:+8.3f}')
    print(f'worst_difference_ff = {worst_difference(rows, args.min):.3f}')
    for line in plates(couplings, args.plates):
        print(line)


if __name__ == '__main__':
    main()
