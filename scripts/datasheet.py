#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import code_error  # noqa: E402
import results  # noqa: E402

SAMPLE_RATE = 50e3  # S/s
FULL_SCALE = 0.5  # V, differential, either side of zero
IDEAL_CODES = (26, 120, 215, 297, 392, 486)
TYPICAL = 'tt'
MISSING = 'not measured in the recorded run'
HELD_NOISE = ('estimate that leaves out the auto-zero\'s held noise and the OTA noise frozen at each transfer, '
              'so it is low')
WITHOUT_HELD = 'model without those terms'

# NETLIST OF EACH BENCH
# signoff's netlist column says "schematic" whenever any block of a bench has no layout, so the
# level is kept here. The converter benches simulate the extracted core with the comparator, bias
# and drivers as schematics and the sequencer in d_cosim (in power, on kit transistor cells).
LEVELS = {
    'convert': 'extracted core',
    'settle': 'extracted core',
    'loop': 'extracted core',
    'startup': 'extracted core',
    'offset': 'extracted core',
    'transfer': 'extracted core',
    'power': 'extracted core',
    'hold': 'extracted core',
    'gap': 'extracted core',
    'halving': 'extracted core',
    'share': 'extracted core',
    'overrange': 'extracted core',
    'headroom': 'schematic',
    'switches': 'schematic',
    'model': 'model',
    'agree': 'model and extracted core',
    'logic': 'RTL with the model',
    'flow': 'sequencer gates',
}

# PORTS OF THE ANALOG TOP AND THE SEQUENCER
ANALOG_PORTS = {
    'vinp': ('in', '0.45 to 0.65 V common mode', 'analog input, positive; sampled in cycles 0 to 3'),
    'vinn': ('in', '0.45 to 0.65 V common mode', 'analog input, negative'),
    'vrefp': ('in', '0.43 V', 'upper reference, precharges C_DAC'),
    'vrefn': ('in', '0.17 V', 'lower reference; VCMI = 0.30 V is made between the two'),
    'ibias': ('in', '1 uA into the pin', 'bias current for the cascode mirrors'),
    'decision': ('out', 'VDD, VSS', 'comparator decision, high when the residue is positive'),
    'decisionb': ('out', 'VDD, VSS', 'complement of decision'),
    'vdd': ('supply', '1.08 to 1.32 V', 'supply, 300 pF of decoupling at the pins'),
    'vss': ('supply', '0 V', 'ground'),
}
REQUEST_SUFFIX = '_r'
SEQUENCER_PORTS = {
    'clk': ('in', '1.25 MHz', 'conversion clock, 25 cycles a conversion'),
    'rst_n': ('in', 'VDD, VSS', 'asynchronous reset, active low; release it away from the rising clock edge'),
    'decision': ('in', 'VDD, VSS', 'from the analog top'),
    'code': ('out', 'VDD, VSS', 'output code, offset binary, loaded at the end of cycle 22'),
    'valid': ('out', 'VDD, VSS', 'high for cycle 23, when code is valid. The first conversion after power-up '
              'is not valid, because the common modes are still settling; codes are valid from the second '
              'conversion on.'),
}


class Missing(Exception):
    pass


# READING THE SOURCES

def last_run(name, build):
    with tempfile.TemporaryDirectory() as folder:
        path = results.make_record(name, build, os.path.join(folder, 'record.txt'))
        record = results.read_record(path)
    record['source'] = f'the last run in `{build}/{name}`, not recorded'
    record['origin'] = f'{build}/{name}'
    return record


def recorded(path):
    record = results.read_record(path)
    record['source'] = f'the recorded run `{path}`'
    record['origin'] = path
    return record


def pick_source(name, mode, build, path):
    if mode == 'run' or mode == 'auto' and os.path.isfile(os.path.join(build, name, 'report.json')):
        return last_run(name, build)
    return recorded(path)


