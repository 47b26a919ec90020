import argparse
import math
import os
import sys

import numpy as np

from measure import fit, network, rawfile, spice
from measure.spectrum import fundamental

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
CENTRE = 28e9
SWEEP = "lin 139 1e9 70e9"
# The passives are read at 28 GHz alone. An .sp of nine ports costs ngspice about a second
# a point, so their deck sweeps three points around it.
PASSIVE_SWEEP = "lin 3 27.5e9 28.5e9"
MATCH_BAND = (24e9, 32e9)       # input and output fits
NODE_BAND = (20e9, 50e9)        # interstage fits, passband to zero
PASSBAND = (26.5e9, 29.5e9)
MODES = (("hg", 0.0, 0), ("lg", 1.2, 1))    # name, low_gain pin in V, model parameter
OSDI = "build/model/lna.osdi"

# Tone levels in dBm of available power and drives in V
STAGE1_LEVELS = (-40, -20, -16, -13, -10)
STAGE2_DRIVES = (2e-3, 30e-3, 50e-3, 70e-3, 100e-3)
TRAN = "tran 1p 5n 0 1p"
TRAN_PERIODS = 28               # the last nanosecond
TONES = (28.00e9, 28.01e9)
# From -40 to -34 dBm the high-gain products rose 5.3 and 16.3 dB at fast_cold, where the gain is
# 26.8 dB, so the high-gain pair sits 6 dB lower, inside the 1:3 range.
TWO_TONE_LEVELS = {"hg": (-46, -40), "lg": (-30, -24)}
TWO_TONE_TRAN = "tran 1p 110n 0 1p"
TWO_TONE_WINDOW = (10e-9, 110e-9)
IM3_SLOPE_SLACK_DB = 1.5
STEP_TRAN = "tran 1p 20n 0 1p"
STEP_WINDOW = (15e-9, 20e-9)    # the model's impulse response must have died away here
SETTLE_RATIO = 1e-3             # largest output there, relative to the response's peak
FIT_ERROR = 0.1                 # largest error of a linear fit, relative to the fitted impedance
TANH_RMS_DB = 1.0               # largest rms error of a tanh fit
# The interstage is resonant at 28 GHz, where 5 % more n1 capacitance moves S21 by about 0.3 dB.
# Holding its fit to 5 % keeps that part of the model's error well inside model_agreement's 1 dB.
INTERSTAGE_FIT_ERROR = 0.05
SWEEPS = 30                     # rounds of the block fits, each using the others' last values
SETTLED = 1e-5                  # largest change of the model's admittances at 28 GHz in the last round
REACH = 1e6                     # a fitted element stays within this factor of its start
LAG_SLACK_DEG = 1.0             # phase of a stage left over once its lag is fitted
# Every coupling is rolled off by a pole at 100 GHz. Without it the s X_c terms of the loop
# through vss2 grew without bound and the fitted model oscillated near 180 GHz in transients.
TAU_COUPLING = 1 / (2 * np.pi * 100e9)

# Ports of the cut blocks: the pair is taken off n1 and n2, Ct off Q4's base, and the core's
# vss2 gets a port beside its strap, so its couplings are seen directly. A port on vcc as well
# kept ngspice in the operating point for over five minutes, so vcc is left to the model's fits.
PORTS = ("rfin", "rfout", "n1", "n2", "b4", "p1", "p2", "vss2")
BLOCKING = 1e-6                 # series capacitor of each cut port
MOUNT_PORTS = ("vcc", "vss", "vss2")


class ModelError(Exception):
    pass


# NETLISTS

def find_instance(lines, model, nodes):
    """The one X line of a model between exactly these nodes, in any order."""
    found = [line for line in lines if line[0] in "xX" and spice.instance(line)[2].lower() == model
             and sorted(node.lower() for node in spice.instance(line)[1]) == sorted(nodes)]
    if len(found) != 1:
        raise ModelError(f"{len(found)} {model} instances between {' and '.join(nodes)}, one expected")
    return found[0]


def renamed(line, name, nodes):
    _, _, model, parameters = spice.instance(line)
    return " ".join([name, *nodes, model, *parameters])


def cut_core(ports, body):
    """The extracted core with Ct taken out and Q4's base b4 made a port."""
    tap = find_instance(body, "cap_cmim", ("b4", "n2"))
    kept = [line for line in body if line is not tap]
    return "\n".join([f".subckt lna_core_cut {' '.join(ports)} b4", *kept, ".ends lna_core_cut", ""]), tap


def cut_wrapper(body):
    """The body of lna.sp with the pair off n1 and n2 and the cut core in place."""
    lines = []
    for line in body:
        if line[0] in "xX":
            name, nodes, model, parameters = spice.instance(line)
            if model.lower() == "coupled_coils":
                nodes = [{"n1": "p1", "n2": "p2"}.get(node.lower(), node) for node in nodes]
            elif model.lower() == "lna_core":
                model, nodes = "lna_core_cut", nodes + ["b4"]
            line = " ".join([name, *nodes, model, *parameters])
        lines.append(line)
    return lines


# DECKS

