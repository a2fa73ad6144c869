#!/usr/bin/env python3
import argparse
import csv
import datetime
import hashlib
import io
import json
import os
import re
import subprocess
import sys

BEGIN = '<!-- results: begin -->'
END = '<!-- results: end -->'
TABLE_HEADER = '| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |'
VALUES_HEADER = ['row', 'where', 'value', 'unit', 'netlist']
FIGURES_HEADER = ['bench', 'where', 'figure', 'value']
SECTIONS = ('summary', 'spec table', 'spec values')
FIGURES = 'figures'
PRINTED = re.compile(r'\s*([A-Za-z_]\w*)\s*=\s*(\S+)')
LOGS = ('run.log', 'post.log', 'command.log')
CHECK_LINE = re.compile(r'(PASS|FAIL|OPEN|ERROR|N/A)\s+(\S+)\s')
VERDICT_LINE = re.compile(r'SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR) (\S+?):? ')
FIRST_LINE = re.compile(r'signoff \S+: (\S+) \(')


class Garbled(Exception):
    pass


# RECORD FROM THE LAST RUN

def git(*args):
    return subprocess.run(['git', *args], capture_output=True, text=True, check=True).stdout


def committed_hash(commit, path):
    try:
        blob = subprocess.run(['git', 'show', f'{commit}:{path}'], capture_output=True, check=True).stdout
    except subprocess.CalledProcessError:
        return None
    return hashlib.sha256(blob).hexdigest()


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r'(\d+)', text)]


def printed_figures(path):
    figures = {}
    with open(path, errors='replace') as stream:
        for line in stream:
            match = PRINTED.match(line)
            if not match:
                continue
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                raise Garbled(f'{path}: {match[1]} is printed as {match[2]!r}, not a number')
    return figures


def run_figures(folder, report):
    """(bench, where, figure, value) of every figure that each bench printed at each point of the run."""
    if not isinstance(report.get('figures'), dict):
        raise Garbled(f'{folder}/report.json holds no figures')
    rows = []
    for figure, value in report['figures'].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise Garbled(f'{folder}/report.json: figure {figure} is {value!r}, not a number')
        rows.append(('run', '', figure, value))

    spec = os.path.join(folder, 'spec')
    benches = sorted(entry for entry in os.listdir(spec) if os.path.isdir(os.path.join(spec, entry)))
    if not benches:
        raise Garbled(f'{spec} holds no bench runs')
    for bench in benches:
        points = sorted(os.listdir(os.path.join(spec, bench)), key=natural)
        for point in points:
            logs = [os.path.join(spec, bench, point, log) for log in LOGS]
            logs = [log for log in logs if os.path.isfile(log)]
            if not logs:
                raise Garbled(f'{spec}/{bench}/{point} holds no run.log, post.log or command.log')
            figures = {}
            for log in logs:
                figures.update(printed_figures(log))
            if not figures:
                raise Garbled(f'{spec}/{bench}/{point}: no line "name = number" in {", ".join(map(os.path.basename, logs))}')
            where = re.sub(r'_sample_(\d+)$', r' sample \1', point)
            rows.extend((bench, where, figure, value) for figure, value in figures.items())
    return rows


def make_record(name, build, output):
    folder = os.path.join(build, name)
    report_path = os.path.join(folder, 'report.json')
    summary_path = os.path.join(build, f'{name}.out')
    with open(report_path) as stream:
        report = json.load(stream)
    with open(summary_path) as stream:
        summary = stream.read()
    with open(os.path.join(folder, 'spec', 'table.md')) as stream:
        table = stream.read()
    with open(os.path.join(folder, 'spec', 'values.csv')) as stream:
        values = stream.read()

    # the printed summary must be the run that wrote report.json
    verdicts = [m.group(1) for m in map(VERDICT_LINE.match, summary.splitlines()) if m]
    if report.get('name') != name or verdicts != [report.get('verdict')]:
        raise Garbled(f'{summary_path} does not end with the verdict of {report_path}')

    # every tracked input must be as committed, so that the record names the commit it ran on
    commit = git('rev-parse', 'HEAD').strip()
    tracked = set(git('ls-files').split())
    differ = []
    for path, digest in report.get('inputs', {}).items():
        path = os.path.normpath(path)
        if path in tracked and committed_hash(commit, path) != digest:
            differ.append(path)
    if differ:
        raise Garbled(f'the run read files that differ from commit {commit[:7]}: {" ".join(sorted(differ))}')

    figures = io.StringIO()
    writer = csv.writer(figures, lineterminator='\n')
    writer.writerow(FIGURES_HEADER)
    writer.writerows((bench, where, figure, f'{value:.10g}') for bench, where, figure, value in run_figures(folder, report))

    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(report_path), datetime.timezone.utc)
    lines = [
        f'# Sign-off record of signoff/{name}.toml',
        f'commit: {commit}',
        f'date: {stamp:%Y-%m-%dT%H:%MZ}',
        f'config: signoff/{name}.toml',
        '',
        '## summary',
        summary.rstrip('\n'),
        '',
        '## spec table',
        table.rstrip('\n'),
        '',
        '## spec values',
        values.rstrip('\n'),
        '',
        f'## {FIGURES}',
        figures.getvalue().rstrip('\n'),
    ]
    with open(output, 'w') as stream:
        stream.write('\n'.join(lines) + '\n')
    return output