def load_config(path):
    with open(path, 'rb') as stream:
        config = tomllib.load(stream)
    rows, corners = [], []
    for part in ([config['include']] if 'include' in config else []):
        with open(part, 'rb') as stream:
            included = tomllib.load(stream)
        rows += included.get('spec', [])
        corners += included.get('corner', [])
    rows += config.get('spec', [])
    corners += config.get('corner', [])
    if not rows or not corners:
        raise results.Garbled(f'{path}: no [[spec]] row or no [[corner]]')
    for row in rows:
        bench = row['figure'].split('.')[0]
        if bench not in LEVELS:
            raise results.Garbled(f'{path}: row {row["name"]} reads bench {bench}, which has no netlist level here')
    return rows, corners


def read_ports(spice, rtl):
    with open(spice) as stream:
        text = re.sub(r'\n\+', ' ', stream.read())
    subckt = re.search(r'^\.subckt\s+vistrel\s+(.*)$', text, flags=re.M | re.I)
    if not subckt:
        raise results.Garbled(f'{spice}: no .subckt vistrel line')
    analog = subckt[1].lower().split()
    with open(rtl) as stream:
        module = re.search(r'module\s+sequencer\s*\((.*?)\);', stream.read(), flags=re.S)
    if not module:
        raise results.Garbled(f'{rtl}: no module sequencer port list')
    body = re.sub(r'//[^\n]*', '', module[1])
    sequencer = []
    for direction, width, name in re.findall(r'(input|output)\s+logic\s*(\[[^\]]*\])?\s*(\w+)', body):
        sequencer.append((name, direction, width))

    # every request of the sequencer reaches the analog top, and every other port is described
    requests = [name for name in analog if name.endswith(REQUEST_SUFFIX)]
    phases = [name for name, direction, _ in sequencer if direction == 'output' and name not in SEQUENCER_PORTS]
    if [name[:-len(REQUEST_SUFFIX)] for name in requests] != phases:
        raise results.Garbled(f'the requests of {spice} ({" ".join(requests)}) are not the phases of {rtl}')
    unknown = [name for name in analog if name not in ANALOG_PORTS and name not in requests]
    unknown += [name for name, _, _ in sequencer if name not in SEQUENCER_PORTS and name not in phases]
    if unknown:
        raise results.Garbled(f'no description for the ports {", ".join(unknown)}')
    return analog, requests, sequencer


# FIGURES OF A RECORD

def corner_of(where):
    return results.point_of(where)[0].split(' sample ')[0]


def spread(values):
    """(least, typical values, greatest) of (where, value) pairs, typical at the typical corner."""
    numbers = [number for _, number in values]
    if not numbers:
        raise Missing(MISSING)
    typical = [number for where, number in values if corner_of(where) == TYPICAL]
    return min(numbers), typical, max(numbers)


def figure(record, bench, name):
    """[(where, value)] of a printed figure, in run order."""
    if record['figures'] is None:
        raise Missing(MISSING)
    values = [(where, value) for source, where, printed, value in record['figures'] if (source, printed) == (bench, name)]
    if not values:
        raise Missing(MISSING)
    return values


def row_values(record, name):
    for row in record['rows']:
        if row['name'] == name:
            return row['values']
    raise Missing(MISSING)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def walden(power_w, sndr_db, rate=SAMPLE_RATE):
    return power_w / (2 ** enob(sndr_db) * rate)


def schreier(power_w, sndr_db, rate=SAMPLE_RATE):
    return sndr_db + 10 * math.log10(rate / 2 / power_w)


def full_scale(gain):
    return FULL_SCALE / gain