class Decks:
    def __init__(self, root, directory, header, netlist):
        self.root = root
        self.directory = directory
        self.header = header
        self.netlist = netlist
        with open(netlist) as handle:
            core_ports, core_body = spice.subckt(handle.read(), "lna_core", netlist)
        with open(os.path.join(root, "circuits", "lna.sp")) as handle:
            _, self.wrapper_lines = spice.subckt(handle.read(), "lna", "circuits/lna.sp")
        core_text, self.tap_line = cut_core(core_ports, core_body)
        self.cut_path = os.path.join(directory, "cut.spice")
        with open(self.cut_path, "w") as handle:
            handle.write(core_text)
        self.cut_lines = cut_wrapper(self.wrapper_lines)
        self.output_cap_line = find_instance(core_body, "cap_cmim", ("c5", "out"))
        self.tie_line = find_instance(core_body, "cap_cmim", ("vss", "vss2"))

    def path(self, *parts):
        return os.path.join(self.root, *parts)

    def includes(self, cells=True):
        lines = [f".include {self.header}"]
        if cells:
            lines += [f".include {self.netlist}", f".include {self.cut_path}"]
        return lines + [f".include {self.path('circuits', 'coil.sp')}",
                        f".include {self.path('circuits', 'coupled_coils.sp')}"]

    def biased(self, mode_volts=0.0):
        return [f".param mode={mode_volts} mount=1",
                f".include {self.path('benches', 'supply.sp')}",
                f".include {self.path('benches', 'mounting.sp')}",
                *self.cut_lines,
                "lfeed n1 ret_coil 1u"]

    def write(self, name, title, lines, control):
        return write_deck(self.directory, name, title, lines, control)


def write_deck(directory, name, title, lines, control):
    path = os.path.join(directory, name)
    with open(path, "w") as handle:
        handle.write("\n".join([title, *lines, ".control", "set num_threads=1", *control, ".endc", ".end", ""]))
    return path


def short(node, index):
    return [f"cb{index} {node} t{index} {BLOCKING:g}", f"vs{index} t{index} 0 0"]


def port(node, number):
    return [f"cb{number} {node} t{number} {BLOCKING:g}",
            f"vp{number} t{number} 0 dc 0 ac 0 portnum {number} z0 {Z0:g}"]


def s_vectors(count):
    return " ".join(f"s_{row}_{column}" for row in range(1, count + 1) for column in range(1, count + 1))


def stages_deck(decks):
    lines = decks.includes() + decks.biased()
    lines += [f"vp1 rfin 0 dc 0 ac 1 portnum 1 z0 {Z0:g}", f"vp2 rfout 0 dc 0 ac 0 portnum 2 z0 {Z0:g}"]
    for number, node in enumerate(PORTS[2:], start=3):
        lines += port(node, number)
    control = []
    for name, volts, _ in MODES:
        control += [f"alterparam mode={volts}", "reset", f"sp {SWEEP}",
                    f"write stages_{name}.raw {s_vectors(len(PORTS))}"]
    return decks.write("stages.sp", "Model blocks: both stages and the interstage nodes, cut apart", lines, control)


def passives_deck(decks):
    pairs = [line for line in decks.wrapper_lines if line[0] in "xX" and spice.instance(line)[2].lower() == "coupled_coils"]
    if len(pairs) != 1:
        raise ModelError(f"{len(pairs)} coupled_coils instances in circuits/lna.sp, one expected")
    pair = pairs[0]
    output_coil = find_instance(decks.wrapper_lines, "coil", ("c5", "vout"))
    lines = decks.includes(cells=False) + [
        renamed(pair, "xpair", ["0", "q1", "q2"]),
        renamed(output_coil, "xlout", ["q3", "0"]),
        renamed(decks.tap_line, "xct", ["q4", "0"]),
        renamed(decks.output_cap_line, "xcout", ["q5", "0"]),
        renamed(decks.tie_line, "xcgg", ["q6", "0"]),
        ".param mount=1", f".include {decks.path('benches', 'mounting.sp')}", "vfeed supply 0 0",
    ]
    nodes = [f"q{number}" for number in range(1, 7)] + list(MOUNT_PORTS)
    for number, node in enumerate(nodes, start=1):
        lines.append(f"vp{number} {node} 0 dc 0 ac {1 if number == 1 else 0} portnum {number} z0 {Z0:g}")
    control = [f"sp {PASSIVE_SWEEP}", f"write passives.raw {s_vectors(len(nodes))}"]
    return decks.write("passives.sp",
                       "Model blocks: the coil pair, the output coil, Ct, Cout, Cgg and the mounting alone",
                       lines, control)


def stage1_noise_deck(decks):
    lines = decks.includes() + decks.biased() + [
        "vin rfemf 0 dc 0 ac 1", f"rsource rfemf rfin {Z0:g} noisy=0", f"rload rfout 0 {Z0:g} noisy=0",
        "cb3 n1 t3 1u", "vsh t3 0 0", "hsense sense 0 vsh 1",
        *short("n2", 4), *short("b4", 5)]
    control = ["noise v(sense) vin lin 9 24e9 32e9", "setplot noise1", "write stage1_noise.raw all"]
    return decks.write("stage1_noise.sp", "Model blocks: stage 1 noise into a short at n1", lines, control)


def stage2_noise_deck(decks):
    lines = decks.includes() + decks.biased() + [
        f"rsource rfin 0 {Z0:g} noisy=0", f"rload rfout 0 {Z0:g} noisy=0",
        "vin t5 0 dc 0 ac 1", "cb5 t5 b4 1u", *short("n1", 3), *short("n2", 4)]
    control = ["noise v(rfout) vin lin 9 24e9 32e9", "setplot noise1", "write stage2_noise.raw all"]
    return decks.write("stage2_noise.sp", "Model blocks: stage 2 noise from an ideal drive at Q4's base", lines, control)


