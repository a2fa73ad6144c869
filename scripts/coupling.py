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


def mirror(net):
    # hierarchical names such as xota_foldp mirror by their last part
    head, _, tail = net.rpartition('_')
    if tail in MIRROR and head:
        return f'{head}_{MIRROR[tail]}'
    return MIRROR.get(net, net)


def read(path):
    couplings = collections.defaultdict(float)
    with open(path) as deck:
        for line in deck:
            fields = line.split()
            if len(fields) < 4 or not re.match(r'c', fields[0], re.I) or fields[1] == fields[2]:
                continue
            couplings[frozenset(fields[1:3])] += float(fields[3]) * 1e15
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


def main():
    parser = argparse.ArgumentParser(description='Mirrored couplings in an extracted netlist, in fF.')
    parser.add_argument('deck', nargs='?', default='build/extracted/core.spice')
    parser.add_argument('--nets', nargs='+', default=['bp', 'vgp', 'ap', 'tp'])
    parser.add_argument('--min', type=float, default=0.0, help='hide pairs whose larger value is below this')
    args = parser.parse_args()
    try:
        couplings = read(args.deck)
    except (OSError, ValueError) as error:
        sys.exit(f'coupling: {error}')
    if not couplings:
        sys.exit(f'coupling: no capacitors in {args.deck}')
    rows = compare(couplings, args.nets)
    worst = 0.0
    for p_name, p_value, n_name, n_value, difference in rows:
        if max(p_value, n_value) < args.min:
            continue
        print(f'{p_name:18s} {p_value:8.3f}  {n_name:18s} {n_value:8.3f}  {difference:+8.3f}')
        worst = max(worst, abs(difference))
    print(f'worst_difference_ff = {worst:.3f}')


if __name__ == '__main__':
    main()