def code_points(record):
    """{corner: [(ideal, code, error in LSB)]} of the convert bench's six DC levels."""
    lsb = 2 * FULL_SCALE / 512
    found = {}
    for index, ideal in enumerate(IDEAL_CODES, 1):
        for where, code in figure(record, 'convert', f'code_{index}'):
            found.setdefault(corner_of(where), []).append((ideal, code))
    points = {}
    for corner, pairs in found.items():
        if len(pairs) != len(IDEAL_CODES):
            raise results.Garbled(f'{record["path"]}: {len(pairs)} convert codes at {corner}, not {len(IDEAL_CODES)}')
        levels = [(-FULL_SCALE + (ideal + 0.5) * lsb, code) for ideal, code in pairs]
        errors, _, _ = code_error.endpoint_errors(code_error.read_points(
            '\n'.join(f'level_{k} = {level}\ncode_{k} = {code}' for k, (level, code) in enumerate(levels, 1))))
        points[corner] = [(ideal, code, error) for (ideal, code), error in zip(pairs, errors)]
    return points


def core_area(record, layout_python, gds):
    """(area in um2, words on its source)."""
    for bench, _, name, value in record['figures'] or []:
        if (bench, name) == ('run', 'core.area_um2'):
            return value, f'signoff\'s DRC of the drawn core, {run_of(record)}'
    for line in record['summary']:
        match = re.search(r'\bcore\.area_um2=(\S+)', line) if line.startswith('figures:') else None
        if match:
            return float(match[1]), f'signoff\'s DRC of the drawn core, {run_of(record)}'
    if layout_python and os.path.isfile(gds):
        script = ('import sys, klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv[1])\n'
                  'box = layout.top_cell().dbbox()\nprint(box.width(), box.height())')
        done = subprocess.run([layout_python, '-c', script, gds], capture_output=True, text=True)
        if done.returncode == 0:
            width, height = map(float, done.stdout.split())
            return width * height, f'bounding box of `{gds}`, {width:g} x {height:g} um'
    raise results.Garbled(f'no core area in {record["path"]} and no {gds} readable with the klayout module')


# FORMATTING

def number(value, digits=4):
    return f'{value:.{digits}g}'


def run_of(record):
    return f'{record["commit"][:7]}, {record["date"]}'


def typical_cell(typical, digits=4):
    if not typical:
        return 'not run at tt'
    if len(set(typical)) == 1:
        return number(typical[0], digits)
    return f'{number(min(typical), digits)} to {number(max(typical), digits)}'


def corners_cell(values):
    return ', '.join(dict.fromkeys(corner_of(where) for where, _ in values))


def limit_of(row):
    if 'min' in row and 'max' in row:
        text = f'{row["min"]:g} to {row["max"]:g}'
    elif 'min' in row:
        text = f'at least {row["min"]:g}'
    elif 'max' in row:
        text = f'at most {row["max"]:g}'
    else:
        text = 'shown'
    return text + ' (stretch)' * bool(row.get('stretch'))


def table(header, lines):
    out = ['| ' + ' | '.join(header) + ' |', '|' + '---|' * len(header)]
    out += ['| ' + ' | '.join(str(cell).replace('|', '\\|') for cell in line) + ' |' for line in lines]
    return out


# DATASHEET