def stage1_tran_deck(decks):
    lines = decks.includes() + [".param amp=1m"] + decks.biased() + [
        f"vin rfemf 0 dc 0 sin(0 {{amp}} {CENTRE:g})", f"rsource rfemf rfin {Z0:g}", f"rload rfout 0 {Z0:g}",
        "cb3 n1 t3 1u", "vsh t3 0 0", *short("n2", 4)]
    control = ["let index = 0", f"foreach level {' '.join(str(level) for level in STAGE1_LEVELS)}",
               "let amplitude = sqrt(0.4*10^($level/10))", "alterparam amp=$&amplitude", "reset", TRAN,
               "write stage1_tran_{$&index}.raw v(rfemf) i(vsh)", "let index = index + 1", "end"]
    return decks.write("stage1_tran.sp", "Model blocks: stage 1 compression into a short at n1", lines, control)


def stage2_tran_deck(decks):
    lines = decks.includes() + [".param amp=1m"] + decks.biased() + [
        f"vdrive t5 0 dc 0 sin(0 {{amp}} {CENTRE:g})", "cb5 t5 b4 1u",
        f"rsource rfin 0 {Z0:g}", f"rload rfout 0 {Z0:g}", *short("n1", 3), *short("n2", 4)]
    control = ["let index = 0", f"foreach amplitude {' '.join(f'{drive:g}' for drive in STAGE2_DRIVES)}",
               "alterparam amp=$amplitude", "reset", TRAN,
               "write stage2_tran_{$&index}.raw v(t5) v(rfout)", "let index = index + 1", "end"]
    return decks.write("stage2_tran.sp", "Model blocks: stage 2 compression from an ideal drive at Q4's base",
                       lines, control)


def chain_deck(decks):
    lines = decks.includes() + [
        f".include {decks.path('circuits', 'lna.sp')}", ".param mode=0 mount=1",
        f".include {decks.path('benches', 'supply.sp')}", f".include {decks.path('benches', 'mounting.sp')}",
        f"vp1 rfin 0 dc 0 ac 1 portnum 1 z0 {Z0:g}", f"vp2 rfout 0 dc 0 ac 0 portnum 2 z0 {Z0:g}",
        "xdut rfin rfout vcc vss vss2 vss_le1 vss_le2 iref1 iref2 low_gain lna"]
    control = []
    for name, volts, _ in MODES:
        control += [f"alterparam mode={volts}", "reset", f"sp {SWEEP}", f"write chain_{name}.raw {s_vectors(2)}"]
    return decks.write("chain.sp", "Model comparison: the whole LNA in transistors", lines, control)


def model_card(name, parameters):
    words = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} lna_model {words}"


def model_decks(decks, osdi, cards):
    paths = []
    for name, _, _ in MODES:
        lines = [f".include {decks.header}", cards[name], f"nlna rfin rfout 0 {name}",
                 f"vp1 rfin 0 dc 0 ac 1 portnum 1 z0 {Z0:g}", f"vp2 rfout 0 dc 0 ac 0 portnum 2 z0 {Z0:g}"]
        control = [f"pre_osdi {osdi}", f"sp {SWEEP}", f"write model_{name}.raw {s_vectors(2)}"]
        paths.append(decks.write(f"model_{name}.sp", "Model S-parameters", lines, control))

        paths.append(tones_deck(decks.directory, decks.header, osdi, cards[name], name, TWO_TONE_LEVELS[name]))

        lines = [f".include {decks.header}", cards[name], f"nlna rfin rfout 0 {name}",
                 "vin rfemf 0 dc 0 pulse(0 1m 0 1p 1p 1p 1)", f"rsource rfemf rfin {Z0:g}", f"rload rfout 0 {Z0:g}"]
        control = [f"pre_osdi {osdi}", STEP_TRAN, f"write model_{name}_step.raw v(rfout)"]
        paths.append(decks.write(f"model_{name}_step.sp", "Model impulse response", lines, control))

    lines = [f".include {decks.header}", cards["hg"], "nlna rfin rfout 0 hg",
             "vin rfemf 0 dc 0 ac 1", f"rsource rfemf rfin {Z0:g} noisy=0", f"rload rfout 0 {Z0:g} noisy=0"]
    control = [f"pre_osdi {osdi}", "noise v(rfout) vin lin 9 24e9 32e9", "setplot noise1",
               "write model_noise.raw all"]
    paths.append(decks.write("model_noise.sp", "Model noise figure in high gain", lines, control))
    return paths


def tones_deck(directory, header, osdi, card, name, levels):
    """Two tones of equal available power at each level in dBm, raw files NAME_tones_INDEX.raw."""
    lines = [f".include {header}", card, ".param amp=1m", f"nlna rfin rfout 0 {name}",
             f"vtone1 rfemf middle dc 0 sin(0 {{amp}} {TONES[0]:g})",
             f"vtone2 middle 0 dc 0 sin(0 {{amp}} {TONES[1]:g})",
             f"rsource rfemf rfin {Z0:g}", f"rload rfout 0 {Z0:g}"]
    control = [f"pre_osdi {osdi}", "let index = 0", f"foreach level {' '.join(f'{level:g}' for level in levels)}",
               "let amplitude = sqrt(0.4*10^($level/10))", "alterparam amp=$&amplitude", "reset",
               TWO_TONE_TRAN, f"write model_{name}_tones_{{$&index}}.raw v(rfout)", "let index = index + 1", "end"]
    return write_deck(directory, f"model_{name}_tones.sp", "Model two-tone intermodulation", lines, control)