# READING A RECORD

def split_cells(line):
    if not (line.startswith('| ') and line.endswith(' |')):
        raise Garbled(f'not a table line: {line!r}')
    cells = re.split(r'(?<!\\) \| ', line[2:-2])
    return [cell.replace('\\|', '|').strip() for cell in cells]


def read_record(path):
    with open(path) as stream:
        text = stream.read()
    head, *parts = re.split(r'^## (.+)\n', text, flags=re.M)
    sections = dict(zip(parts[0::2], parts[1::2]))
    if tuple(sections) not in (SECTIONS, (*SECTIONS, FIGURES)):
        raise Garbled(f'{path}: sections are {", ".join(sections) or "none"}, not {", ".join(SECTIONS)} '
                      f'and optionally {FIGURES}')

    fields = dict(re.findall(r'^(commit|date|config): (.+)$', head, flags=re.M))
    if set(fields) != {'commit', 'date', 'config'}:
        raise Garbled(f'{path}: the head needs commit, date and config')
    if not re.fullmatch(r'[0-9a-f]{40}', fields['commit']):
        raise Garbled(f'{path}: commit {fields["commit"]!r} is not a full hash')
    try:
        datetime.datetime.strptime(fields['date'], '%Y-%m-%dT%H:%MZ')
    except ValueError:
        raise Garbled(f'{path}: date {fields["date"]!r} is not YYYY-MM-DDTHH:MMZ')

    summary = sections['summary'].strip('\n').splitlines()
    first = FIRST_LINE.match(summary[0]) if summary else None
    verdict = VERDICT_LINE.match(summary[-1]) if summary else None
    if not first or not verdict or first.group(1) != verdict.group(2):
        raise Garbled(f'{path}: the summary must open with the signoff line and end with one verdict')
    checks = [m.groups() for m in map(CHECK_LINE.match, summary) if m]
    if not checks:
        raise Garbled(f'{path}: the summary lists no check')

    table = sections['spec table'].strip('\n').splitlines()
    if len(table) < 3 or table[0] != TABLE_HEADER or not re.fullmatch(r'(\|---)+\|', table[1]):
        raise Garbled(f'{path}: the spec table has no header or no row')
    rows = []
    for line in table[2:]:
        cells = split_cells(line)
        if len(cells) != 8:
            raise Garbled(f'{path}: {len(cells)} cells in {line!r}')
        rows.append(dict(zip(('about', 'limit', 'worst', 'unit', 'where', 'least', 'greatest', 'status'), cells)))

    reader = csv.reader(io.StringIO(sections['spec values'].strip('\n')))
    if next(reader, None) != VALUES_HEADER:
        raise Garbled(f'{path}: the spec values have no header')
    groups = []
    for entry in reader:
        if len(entry) != 5:
            raise Garbled(f'{path}: {entry!r} is not row, where, value, unit, netlist')
        name, where, value, unit, netlist = entry
        try:
            number = float(value)
        except ValueError:
            raise Garbled(f'{path}: value {value!r} of {name} is not a number')
        if not groups or groups[-1]['name'] != name:
            groups.append({'name': name, 'unit': unit, 'netlist': netlist, 'values': []})
        groups[-1]['values'].append((where, number))

    # Rows and values come in the same order, and a row that was not measured has no values. Each
    # measured row takes the next group, which must agree with its least and greatest.
    pending = list(groups)
    for row in rows:
        row['name'], row['values'], row['netlist'] = None, [], ''
        if not row['worst']:
            continue
        if not pending:
            raise Garbled(f'{path}: no values for the row {row["about"]!r}')
        group = pending.pop(0)
        numbers = [number for _, number in group['values']]
        if (group['unit'], f'{min(numbers):.5g}', f'{max(numbers):.5g}') != (row['unit'], row['least'], row['greatest']):
            raise Garbled(f'{path}: the values of {group["name"]} do not match the row {row["about"]!r}')
        row.update(name=group['name'], values=group['values'], netlist=group['netlist'])
    if pending:
        raise Garbled(f'{path}: values of {", ".join(g["name"] for g in pending)} belong to no row')

    # Records made before the figures section was kept have figures None.
    figures = None
    if FIGURES in sections:
        figures = read_figures(path, sections[FIGURES])
    return {'path': path, 'checks': checks, 'verdict': summary[-1], 'rows': rows, 'figures': figures,
            'summary': summary, **fields}