class Sheet:
    def __init__(self, converter, core, config, ports, area):
        self.converter, self.core, self.area = converter, core, area
        self.rows, self.corners = config
        self.ports = ports
        self.lacking = []

    def lack(self, what):
        if what not in self.lacking:
            self.lacking.append(what)

    def main_line(self, label, unit, level, compute, bench_figure):
        """One line of the main table; compute returns [(where, value)] or raises Missing."""
        try:
            values = compute()
            least, typical, greatest = spread(values)
        except Missing:
            self.lack(bench_figure)
            return [label, '-', MISSING, '-', unit, '-', level, run_of(self.converter)]
        return [label, number(least), typical_cell(typical), number(greatest), unit, corners_cell(values), level,
                run_of(self.converter)]

    def at_typical(self, values, what):
        typical = [value for where, value in values if corner_of(where) == TYPICAL]
        if len(typical) != 1:
            raise Missing(f'{what} has {len(typical)} values at {TYPICAL}')
        return typical[0]

    def main_table(self):
        record = self.converter
        gain = lambda: row_values(record, 'endpoint_gain')  # noqa: E731
        power = lambda: row_values(record, 'power')  # noqa: E731
        sndr = lambda: row_values(record, 'sndr')  # noqa: E731

        def derived(function):
            def compute():
                watts = self.at_typical(power(), 'power') * 1e-6
                return [(where, function(watts, value)) for where, value in sndr() if corner_of(where) == TYPICAL]
            return compute

        lines = [
            self.main_line('Full scale, differential (+/-)', 'V', LEVELS['convert'],
                           lambda: [(where, full_scale(value)) for where, value in gain()], 'convert.endpoint_gain'),
            self.main_line('Gain error, endpoint', '%', LEVELS['convert'],
                           lambda: [(where, (value - 1) * 100) for where, value in gain()], 'convert.endpoint_gain'),
            self.main_line('Offset, input-referred, mean +/- 3 sigma', 'mV', LEVELS['offset'],
                           lambda: row_values(record, 'offset'), 'offset.vos_mv'),
            self.main_line('Offset, endpoint fit of the six DC levels', 'LSB', LEVELS['convert'],
                           lambda: figure(record, 'convert', 'endpoint_offset_lsb'), 'convert.endpoint_offset_lsb'),
            self.main_line('Code error after endpoint offset and gain removal', 'LSB', LEVELS['convert'],
                           lambda: row_values(record, 'code_error'), 'convert.code_error_lsb'),
            self.main_line('Power, total at 1.2 V, 27 C, 50 kS/s', 'uW', LEVELS['power'], power, 'power.total_uw'),
            self.main_line('Power, converter supply', 'uW', LEVELS['power'],
                           lambda: figure(record, 'power', 'converter_uw'), 'power.converter_uw'),
            self.main_line('Power, references', 'uW', LEVELS['power'],
                           lambda: figure(record, 'power', 'reference_uw'), 'power.reference_uw'),
            self.main_line('Power, sequencer', 'uW', LEVELS['power'],
                           lambda: figure(record, 'power', 'sequencer_uw'), 'power.sequencer_uw'),
            self.main_line(f'Input-referred noise, rms, {HELD_NOISE}', 'uV', LEVELS['model'],
                           lambda: figure(record, 'model', 'input_noise_uv'), 'model.input_noise_uv'),
            self.main_line(f'Noise, rms, {HELD_NOISE}', 'LSB', LEVELS['model'],
                           lambda: figure(record, 'model', 'noise_total_lsb'), 'model.noise_total_lsb'),
            self.main_line(f'SNDR, -0.5 dBFS sine, {WITHOUT_HELD}, so high', 'dB', LEVELS['model'], sndr,
                           'model.sndr_db'),
            self.main_line(f'ENOB, (SNDR - 1.76) / 6.02, {WITHOUT_HELD}, so high', 'bit', LEVELS['model'],
                           lambda: [(where, enob(value)) for where, value in sndr()], 'model.sndr_db'),
            self.main_line(f'Walden figure of merit, P / (2^ENOB fs), {WITHOUT_HELD}, so low', 'fJ/step',
                           LEVELS['model'],
                           derived(lambda watts, db: walden(watts, db) * 1e15), 'model.sndr_db'),
            self.main_line(f'Schreier figure of merit, SNDR + 10 log10(fs / 2P), {WITHOUT_HELD}, so high', 'dB',
                           LEVELS['model'],
                           derived(schreier), 'model.sndr_db'),
        ]
        area, words = self.area
        lines.append(['Core area (OTA, CMFB, switches, capacitors)', '-', f'{area:,.0f}', '-', 'um2', '-',
                      'drawn core', words])
        return table(['Figure', 'Min', 'Typical', 'Max', 'Unit', 'Corners', 'Netlist', 'Run'], lines)

    def spec_table(self):
        by_text = {}
        for row in self.converter['rows']:
            by_text.setdefault(row['about'], []).append(row)
        lines = []
        for row in self.rows:
            found = by_text.get(row.get('about', row['name']), [])
            values = found.pop(0)['values'] if found else []
            bench = row['figure'].split('.')[0]
            cells = ['-', MISSING, '-'] if not values else [
                number(min(v for _, v in values)), typical_cell(spread(values)[1]), number(max(v for _, v in values))]
            lines.append([f'`{row["name"]}`', row.get('about', row['name']), *cells, row.get('unit', ''),
                          limit_of(row), LEVELS[bench], run_of(self.converter)])
        stray = [row['about'] for rows in by_text.values() for row in rows]
        if stray:
            raise results.Garbled(f'{self.converter["path"]}: rows that the configuration does not have: {"; ".join(stray)}')
        return table(['Row', 'Measures', 'Min', 'Typical', 'Max', 'Unit', 'Limit', 'Netlist', 'Run'], lines)

    def model_table(self):
        if self.converter['figures'] is None:
            self.lack('the model bench\'s other terms')
            return [f'Every figure of the model bench is {MISSING}.']
        terms = {}
        for bench, where, name, value in self.converter['figures']:
            if bench == 'model':
                terms.setdefault(name, {})[corner_of(where)] = value
        if not terms:
            self.lack('the model bench\'s other terms')
            return [f'Every figure of the model bench is {MISSING}, which has no model bench.']
        corners = [corner['name'] for corner in self.corners]
        lines = [[f'`{name}`', *(number(at[corner]) if corner in at else MISSING for corner in corners)]
                 for name, at in terms.items()]
        return table(['Figure', *corners], lines)

    def port_table(self):
        analog, requests, sequencer = self.ports
        lines = []
        for name in analog:
            if name in requests:
                continue
            direction, level, words = ANALOG_PORTS[name]
            lines.append([name.upper(), 'analog top', direction, level, words])
        lines.append([', '.join(name.upper() for name in requests), 'analog top', 'in', 'VDD, VSS',
                      'phase requests from the sequencer, one a phase (see `doc/switch_phases.rst`)'])
        for name, direction, width in sequencer:
            if name in SEQUENCER_PORTS:
                label = f'{name}{width}'.upper()
                direction, level, words = SEQUENCER_PORTS[name]
                lines.append([label, 'sequencer', direction, level, words])
        lines.append([', '.join(name.upper() for name, direction, _ in sequencer
                                if direction == 'output' and name not in SEQUENCER_PORTS),
                      'sequencer', 'out', 'VDD, VSS', 'phase requests, to the inputs of the same name with suffix _R'])
        return table(['Pin', 'Block', 'Direction', 'Level', 'Function'], lines)

    def corner_table(self):
        lines = [[corner['name'], corner['process'], f'{corner["vdd"]:g}', f'{corner["temp"]:g}',
                  corner.get('res', 'typical'), corner.get('cap', 'typical')] for corner in self.corners]
        return table(['Corner', 'Process', 'VDD (V)', 'Temperature (C)', 'Resistors', 'Capacitors'], lines)