def tone_powers(path):
    """Output power in dBm of the two tones and of the two third-order products, each pair averaged."""
    plot = rawfile.last_plot(path, ("time", "v(rfout)"))
    time = np.real(plot["time"]).astype(float)
    output = np.real(plot["v(rfout)"])
    span = TWO_TONE_WINDOW[1] - TWO_TONE_WINDOW[0]
    power = []
    for frequency in (*TONES, 2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0]):
        amplitude = abs(fundamental(time, output, frequency, TWO_TONE_WINDOW[0], int(round(frequency * span))))
        if not amplitude > 0:
            raise ModelError(f"{path}: no output at {frequency:g} Hz")
        power.append(10 * math.log10(amplitude ** 2 / (2 * Z0) / 1e-3))
    return (power[0] + power[1]) / 2, (power[2] + power[3]) / 2


# RUNS

def s_matrix(path, count):
    vectors = ["frequency"] + [f"s_{row}_{column}" for row in range(1, count + 1) for column in range(1, count + 1)]
    plot = rawfile.last_plot(path, vectors)
    frequency = np.real(plot["frequency"]).astype(float)
    s = np.empty((frequency.size, count, count), dtype=complex)
    for row in range(count):
        for column in range(count):
            s[:, row, column] = plot[f"s_{row + 1}_{column + 1}"]
    if not np.all(np.isfinite(s)):
        raise ModelError(f"{path}: S-parameters hold non-finite values")
    return frequency, s


def input_noise(path, frequency):
    plot = rawfile.last_plot(path, ("frequency", "inoise_spectrum"))
    density = np.real(plot["inoise_spectrum"]).astype(float) ** 2
    value = float(np.interp(frequency, np.real(plot["frequency"]).astype(float), density))
    if not value > 0:
        raise ModelError(f"{path}: input noise is {value:g} V^2/Hz")
    return value


def tone(path, drive, response, frequency=CENTRE, periods=TRAN_PERIODS):
    plot = rawfile.last_plot(path, ("time", drive, response))
    time = np.real(plot["time"]).astype(float)
    start = time[-1] - periods / frequency
    return (abs(fundamental(time, np.real(plot[drive]), frequency, start, periods)),
            abs(fundamental(time, np.real(plot[response]), frequency, start, periods)))


# FITS

# Cut-block ports in the joined frame, the coil pair back on n1 and n2
RFIN, RFOUT, N1, N2, B4, VSS2 = range(6)
CUT = (2, 3, 5, 6)              # n1, n2 and the pair's far ends p1, p2 among the cut blocks' ports
CUT_VSS2 = 7                    # the core's vss2 among the cut blocks' ports

# Start values of the fitted elements, near the design
START = {"r1": 40.0, "l1": 0.35e-9, "c1": 100e-15, "lg_r1": 40.0, "lg_l1": 0.35e-9, "lg_c1": 100e-15,
         "gm1": 0.1, "tau1": 0.0, "lg_tau1": 0.0, "lg_share": 0.2, "bounce_s2": 1.4e-23,
         "g1": 1e-3, "cn1": 110e-15, "g2": 1e-3, "cn2": 90e-15, "cp1": 20e-15, "cp2": 10e-15, "cc": 50e-15,
         "rm": 4.0, "lroute": 15e-12, "ccoil": 3e-12, "rtap": 50.0, "rbias": 20.0, "cbias": 0.3e-12,
         "lg_dg1": 0.0, "lg_dc1": 0.0,
         "g5": 5e-3, "cn5": 20e-15, "cs5": 20e-15, "cvout": 2e-12, "rvout": 30.0, "rsupply": 0.5, "csupply": 4e-12,
         "r4": 30.0, "l4": 5e-12, "c4": 100e-15, "gb4": 0.5e-3, "gm2": 0.1, "tau2": 0.0}
INTERSTAGE = ("g1", "cn1", "g2", "cn2", "cp1", "cp2", "cc", "rm", "lroute", "ccoil", "rtap", "rbias", "cbias",
              "bounce_s2")
# joined entries of the interstage fit and their weights: row (into), column (from), weight
INTERSTAGE_ENTRIES = ((N1, N1, 1.0), (N2, N2, 1.0), (N2, N1, 2.0), (N1, VSS2, 0.3), (VSS2, N1, 1.0), (VSS2, N2, 1.0))
OUTPUT = ("g5", "cn5", "cs5", "cvout", "rvout", "rsupply", "csupply")

# Couplings through the core's grounds and supply and the stages' reverse paths, each fitted at
# 28 GHz to the joined blocks' admittance that it sets: name, mode, row (into), column (from)
COUPLINGS = (("input", "hg", RFIN, VSS2), ("reverse1", "hg", RFIN, N1), ("bounce", "hg", N1, VSS2),
             ("cascode", "lg", N1, VSS2), ("base1", "hg", VSS2, RFIN), ("lg_base1", "lg", VSS2, RFIN),
             ("q4", "hg", B4, VSS2), ("base2", "hg", VSS2, B4), ("substrate2", "hg", N1, B4),
             ("reverse2", "hg", B4, RFOUT), ("feedback1", "hg", N1, RFOUT), ("feedback2", "hg", N2, RFOUT))
SIGNED = {"mcoil", "lg_dg1", "lg_dc1"} | {f"{name}_{part}" for name, *_ in COUPLINGS for part in "gc"}


