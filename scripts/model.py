#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23
LSB = 1.0 / 512
FULL_SCALE = 0.5          # V, differential peak
MIM_DENSITY = 1.5e-15     # F/um2, cap_cmim area term
MIM_MISMATCH = 0.01       # relative sigma of one cap_cmim times the square root of its area in um2
TRANSFER_BOUND = 0.12e-3  # V, the transfer_error row's bound on |mean| + 3 sigma
TRANSFER_TIME = 794e-9    # s, phi2 less the gap and the late edge (gap bench)
LEVEL_CODES = (26, 120, 215, 297, 392, 486)
SINE_POINTS = 4096
SINE_DBFS = -0.5

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'


class FitError(Exception):
    pass


# LOGS

def figures(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise FitError(f'{path}: {error.strerror}')
    values = {}
    for name, value in re.findall(rf'^\s*(\w+)\s*=\s*({NUMBER})\s*$', text, re.M):
        values[name] = float(value)
    return values


def need(values, name, path):
    if name not in values:
        raise FitError(f'{path}: no {name}')
    value = values[name]
    if not math.isfinite(value):
        raise FitError(f'{path}: {name} is not finite')
    return value


# CAPACITORS FROM THE NETLIST
# Each array is summed from its cap_cmim instances by the plates they join, inside the core.

PLATES = {'c_in': ('ap', 'bp'), 'c_dac': ('tp', 'fp'), 'c_out': ('vgp', 'outn')}


def capacitors(netlist):
    try:
        with open(netlist) as file:
            lines = file.read().replace('\n+', ' ').splitlines()
    except OSError as error:
        raise FitError(f'{netlist}: {error.strerror}')
    areas = {name: [] for name in PLATES}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == '.subckt':
            inside = words[1] == 'core'
        elif words[0].lower() == '.ends':
            inside = False
        elif inside and 'cap_cmim' in words:
            size = dict(re.findall(rf'(\w+)=({NUMBER})u', line))
            if 'w' not in size or 'l' not in size:
                raise FitError(f'{netlist}: cap_cmim without w and l: {line.strip()}')
            for name, pair in PLATES.items():
                if tuple(words[1:3]) in (pair, pair[::-1]):
                    areas[name].append(float(size['w']) * float(size['l']))
    for name, units in areas.items():
        if not units:
            raise FitError(f'{netlist}: no cap_cmim between {PLATES[name][0]} and {PLATES[name][1]} in core')
    return areas


# FIT
# Every parameter comes from a block deck run at this corner in the same folder.

def fit(folder, netlist, temperature):
    halving_log = os.path.join(folder, 'fit_halving.log')
    hold_log = os.path.join(folder, 'fit_hold.log')
    transfer_log = os.path.join(folder, 'fit_transfer.log')
    loop_log = os.path.join(folder, 'fit_loop.log')
    noise_log = os.path.join(folder, 'fit_noise.log')
    comparator_log = os.path.join(folder, 'fit_comparator.log')
    halving, hold, transfer = figures(halving_log), figures(hold_log), figures(transfer_log)
    loop, noise, comparator = figures(loop_log), figures(noise_log), figures(comparator_log)

    areas = capacitors(netlist)
    unit = min(min(units) for units in areas.values())
    capacitance = {name: MIM_DENSITY * sum(units) for name, units in areas.items()}

    parameters = {}
    parameters['precharge'] = need(halving, 'precharge', halving_log)
    parameters['share1_ratio'] = need(halving, 'share1_ratio', halving_log)
    step = 1 - need(hold, 'share_ratio', hold_log)
    parameters['step_ratio'] = step
    for share in range(2, 9):
        parameters[f'injection_{share}'] = need(halving, f'ratio{share}', halving_log) / step - 1
    parameters['gain'] = capacitance['c_in'] / capacitance['c_out']
    parameters['loop_gain'] = 10 ** (need(loop, 'loop_dc_db', loop_log) / 20)
    parameters['settling_tau'] = 1 / (2 * math.pi * need(loop, 'ugf_hz', loop_log))
    parameters['transfer_time'] = TRANSFER_TIME
    ota = 1e-3 * need(transfer, 'ota_offset_mv', transfer_log)
    each = 1e-3 * need(transfer, 'transfer_error_mv', transfer_log)
    held = 1e-3 * need(transfer, 'hold_offset_mv', transfer_log)
    parameters['ota_offset'] = ota
    parameters['pedestal'] = each - ota
    parameters['sample_offset'] = held - each
    parameters['comparator_offset'] = 1e-6 * need(comparator, 'comparator_offset_uv', comparator_log)
    parameters['comparator_noise'] = (1e-6 * need(comparator, 'preamp_noise_uv', comparator_log)
                                      / abs(need(comparator, 'preamp_gain', comparator_log)))
    parameters['ota_noise'] = 1e-6 * need(noise, 'ota_noise_uv', noise_log)
    parameters['dac_leakage'] = 1e-12 * need(hold, 'dac_leakage_pa', hold_log)
    parameters['input_leakage'] = 1e-12 * need(hold, 'input_leakage_pa', hold_log)
    parameters.update(capacitance)
    parameters['temperature'] = temperature + 273.15

    # one side's step ratio C_DAC/(C_DAC + C_IN) against the kit's mismatch of its two capacitors,
    # then the mean of two independent sides
    sigma_c_dac = MIM_MISMATCH / math.sqrt(sum(areas['c_dac']))
    sigma_c_in = MIM_MISMATCH / math.sqrt(sum(areas['c_in']))
    ratio_sigma = step * (1 - step) * math.hypot(sigma_c_dac, sigma_c_in) / math.sqrt(2)
    return parameters, {'ratio_sigma': ratio_sigma, 'unit_um2': unit}


def write_parameters(path, parameters, **changes):
    merged = dict(parameters, **changes)
    with open(path, 'w') as file:
        for name, value in merged.items():
            file.write(f'{name} {value:.9e}\n')


# NOISE TERMS, input-referred rms of one event, V
# A differential pair of capacitors takes 2kT/C. The C_OUT reset and the circuit noise on the OTA
# output are referred to the input through C_OUT/C_IN.

def noise_terms(parameters):
    kt = BOLTZMANN * parameters['temperature']
    gain = parameters['gain']
    return {
        'sample': math.sqrt(2 * kt / parameters['c_in']),
        'reset': math.sqrt(2 * kt / parameters['c_out']) / gain,
        'precharge': math.sqrt(2 * kt / parameters['c_dac']),
        'share': math.sqrt(2 * kt / (parameters['c_dac'] + parameters['c_in'])),
        'transfer': math.sqrt(2 * kt / parameters['c_in']),
        'ota': parameters['ota_noise'] / gain,
        'comparator': parameters['comparator_noise'] / gain,
    }


# The sample, the reset, every share and every transfer before the last decision, and the circuit
# noise at that decision; the precharge scales the whole ladder, so it is a gain term left out.
def input_noise(terms):
    return math.sqrt(terms['sample'] ** 2 + terms['reset'] ** 2 + 8 * terms['share'] ** 2
                     + 9 * terms['transfer'] ** 2 + terms['ota'] ** 2 + terms['comparator'] ** 2)


# MODEL RUNS

def compile_model(folder):
    binary = os.path.join(folder, 'model_tb.vvp')
    sources = [os.path.join(ROOT, path) for path in
               ('benches/model_tb.sv', 'rtl/vistrel_model.sv', 'rtl/sequencer.sv')]
    result = subprocess.run(['iverilog', '-g2012', '-o', binary, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f'iverilog failed:\n{result.stderr}')
    return binary


def convert(binary, folder, name, inputs, parameter_path):
    input_path = os.path.join(folder, f'{name}_inputs.txt')
    code_path = os.path.join(folder, f'{name}_codes.txt')
    with open(input_path, 'w') as file:
        for level in inputs:
            file.write(f'{level:.12e}\n')
    result = subprocess.run(['vvp', '-n', binary, f'+inputs={input_path}', f'+codes={code_path}',
                             f'+model_parameters={parameter_path}'], capture_output=True, text=True)
    if result.returncode != 0 or 'conversions' not in result.stdout:
        raise FitError(f'model run {name} failed:\n{result.stdout}{result.stderr}')
    _, codes = sndr.read_codes(code_path)
    if len(codes) != len(inputs):
        raise FitError(f'model run {name}: {len(codes)} codes for {len(inputs)} inputs')
    return codes


def level_inputs():
    return [-FULL_SCALE + (code + 0.5) * LSB for code in LEVEL_CODES]


# SNDR
# The capacitor ratio error and the transfer error are applied at their 3 sigma, each in both
# directions, and the worst of the four runs is the figure.

def run_sndr(folder, parameters, extra, corner):
    binary = compile_model(folder)
    cycles = sndr.largest_prime_below(SINE_POINTS // 4)
    amplitude = FULL_SCALE * 10 ** (SINE_DBFS / 20)
    inputs = sndr.sine_inputs(SINE_POINTS, cycles, amplitude)
    ratio_error = 3 * extra['ratio_sigma'] / parameters['step_ratio']
    runs = {}
    for ratio_sign in (1, -1):
        for transfer_sign in (1, -1):
            name = f'sine_{"p" if ratio_sign > 0 else "n"}{"p" if transfer_sign > 0 else "n"}'
            path = os.path.join(folder, f'{name}.parameters')
            write_parameters(path, parameters, ratio_error=ratio_sign * ratio_error,
                             ota_offset=parameters['ota_offset'] + transfer_sign * TRANSFER_BOUND,
                             noise=1, seed=1)
            codes = convert(binary, folder, name, inputs, path)
            runs[name] = (sndr.sndr_db(codes, cycles), codes)
    worst = min(runs, key=lambda name: runs[name][0])

    # the same worst case without noise, to separate noise from static error
    path = os.path.join(folder, 'sine_static.parameters')
    ratio_sign = 1 if worst[5] == 'p' else -1
    transfer_sign = 1 if worst[6] == 'p' else -1
    write_parameters(path, parameters, ratio_error=ratio_sign * ratio_error,
                     ota_offset=parameters['ota_offset'] + transfer_sign * TRANSFER_BOUND, noise=0)
    static_codes = convert(binary, folder, 'sine_static', inputs, path)

    value, codes = runs[worst]
    sndr.write_codes(os.path.join(folder, 'codes.txt'), codes, corner=corner, fs_hz=50000,
                     points=SINE_POINTS, cycles=cycles, run=worst)
    noisy = noise_power(codes, cycles)
    static = noise_power(static_codes, cycles)
    noise_lsb = math.sqrt(max(noisy - static, 0.0))
    return {
        'sndr_db': value,
        'sndr_static_db': sndr.sndr_db(static_codes, cycles),
        'signal_dbfs': sndr.signal_dbfs(codes, cycles, 512),
        'noise_total_lsb': noise_lsb,
        'ratio_error_3sigma_pct': 100 * ratio_error,
        'transfer_error_3sigma_mv': 1e3 * TRANSFER_BOUND,
        'sine_cycles': cycles,
        'sine_points': SINE_POINTS,
    }


def noise_power(codes, cycles):
    power = sndr.spectrum(codes)
    return power[1:].sum() - power[cycles]


# REPORT

def print_figures(parameters, extra):
    terms = noise_terms(parameters)
    shown = {
        'precharge_v': parameters['precharge'],
        'share1_ratio': parameters['share1_ratio'],
        'step_ratio': parameters['step_ratio'],
        'injection_max_pct': 100 * max(abs(parameters[f'injection_{k}']) for k in range(2, 9)),
        'gain': parameters['gain'],
        'loop_gain_db': 20 * math.log10(parameters['loop_gain']),
        'settling_tau_ns': 1e9 * parameters['settling_tau'],
        'settling_error_lsb': FULL_SCALE * math.exp(-parameters['transfer_time'] / parameters['settling_tau']) / LSB,
        'gain_error_lsb': FULL_SCALE / parameters['loop_gain'] / LSB,
        'ota_offset_mv': 1e3 * parameters['ota_offset'],
        'pedestal_mv': 1e3 * parameters['pedestal'],
        'sample_offset_mv': 1e3 * parameters['sample_offset'],
        'comparator_offset_mv': 1e3 * parameters['comparator_offset'],
        'comparator_noise_uv': 1e6 * parameters['comparator_noise'],
        'ota_noise_uv': 1e6 * parameters['ota_noise'],
        'dac_leakage_pa': 1e12 * parameters['dac_leakage'],
        'input_leakage_pa': 1e12 * parameters['input_leakage'],
        'c_in_pf': 1e12 * parameters['c_in'],
        'c_dac_pf': 1e12 * parameters['c_dac'],
        'c_out_pf': 1e12 * parameters['c_out'],
        'ratio_sigma_pct': 100 * extra['ratio_sigma'] / parameters['step_ratio'],
    }
    for name, value in terms.items():
        shown[f'noise_{name}_lsb'] = value / LSB
    shown['input_noise_uv'] = 1e6 * input_noise(terms)
    shown['input_noise_lsb'] = input_noise(terms) / LSB
    for name, value in shown.items():
        print(f'{name} = {value:.6g}')


def main():
    parser = argparse.ArgumentParser(description='fit the model at one corner and run it')
    parser.add_argument('action', choices=['sndr', 'agree'])
    parser.add_argument('--folder', required=True)
    parser.add_argument('--netlist', required=True)
    parser.add_argument('--temperature', type=float, required=True)
    parser.add_argument('--corner', default='tt')
    parser.add_argument('--codes', help='transistor log that prints code_1 to code_6 (agree)')
    args = parser.parse_args()
    try:
        parameters, extra = fit(args.folder, args.netlist, args.temperature)
        write_parameters(os.path.join(args.folder, 'fitted.parameters'), parameters)
        print_figures(parameters, extra)
        if args.action == 'sndr':
            for name, value in run_sndr(args.folder, parameters, extra, args.corner).items():
                print(f'{name} = {value:.6g}')
        else:
            for name, value in agree(args.folder, parameters, args.codes).items():
                print(f'{name} = {value:.6g}')
    except (FitError, sndr.Garbled, ValueError) as error:
        print(f'error: {error}', file=sys.stderr)
        return 1
    return 0


# AGREEMENT
# The transient is noiseless, so the model converts the six levels with its noise off.

def transistor_codes(path):
    values = figures(path)
    codes = [need(values, f'code_{index}', path) for index in range(1, 7)]
    rising(codes, path)
    return codes


# The six levels rise, so codes that do not rise come from a conversion that did not run.
def rising(codes, source):
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise FitError(f'{source}: codes {codes} do not rise with the levels, so the conversion failed')


def code_difference(model_codes, transistor):
    if len(model_codes) != len(transistor) or not transistor:
        raise FitError('the model and the transistors converted different numbers of levels')
    return max(abs(a - b) for a, b in zip(model_codes, transistor))


def agree(folder, parameters, transistor_log):
    if not transistor_log:
        raise FitError('no transistor log given')
    transistor = transistor_codes(transistor_log)
    binary = compile_model(folder)
    path = os.path.join(folder, 'levels.parameters')
    write_parameters(path, parameters, noise=0)
    model_codes = convert(binary, folder, 'levels', level_inputs(), path)
    rising(model_codes, 'model')
    result = {}
    for index, (model_code, code) in enumerate(zip(model_codes, transistor), 1):
        result[f'model_code_{index}'] = model_code
        result[f'transistor_code_{index}'] = code
    result['code_diff_lsb'] = code_difference(model_codes, transistor)
    return result


if __name__ == '__main__':
    sys.exit(main())