CONDITIONS = [
    ['Supply, VDD', '1.08', '1.2', '1.32', 'V'],
    ['Temperature', '-10', '27', '105', 'C'],
    ['Full scale, differential', '-0.5', '-', '+0.5', 'V'],
    ['Input common mode', '0.45', '0.55', '0.65', 'V'],
    ['VREFP', '-', '0.43', '-', 'V'],
    ['VREFN', '-', '0.17', '-', 'V'],
    ['Reference source resistance, as simulated', '-', '1', '-', 'kohm'],
    ['Bias current into IBIAS', '-', '1', '-', 'uA'],
    ['Clock', '-', '1.25', '-', 'MHz'],
    ['Clock cycles a conversion', '-', '25', '-', ''],
    ['Sample rate', '-', '50', '-', 'kS/s'],
    ['Resolution', '-', '9', '-', 'bit'],
    ['Decoupling at the VDD pins', '300', '-', '-', 'pF'],
]


def write_sheet(sheet, sources, plots, output):
    converter, core = sheet.converter, sheet.core
    lines = [
        f'<!-- Generated by make datasheet (scripts/datasheet.py) from {sources}; edits here are overwritten. -->',
        '# Vistrel datasheet',
        '',
        'Vistrel is a 9-bit, 50 kS/s fully differential SAR ADC for IHP SG13G2 on 1.2 V sg13_lv devices. '
        'Its DAC is a switched-capacitor integrator. For each bit a C_DAC precharged to +/-VREF shares its '
        'charge with an equal C_IN, which halves the step, and a folded-cascode OTA adds or subtracts that '
        'charge on C_OUT by the previous decision. The same integrator samples the input with a gain of 0.5, '
        'so there is no separate sample-and-hold, and the capacitor area does not grow with resolution. '
        'A conversion takes 25 cycles of a 1.25 MHz clock, and the code is valid in cycle 23.',
        '',
        '## Ports and supplies',
        '',
        'The IP is the analog top (`spice/vistrel.spice`) and its sequencer (`rtl/sequencer.sv`). The user '
        'drives CLK and RST_N of the sequencer and reads CODE when VALID is high. The sequencer and the analog '
        'top are joined by the phase requests and DECISION.',
        '',
        *sheet.port_table(),
        '',
        '## Operating conditions',
        '',
        *table(['Parameter', 'Min', 'Typical', 'Max', 'Unit'], CONDITIONS),
        '',
        'The figures below are taken at these corners:',
        '',
        *sheet.corner_table(),
        '',
        '## Main figures',
        '',
        'Min and max are taken over the corners listed, and typical is the tt value (a range where a '
        'mismatch row gives mean minus and plus 3 sigma). "Extracted core" means the core (OTA, CMFB, '
        'switches and capacitors) extracted from its layout, with the comparator, the bias and the drivers '
        'as schematics and the sequencer in d_cosim. The power bench runs the sequencer on kit transistor '
        'cells instead. The noise figures are estimates from .noise and kT/C, because ngspice has no periodic '
        'noise analysis and its devices are silent in transient. fs is 50 kS/s and P is the power at tt.',
        '',
        *sheet.main_table(),
        '',
        '## Specification rows',
        '',
        'Every row of `signoff/vistrel.toml` is listed, the locked rows of `signoff/vistrel.limits.toml` '
        'first, and the status of each row in that run is in the README. The Measures column is the '
        'configuration\'s own text, some of it written before the core was drawn, so where it names a level '
        'the Netlist column holds.',
        '',
        *sheet.spec_table(),
        '',
        '## Model figures',
        '',
        *sheet.model_table(),
        '',
        '## Plots',
        '',
    ]
    for label, caption, path in plots:
        if path:
            lines += [f'![{label}]({os.path.basename(path)})', '', caption, '']
        else:
            lines += [caption, '']
    lines += ['![Drawn core](layout.png)', '',
              'Drawn core (`layout/plot.py`, from `build/layout/core.gds`).', '',
              '## Source of the figures', '',
              f'The converter\'s figures come from {converter["source"]}, made by `signoff run '
              f'{converter["config"]}` at commit {converter["commit"][:7]} on {converter["date"]}, '
              f'which ended with `{converter["verdict"]}`. The core\'s come from {core["source"]}, made at commit '
              f'{core["commit"][:7]} on {core["date"]}.']
    if sheet.lacking:
        missing = ', '.join(f'`{what}`' if '.' in what else what for what in sheet.lacking)
        lines += ['', f'That run lacks these figures, which are shown as {MISSING}: {missing}.']
        if converter['figures'] is None:
            lines += ['', 'Its record was made before records kept every printed figure, so it holds the spec '
                          'rows alone (no power breakdown, codes or model terms).']
    with open(output, 'w') as stream:
        stream.write('\n'.join(lines) + '\n')