def without_blocking(frequency, y, ports):
    """Admittances with the series capacitor BLOCKING of each listed port taken out."""
    z = np.linalg.inv(y)
    for number in ports:
        z[:, number, number] -= 1 / (2j * np.pi * np.asarray(frequency, dtype=float) * BLOCKING)
    return np.linalg.inv(z)


def block_admittances(path):
    """Admittances of the stage deck's cut blocks; rfin and rfout are its only ports without a capacitor."""
    frequency, s = s_matrix(path, len(PORTS))
    return frequency, without_blocking(frequency, fit.y_from_s(s), range(2, len(PORTS)))


def matrix_at(frequency, y, target):
    return np.array([[fit.at(frequency, y[:, row, column], target) for column in range(y.shape[2])]
                     for row in range(y.shape[1])])[np.newaxis]


def lag(tau, frequency=CENTRE):
    return 1 / (1 + 2j * np.pi * frequency * tau)


def lag_and_gain(value, stage):
    """Transit lag and gain of a transadmittance measured against the model's unlagged one.

    A lead is held at no lag, because the other fits may still move it; check_lags judges the end.
    """
    phase = np.angle(value)
    if not abs(phase) < np.pi / 2:
        raise ModelError(f"{stage} turns its phase by {np.degrees(phase):+.1f} degrees at 28 GHz")
    tau = max(float(np.tan(-phase) / (2 * np.pi * CENTRE)), 0.0)
    return tau, float(abs(value) / abs(lag(tau)))


def stage_phases(p, frequency, blocks):
    """Phase in degrees of each stage's transadmittance in the blocks against the model's, at 28 GHz."""
    model = {mode: network.pair_frame_ports(network.lna(p, [CENTRE], mode, "blocks"))[0] for mode, _, _ in MODES}
    joined = {mode: network.pair_frame_ports(blocks[mode]) for mode, _, _ in MODES}
    return {stage: float(np.degrees(np.angle(fit.at(frequency, joined[mode][:, row, column], CENTRE)
                                             / model[mode][row, column])))
            for stage, mode, row, column in (("stage 1", "hg", N1, RFIN), ("stage 1 in low gain", "lg", N1, RFIN),
                                             ("stage 2", "hg", RFOUT, B4))}


def check_lags(p, frequency, blocks):
    for stage, phase in stage_phases(p, frequency, blocks).items():
        if abs(phase) > LAG_SLACK_DEG:
            raise ModelError(f"{stage} leads the model by {phase:+.1f} degrees at 28 GHz, which a lag cannot describe")


def series_control(r, l, c, frequency=CENTRE):
    """Voltage on the series C per volt across the series R, L and C."""
    s = 2j * np.pi * frequency
    return 1 / (s * c) / (r + s * l + 1 / (s * c))


def fit_passives(directory, p):
    frequency, s = s_matrix(os.path.join(directory, "passives.raw"), 6 + len(MOUNT_PORTS))
    y = fit.y_from_s(s)
    omega = 2 * np.pi * CENTRE
    pair_z = np.linalg.inv(y[:, :2, :2])
    z11 = fit.at(frequency, pair_z[:, 0, 0], CENTRE)
    z12 = fit.at(frequency, pair_z[:, 0, 1], CENTRE)
    p["rcoil"], p["lcoil"], p["mcoil"] = z11.real, z11.imag / omega, z12.imag / omega
    coil = 1 / fit.at(frequency, y[:, 2, 2], CENTRE)
    p["rout"], p["lout"] = coil.real, coil.imag / omega
    p["ct"] = fit.at(frequency, y[:, 3, 3], CENTRE).imag / omega
    p["cout"] = fit.at(frequency, y[:, 4, 4], CENTRE).imag / omega
    p["rgg"], p["cgg"] = fit.series_rc(frequency, 1 / y[:, 5, 5], CENTRE)

    # mounting
    for name, node in (("feed", "vcc"), ("strap", "vss"), ("strap2", "vss2")):
        number = 6 + MOUNT_PORTS.index(node)
        z = 1 / fit.at(frequency, y[:, number, number], CENTRE)
        p[f"r{name}"], p[f"l{name}"] = z.real, z.imag / omega


def bounds(starts, names):
    """Bounds of fitted elements, fixed by their starts, so that an element without effect stops at one."""
    return [starts[name] / REACH for name in names], [starts[name] * REACH for name in names]


def fit_input(p, frequency, blocks, errors):
    s = 2j * np.pi * frequency
    for name, _, _ in MODES:
        prefix = "lg_" if name == "lg" else ""
        # the model's own rfin admittance besides the series branch, through the couplings, is taken out
        series = 1 / (p[f"{prefix}r1"] + s * p[f"{prefix}l1"] + 1 / (s * p[f"{prefix}c1"]))
        z = 1 / (blocks[name][:, RFIN, RFIN] - (network.lna(p, frequency, name, "blocks")[:, RFIN, RFIN] - series))
        r, l, c = fit.series_rlc(frequency, z, *MATCH_BAND)
        p[f"{prefix}r1"], p[f"{prefix}l1"], p[f"{prefix}c1"] = r, l, c
        errors[f"{prefix}input_fit_error"] = fit.series_lc_error(frequency, z, *MATCH_BAND, r, l, c)