def read_figures(path, text):
    reader = csv.reader(io.StringIO(text.strip('\n')))
    if next(reader, None) != FIGURES_HEADER:
        raise Garbled(f'{path}: the figures have no header')
    figures = []
    for entry in reader:
        if len(entry) != 4 or not entry[0] or not entry[2]:
            raise Garbled(f'{path}: {entry!r} is not bench, where, figure, value')
        bench, where, figure, value = entry
        try:
            number = float(value)
        except ValueError:
            raise Garbled(f'{path}: figure {bench}.{figure} at {where or "the run"} is {value!r}, not a number')
        figures.append((bench, where, figure, number))
    if not figures:
        raise Garbled(f'{path}: the figures section is empty')
    return figures


# README TABLE

def point_of(where):
    point, _, statistic = where.partition(', ')
    return point, statistic


def cell(values, unit):
    numbers = [number for _, number in values]
    statistics = sorted({statistic for _, statistic in (point_of(where) for where, _ in values) if statistic})
    text = f'{min(numbers):.4g}' if len(set(numbers)) == 1 else f'{min(numbers):.4g} to {max(numbers):.4g}'
    text += f' {unit}' if unit else ''
    return text + ''.join(f' ({statistic})' for statistic in statistics)


def results_table(record, path_shown):
    points = []
    for row in record['rows']:
        for where, _ in row['values']:
            point = point_of(where)[0]
            if point not in points:
                points.append(point)
    lines = ['| Row | Limit | ' + ' | '.join(points) + ' | Netlist | Status |',
             '|---|---|' + '---|' * len(points) + '---|---|']
    for row in record['rows']:
        label = row['about'] + (f' (`{row["name"]}`)' if row['name'] else '')
        at = {}
        for where, number in row['values']:
            at.setdefault(point_of(where)[0], []).append((where, number))
        cells = [cell(at[point], row['unit']) if point in at else '' for point in points]
        lines.append('| ' + ' | '.join([label.replace('|', '\\|'), row['limit'], *cells, row['netlist'],
                                        row['status']]) + ' |')
    checks = ', '.join(f'{name} {status}' for status, name in record['checks'])
    note = (f'This table is generated by `make results` (`scripts/results.py`) from `{path_shown}`, the record '
            f'of `signoff run {record["config"]}` at commit {record["commit"][:7]} on {record["date"]}. '
            f'Checks: {checks}. Verdict: {record["verdict"]}. The netlist column is signoff\'s own word: '
            f'schematic where a block of the bench has no layout, layout or configured otherwise.')
    return '\n'.join([BEGIN, note, '', *lines, END])


def write_readme(readme, table):
    with open(readme) as stream:
        text = stream.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise Garbled(f'{readme} needs one {BEGIN} line and one {END} line after it')
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    with open(readme, 'w') as stream:
        stream.write(text[:start] + table + text[stop:])


def main(argv=None):
    parser = argparse.ArgumentParser(description='Sign-off records and the README results table.')
    commands = parser.add_subparsers(dest='command', required=True)
    record = commands.add_parser('record', help='save a record of the last signoff run of a configuration')
    record.add_argument('name', help='configuration name, as in signoff/NAME.toml')
    record.add_argument('-o', '--output', required=True)
    record.add_argument('--build', default='build/signoff')
    table = commands.add_parser('table', help='write the results table of a record into the README')
    table.add_argument('record')
    table.add_argument('--readme', default='README.md')
    table.add_argument('--print', action='store_true', help='print the table instead')
    args = parser.parse_args(argv)
    try:
        if args.command == 'record':
            print(f'results: recorded {make_record(args.name, args.build, args.output)}')
        else:
            text = results_table(read_record(args.record), args.record)
            if args.print:
                print(text)
            else:
                write_readme(args.readme, text)
                print(f'results: {args.readme} table from {args.record}')
    except (OSError, ValueError, KeyError, Garbled, subprocess.CalledProcessError) as error:
        sys.exit(f'results: {error}')


if __name__ == '__main__':
    main()