# PLOTS

def make_plots(converter, plot_python, folder, work, codes):
    plots = []
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'plots.py')
    if os.path.isfile(codes):
        output = os.path.join(folder, 'spectrum.png')
        done = subprocess.run([plot_python, script, 'spectrum', codes, output], capture_output=True, text=True)
        if done.returncode != 0:
            raise results.Garbled(f'plots.py spectrum failed: {done.stderr.strip()}')
        sndr = re.fullmatch(r'sndr_db = (\S+)', done.stdout.strip())
        if not sndr:
            raise results.Garbled(f'plots.py spectrum printed {done.stdout.strip()!r}, not sndr_db = number')
        plots.append(('Output spectrum', f'Output spectrum of the model\'s sine run at tt, from `{codes}`, which '
                      f'is not part of the sign-off record. The SNDR of these codes is {sndr[1]} dB.', output))
    else:
        plots.append(('Output spectrum', f'The output spectrum of the model\'s sine run is not shown, because '
                      f'`{codes}` does not exist (it is written by `make sndr`).', None))
    try:
        points = code_points(converter)
    except Missing:
        plots.append(('Code error', 'The code error over the six DC levels is not shown, because the run keeps '
                      'no codes of the convert bench.', None))
        return plots
    os.makedirs(work, exist_ok=True)
    table_path = os.path.join(work, 'code_error.csv')
    with open(table_path, 'w', newline='') as stream:
        writer = csv.writer(stream)
        writer.writerow(['corner', 'ideal', 'code', 'error_lsb'])
        for corner, entries in points.items():
            writer.writerows([corner, ideal, f'{code:g}', f'{error:.4f}'] for ideal, code, error in entries)
    output = os.path.join(folder, 'code_error.png')
    done = subprocess.run([plot_python, script, 'codes', table_path, output], capture_output=True, text=True)
    if done.returncode != 0:
        raise results.Garbled(f'plots.py codes failed: {done.stderr.strip()}')
    plots.append(('Code error', f'Code error of the convert bench over its six DC levels after endpoint offset '
                  f'and gain removal, extracted core, run {run_of(converter)}.', output))
    return plots