def fit_stage1(p, frequency, blocks):
    """Stage 1's gain, lag and low-gain share against n1's current with the coil pair joined."""
    def transfer(q, mode):
        return network.pair_frame_ports(network.lna(q, [CENTRE], mode, "blocks"))[0, N1, RFIN]

    def measured(mode):
        return fit.at(frequency, network.pair_frame_ports(blocks[mode])[:, N1, RFIN], CENTRE)

    # The model's own transfer holds the loop through the core's vss as well, so the stage
    # current is scaled by the ratio of the blocks' transfer to the model's.
    p["tau1"], p["gm1"] = lag_and_gain(p["gm1"] * lag(p["tau1"]) * measured("hg") / transfer(p, "hg"), "stage 1")

    # In low gain the rest of the current reaches n1 as well, through vcc and vcoil. The share
    # takes a step along the model's transfer from no share to the whole, and the phase of the
    # step is taken as a lag of its own. Both stop moving once the model's transfer is the blocks'.
    none, whole = (transfer({**p, "lg_share": share}, "lg") for share in (0.0, 1.0))
    share = p["lg_share"] + (measured("lg") - transfer(p, "lg")) / (whole - none)
    p["lg_tau1"], p["lg_share"] = lag_and_gain(share * lag(p["lg_tau1"]), "stage 1 in low gain")


def fit_interstage(p, frequency, blocks, errors, starts):
    inside = fit.band(frequency, *NODE_BAND)
    band = frequency[inside]
    cut = blocks["hg"][inside][:, CUT][:, :, CUT]
    joined = network.pair_frame_ports(blocks["hg"][inside])
    # currents into n2, p1 and p2 alone, because n1's row also carries stage 1's bounce
    lower = np.tril_indices(len(CUT))
    # The bounce keeps the value at 28 GHz that fit_couplings gave it, and only its curvature
    # is fitted here, against n1's current per volt on vss2 over the band.
    held = network.coupling(p, "bounce", 2j * np.pi * CENTRE)

    def model(values):
        q = {**p, **dict(zip(INTERSTAGE, values))}
        set_coupling(q, "bounce", held)
        y = network.lna(q, band, "hg", "blocks")
        return y[:, CUT][:, :, CUT], network.pair_frame_ports(y)

    def residual(values):
        model_cut, model_joined = model(values)
        e_cut = (model_cut - cut) / np.abs(cut).max(axis=0)
        return np.concatenate([weight * (model_joined[:, row, column] - joined[:, row, column])
                               / np.abs(joined[:, row, column]).max() for row, column, weight in INTERSTAGE_ENTRIES]
                              + [0.3 * e_cut[:, lower[0], lower[1]].ravel()])

    values, _ = fit.levenberg(residual, [p[name] for name in INTERSTAGE], *bounds(starts, INTERSTAGE))
    p.update(zip(INTERSTAGE, map(float, values)))
    set_coupling(p, "bounce", held)
    _, model_joined = model(values)
    errors["interstage_fit_error"] = max(fit.relative_error(model_joined[:, row, column], joined[:, row, column])
                                         for row, column in ((N1, N1), (N2, N2), (N2, N1)))


def fit_low_gain_n1(p, frequency, blocks):
    """The change of stage 1's output admittance at n1 in low gain."""
    q = {**p, "lg_dg1": 0.0, "lg_dc1": 0.0}
    change = (blocks["lg"][:, N1, N1] - blocks["hg"][:, N1, N1]) - (
        network.lna(q, frequency, "lg", "blocks")[:, N1, N1] - network.lna(q, frequency, "hg", "blocks")[:, N1, N1])
    inside = fit.band(frequency, *MATCH_BAND)
    omega = 2 * np.pi * frequency[inside]
    p["lg_dg1"] = float(np.mean(change[inside].real))
    p["lg_dc1"] = float(np.dot(omega, change[inside].imag) / np.dot(omega, omega))


def fit_stage2_input(p, frequency, blocks, errors):
    s = 2j * np.pi * frequency
    series = 1 / (p["r4"] + s * p["l4"] + 1 / (s * p["c4"]))
    own = blocks["hg"][:, B4, B4] - (network.lna(p, frequency, "hg", "blocks")[:, B4, B4] - p["gb4"] - series)
    # Q4's bias feed and base hold b4 at DC in the model, taken at the lowest frequency of the sweep
    p["gb4"] = float(own[0].real - series[0].real)
    z4 = 1 / (own - p["gb4"])
    p["r4"], p["l4"], p["c4"] = fit.series_rlc(frequency, z4, *MATCH_BAND, allow_zero_inductance=True)
    errors["stage2_input_fit_error"] = fit.series_lc_error(frequency, z4, *MATCH_BAND, p["r4"], p["l4"], p["c4"])


def fit_output(p, frequency, blocks, errors, starts):
    inside = fit.band(frequency, *MATCH_BAND)
    band = frequency[inside]
    entries = ((RFOUT, RFOUT), (RFOUT, CUT_VSS2), (CUT_VSS2, RFOUT), (CUT_VSS2, CUT_VSS2))
    data = [blocks["hg"][inside, row, column] for row, column in entries]

    def residual(values):
        y = network.lna({**p, **dict(zip(OUTPUT, values))}, band, "hg", "blocks")
        return np.concatenate([(y[:, row, column] - measured) / np.abs(measured).max()
                               for (row, column), measured in zip(entries, data)])

    values, _ = fit.levenberg(residual, [p[name] for name in OUTPUT], *bounds(starts, OUTPUT))
    p.update(zip(OUTPUT, map(float, values)))
    y = network.lna(p, band, "hg", "blocks")
    errors["output_fit_error"] = fit.relative_error(y[:, RFOUT, RFOUT], data[0])