def main(argv=None):
    parser = argparse.ArgumentParser(description='Datasheet from the last sign-off run or its record.')
    parser.add_argument('-o', '--output', default='doc/datasheet.md')
    parser.add_argument('--from', dest='mode', choices=('auto', 'run', 'record'), default='auto',
                        help='auto: the last run where build/signoff/NAME/report.json exists, else the record')
    parser.add_argument('--build', default='build/signoff')
    parser.add_argument('--record', default='doc/runs/signoff-vistrel.txt')
    parser.add_argument('--core-record', default='doc/runs/signoff-core.txt')
    parser.add_argument('--config', default='signoff/vistrel.toml')
    parser.add_argument('--spice', default='spice/vistrel.spice')
    parser.add_argument('--rtl', default='rtl/sequencer.sv')
    parser.add_argument('--gds', default='build/layout/core.gds')
    parser.add_argument('--layout-python', default=os.environ.get('PYTHON_EXE', ''))
    parser.add_argument('--plot-python', default='/usr/bin/python3')
    parser.add_argument('--codes', default='build/sndr/tt/codes.txt')
    parser.add_argument('--work', default='build/datasheet')
    args = parser.parse_args(argv)
    try:
        converter = pick_source('vistrel', args.mode, args.build, args.record)
        core = pick_source('core', args.mode, args.build, args.core_record)
        sheet = Sheet(converter, core, load_config(args.config), read_ports(args.spice, args.rtl),
                      core_area(core, args.layout_python, args.gds))
        os.makedirs(os.path.dirname(args.output) or '.', exist_ok=True)
        plots = make_plots(converter, args.plot_python, os.path.dirname(args.output) or '.', args.work, args.codes)
        sources = ' and '.join(dict.fromkeys(record['origin'] for record in (converter, core)))
        write_sheet(sheet, sources, plots, args.output)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError, results.Garbled, code_error.BadRun,
            subprocess.CalledProcessError) as error:
        sys.exit(f'datasheet: {error}')
    print(f'datasheet: {args.output} from {converter["source"]} and {core["source"]}')
    for what in sheet.lacking:
        print(f'datasheet: {what} {MISSING}')


if __name__ == '__main__':
    main()