def fit_stage2(p, frequency, blocks):
    unit = network.lna({**p, "gm2": 1.0, "tau2": 0.0}, [CENTRE], "hg", "blocks")[0, RFOUT, B4]
    p["tau2"], p["gm2"] = lag_and_gain(fit.at(frequency, blocks["hg"][:, RFOUT, B4], CENTRE) / unit, "stage 2")


def set_coupling(p, name, value):
    """Sets coupling name to value at 28 GHz, through its roll-off."""
    s = 2j * np.pi * CENTRE
    unrolled = value * (1 + s * p["tau_coupling"]) - s * s * p.get(f"{name}_s2", 0.0)
    p[f"{name}_g"] = float(unrolled.real)
    p[f"{name}_c"] = float(unrolled.imag / (2 * np.pi * CENTRE))


def fit_couplings(p, frequency, blocks):
    data = {name: network.pair_frame_ports(matrix_at(frequency, blocks[name], CENTRE))[0] for name, _, _ in MODES}

    def residual(values):
        q = dict(p)
        for (name, *_), value in zip(COUPLINGS, values):
            set_coupling(q, name, value)
        model = {mode: network.pair_frame_ports(network.lna(q, [CENTRE], mode, "blocks"))[0] for mode, _, _ in MODES}
        return np.array([model[mode][row, column] - data[mode][row, column] for _, mode, row, column in COUPLINGS])

    start = [network.coupling(p, name, 2j * np.pi * CENTRE) for name, *_ in COUPLINGS]
    scale = max(abs(data[mode][row, column]) for _, mode, row, column in COUPLINGS)
    try:
        values = fit.complex_newton(residual, start, scale)
    except ValueError as error:
        raise ModelError(f"couplings: {error}") from error
    for (name, *_), value in zip(COUPLINGS, values):
        set_coupling(p, name, value)


def coupling_error(p, frequency, blocks):
    """Largest error over the passband of the admittances that the couplings were fitted to."""
    inside = fit.band(frequency, *PASSBAND)
    worst = 0.0
    for mode, _, _ in MODES:
        data = network.pair_frame_ports(blocks[mode][inside])
        model = network.pair_frame_ports(network.lna(p, frequency[inside], mode, "blocks"))
        for _, target_mode, row, column in COUPLINGS:
            if target_mode == mode:
                worst = max(worst, fit.relative_error(model[:, row, column], data[:, row, column]))
    return worst


def check_fits(errors):
    """Stops on the first fit error above its limit."""
    for name, value in errors.items():
        limit = TANH_RMS_DB if name.endswith("_db") else INTERSTAGE_FIT_ERROR if name.startswith("interstage") \
            else FIT_ERROR
        if not value <= limit:
            raise ModelError(f"{name} is {value:.3g} against {limit:g}, the fit does not describe the block")


def fit_rounds(p, frequency, blocks, errors):
    """Every fitted element of the model, from the blocks' admittances and the passives in p."""
    p.update(START)
    p["tau_coupling"] = TAU_COUPLING
    for name, *_ in COUPLINGS:
        set_coupling(p, name, 0.0)
    starts = {name: p[name] for name in INTERSTAGE + OUTPUT}

    # Each fit sees every other part of the model at its last value, so the rounds repeat until
    # the model's admittances at 28 GHz stop moving. Elements that barely act may still drift.
    previous = None
    for _ in range(SWEEPS):
        fit_input(p, frequency, blocks, errors)
        fit_stage1(p, frequency, blocks)
        fit_interstage(p, frequency, blocks, errors, starts)
        fit_low_gain_n1(p, frequency, blocks)
        fit_stage2_input(p, frequency, blocks, errors)
        fit_output(p, frequency, blocks, errors, starts)
        fit_stage2(p, frequency, blocks)
        fit_couplings(p, frequency, blocks)
        current = np.concatenate([network.lna(p, [CENTRE], mode, "blocks").ravel() for mode, _, _ in MODES])
        if previous is not None and np.max(np.abs(current - previous)) < SETTLED * np.max(np.abs(current)):
            check_lags(p, frequency, blocks)
            return
        previous = current
    raise ModelError(f"the block fits still moved after {SWEEPS} rounds")


def fit_blocks(directory):
    """Model parameters of both modes from the block simulations, fit errors and notes."""
    p = {}
    errors = {}
    notes = {}
    omega = 2 * np.pi * CENTRE
    fit_passives(directory, p)

    blocks = {}
    for name, _, _ in MODES:
        frequency, blocks[name] = block_admittances(os.path.join(directory, f"stages_{name}.raw"))
        # the blocks' frame holds the core's vss2 at the plane, so its strap is taken out
        blocks[name][:, CUT_VSS2, CUT_VSS2] -= 1 / (p["rstrap2"] + 2j * np.pi * frequency * p["lstrap2"])
    fit_rounds(p, frequency, blocks, errors)
    notes["coupling_passband_error"] = coupling_error(p, frequency, blocks)

    # noise
    p["vn1"] = input_noise(os.path.join(directory, "stage1_noise.raw"), CENTRE)
    p["vn2"] = input_noise(os.path.join(directory, "stage2_noise.raw"), CENTRE)

    # compression, against the lagged stage currents
    model_in = p["r1"] + 1j * omega * p["l1"] + 1 / (1j * omega * p["c1"])
    drives, currents = [], []
    for number in range(len(STAGE1_LEVELS)):
        emf, current = tone(os.path.join(directory, f"stage1_tran_{number}.raw"), "v(rfemf)", "i(vsh)")
        drives.append(emf * abs(1 / (1j * omega * p["c1"]) / (Z0 + model_in)))
        currents.append(current)
    gm_tran, imax_tran, errors["stage1_tanh_rms_db"] = fit.fit_tanh(drives, currents)
    p["imax1"] = p["gm1"] * abs(lag(p["tau1"])) * imax_tran / gm_tran

    control2 = series_control(p["r4"], p["l4"], p["c4"])
    drives, currents = [], []
    for number in range(len(STAGE2_DRIVES)):
        drive, output = tone(os.path.join(directory, f"stage2_tran_{number}.raw"), "v(t5)", "v(rfout)")
        drives.append(drive * abs(control2))
        currents.append(output / Z0)
    gm_tran, imax_tran, errors["stage2_tanh_rms_db"] = fit.fit_tanh(drives, currents)
    p["imax2"] = p["gm2"] * abs(lag(p["tau2"])) * imax_tran / gm_tran

    check_fits(errors)
    for name, value in p.items():
        if not math.isfinite(value) or value < 0 and name not in SIGNED:
            raise ModelError(f"fitted {name} = {value:g}")
    return p, {**errors, **notes}


def two_tone(directory, name, levels):
    """IIP3 in dBm from the tones at two levels, which must follow the 1:1 and 3:1 slopes."""
    (level_a, fund_a, im_a), (level_b, fund_b, im_b) = [
        (level, *tone_powers(os.path.join(directory, f"model_{name}_tones_{index}.raw")))
        for index, level in enumerate(levels)]
    step = level_b - level_a
    if abs((im_b - im_a) - 3 * step) > IM3_SLOPE_SLACK_DB or abs((fund_b - fund_a) - step) > IM3_SLOPE_SLACK_DB:
        raise ModelError(f"{name}: two-tone products rise {fund_b - fund_a:.2f} and {im_b - im_a:.2f} dB "
                         f"for {step:g} dB more input, not 1:3, so the level is outside the intercept's range")
    return fit.iip3_dbm(level_a, fund_a, im_a)


def settles(path):
    """True when the model's response to a 3 ps pulse has died away by the end of the run."""
    plot = rawfile.last_plot(path, ("time", "v(rfout)"))
    time = np.real(plot["time"]).astype(float)
    output = np.abs(np.real(plot["v(rfout)"]))
    late = (time >= STEP_WINDOW[0]) & (time <= STEP_WINDOW[1])
    if not np.any(late) or not output.max() > 0:
        raise ModelError(f"{path}: no response in the window")
    return bool(output[late].max() < SETTLE_RATIO * output.max())


def s21_db(path, frequency=CENTRE):
    sweep_frequency, s = s_matrix(path, 2)
    return 20 * math.log10(abs(fit.at(sweep_frequency, s[:, 1, 0], frequency)))


def noise_figure_db(path):
    density = input_noise(path, CENTRE)
    return 10 * math.log10(1 + density / (4 * BOLTZMANN * T0 * Z0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model",
                                     description="Fit the Verilog-A model from block simulations and compare it "
                                                 "with the transistors.")
    parser.add_argument("--osdi", default=OSDI)
    args = parser.parse_args(argv)

    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run from signoff", file=sys.stderr)
        return 1
    root = os.getcwd()
    osdi = os.path.abspath(args.osdi)

    try:
        if not os.path.isfile(osdi):
            raise ModelError(f"{osdi} is missing; make model compiles it")
        decks = Decks(root, directory, header, netlist)
        for deck in (passives_deck(decks), stages_deck(decks), stage1_noise_deck(decks), stage2_noise_deck(decks),
                     stage1_tran_deck(decks), stage2_tran_deck(decks), chain_deck(decks)):
            spice.run(deck, directory)

        parameters, notes = fit_blocks(directory)
        cards = {}
        for name, _, mode in MODES:
            cards[name] = model_card(name, {"mode": mode, **parameters})
        with open(os.path.join(directory, "lna_model.cards"), "w") as handle:
            handle.write("\n".join(cards.values()) + "\n")
        for deck in model_decks(decks, osdi, cards):
            spice.run(deck, directory)

        for name, _, _ in MODES:
            if not settles(os.path.join(directory, f"model_{name}_step.raw")):
                raise ModelError(f"the fitted model grows after a pulse in {name}, so it is unstable")
        figures = {}
        errors = []
        for name, _, _ in MODES:
            model = s21_db(os.path.join(directory, f"model_{name}.raw"))
            transistors = s21_db(os.path.join(directory, f"chain_{name}.raw"))
            figures[f"{name}_s21_28ghz_db"] = model
            figures[f"{name}_transistor_s21_28ghz_db"] = transistors
            errors.append(abs(model - transistors))
        figures["s21_error_db"] = max(errors)
        zero = fit.interstage_zero(parameters)
        figures["zero_ghz"] = 0.0 if zero is None else zero / 1e9
        for name, _, _ in MODES:
            figures[f"{name}_iip3_dbm"] = two_tone(directory, name, TWO_TONE_LEVELS[name])
        figures["hg_nf_db"] = noise_figure_db(os.path.join(directory, "model_noise.raw"))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is {value}")
    except (ModelError, rawfile.RawError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for line in cards.values():
        print(f"# {line}")
    for name, value in notes.items():
        print(f"# {name} {value:.4f}")
    if zero is None:
        print("# no zero in the model's interstage Y21 from 5 to 70 GHz, zero_ghz set to 0")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
