import argparse
import math
import os
import sys

import numpy as np

from measure import fit, rawfile, spice
from measure.spectrum import fundamental

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
CENTRE = 28e9
SWEEP = "lin 139 1e9 70e9"
MATCH_BAND = (24e9, 32e9)       # input and output fits
NODE_BAND = (24e9, 44e9)        # interstage fits, passband to zero
MODES = (("hg", 0.0, 0), ("lg", 1.2, 1))    # name, low_gain pin in V, model parameter
OSDI = "build/model/lna.osdi"

# Tone levels in dBm of available power and drives in V
STAGE1_LEVELS = (-40, -20, -16, -13, -10)
STAGE2_DRIVES = (2e-3, 30e-3, 50e-3, 70e-3, 100e-3)
TRAN = "tran 1p 5n 0 1p"
TRAN_PERIODS = 28               # the last nanosecond
TONES = (28.00e9, 28.01e9)
TWO_TONE_LEVELS = {"hg": (-40, -34), "lg": (-30, -24)}
TWO_TONE_TRAN = "tran 1p 110n 0 1p"
TWO_TONE_WINDOW = (10e-9, 110e-9)
IM3_SLOPE_SLACK_DB = 1.5
FIT_ERROR = 0.1                 # largest error of a linear fit, relative to the fitted impedance
TANH_RMS_DB = 1.0               # largest rms error of a tanh fit

# Ports of the cut blocks: the pair is taken off n1 and n2, and Ct off Q4's base
PORTS = ("rfin", "rfout", "n1", "n2", "b4", "p1", "p2")


class ModelError(Exception):
    pass


# NETLISTS

def instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    return words[0], plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]


def find_instance(lines, model, nodes):
    """The one X line of a model between exactly these nodes, in any order."""
    found = [line for line in lines if line[0] in "xX" and instance(line)[2].lower() == model
             and sorted(node.lower() for node in instance(line)[1]) == sorted(nodes)]
    if len(found) != 1:
        raise ModelError(f"{len(found)} {model} instances between {' and '.join(nodes)}, one expected")
    return found[0]


def renamed(line, name, nodes):
    _, _, model, parameters = instance(line)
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
            name, nodes, model, parameters = instance(line)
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
    return [f"cb{index} {node} t{index} 1u", f"vs{index} t{index} 0 0"]


def port(node, number):
    return [f"cb{number} {node} t{number} 1u", f"vp{number} t{number} 0 dc 0 ac 0 portnum {number} z0 {Z0:g}"]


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
    pairs = [line for line in decks.wrapper_lines if line[0] in "xX" and instance(line)[2].lower() == "coupled_coils"]
    if len(pairs) != 1:
        raise ModelError(f"{len(pairs)} coupled_coils instances in circuits/lna.sp, one expected")
    pair = pairs[0]
    output_coil = find_instance(decks.wrapper_lines, "coil", ("c5", "vout"))
    lines = decks.includes(cells=False) + [
        renamed(pair, "xpair", ["0", "q1", "q2"]),
        renamed(output_coil, "xlout", ["q3", "0"]),
        renamed(decks.tap_line, "xct", ["q4", "0"]),
        renamed(decks.output_cap_line, "xcout", ["q5", "0"]),
    ]
    for number in range(1, 6):
        lines.append(f"vp{number} q{number} 0 dc 0 ac {1 if number == 1 else 0} portnum {number} z0 {Z0:g}")
    control = [f"sp {SWEEP}", f"write passives.raw {s_vectors(5)}"]
    return decks.write("passives.sp", "Model blocks: the coil pair, the output coil, Ct and Cout alone", lines, control)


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

def fit_blocks(directory):
    """Model parameters of both modes from the block simulations, and notes on the fits."""
    frequency, s = s_matrix(os.path.join(directory, "stages_hg.raw"), len(PORTS))
    _, s_low = s_matrix(os.path.join(directory, "stages_lg.raw"), len(PORTS))
    y = fit.y_from_s(s)
    y_low = fit.y_from_s(s_low)
    index = {name: number for number, name in enumerate(PORTS)}
    omega = 2 * np.pi * CENTRE
    p = {}
    notes = {}

    # passives alone
    passive_frequency, passive_s = s_matrix(os.path.join(directory, "passives.raw"), 5)
    passive_y = fit.y_from_s(passive_s)
    pair_z = np.linalg.inv(passive_y[:, :2, :2])
    z11 = fit.at(passive_frequency, pair_z[:, 0, 0], CENTRE)
    z12 = fit.at(passive_frequency, pair_z[:, 0, 1], CENTRE)
    p["rcoil"], p["lcoil"], p["mcoil"] = z11.real, z11.imag / omega, z12.imag / omega
    coil = 1 / fit.at(passive_frequency, passive_y[:, 2, 2], CENTRE)
    p["rout"], p["lout"] = coil.real, coil.imag / omega
    p["ct"] = fit.at(passive_frequency, passive_y[:, 3, 3], CENTRE).imag / omega
    p["cout"] = fit.at(passive_frequency, passive_y[:, 4, 4], CENTRE).imag / omega

    # stage 1: input match and current into n1 in both modes
    rfin, n1, n2, b4, rfout = (index[name] for name in ("rfin", "n1", "n2", "b4", "rfout"))
    z_in = 1 / y[:, rfin, rfin]
    p["r1"], p["l1"], p["c1"] = fit.series_rlc(frequency, z_in, *MATCH_BAND)
    notes["input_fit_error"] = fit.series_lc_error(frequency, z_in, *MATCH_BAND, p["r1"], p["l1"], p["c1"])
    model_in = p["r1"] + 1j * omega * p["l1"] + 1 / (1j * omega * p["c1"])
    control = 1 / (1j * omega * p["c1"]) / model_in     # volts on c1 per volt at rfin
    gm_high = abs(fit.at(frequency, y[:, n1, rfin], CENTRE)) / abs(control)
    gm_low = abs(fit.at(frequency, y_low[:, n1, rfin], CENTRE)) / abs(control)
    p["gm1"], p["lg_share"] = gm_high, gm_low / gm_high

    # interstage nodes
    inside = (frequency >= NODE_BAND[0]) & (frequency <= NODE_BAND[1])
    p["cc"] = -float(np.mean(np.imag(y[inside, n1, n2]) / (2 * np.pi * frequency[inside])))
    p["g1"], p["cn1"] = fit.shunt_gc(frequency, y[:, n1, n1] + y[:, n1, n2], *NODE_BAND)
    p["g2"], p["cn2"] = fit.shunt_gc(frequency, y[:, n2, n2] + y[:, n1, n2], *NODE_BAND)

    # common return: the pair's Z12 in place less its own mutual inductance
    p1, p2 = index["p1"], index["p2"]
    placed = np.linalg.inv(y[:, [p1, p2]][:, :, [p1, p2]])
    common = placed[:, 0, 1] - 2j * np.pi * frequency * p["mcoil"]
    p["rm"] = float(np.mean(common.real[inside]))
    _, p["ldec"], p["cdec"] = fit.series_rlc(frequency, common, *NODE_BAND)
    notes["common_fit_error"] = fit.series_lc_error(frequency, common, *NODE_BAND, p["rm"], p["ldec"], p["cdec"])

    # stage 2: Q4's input and current into rfout
    z4 = 1 / y[:, b4, b4]
    p["r4"], p["l4"], p["c4"] = fit.series_rlc(frequency, z4, *MATCH_BAND)
    notes["stage2_input_fit_error"] = fit.series_lc_error(frequency, z4, *MATCH_BAND, p["r4"], p["l4"], p["c4"])
    z_out = 1 / y[:, rfout, rfout]
    output_coil = 1 / (p["rout"] + 2j * np.pi * frequency * p["lout"])
    y_c5 = 1 / (z_out - 1 / (2j * np.pi * frequency * p["cout"])) - output_coil
    p["g5"], p["cn5"] = fit.shunt_gc(frequency, y_c5, *MATCH_BAND)
    model_c5 = p["g5"] + 1j * omega * p["cn5"] + 1 / (p["rout"] + 1j * omega * p["lout"])
    outcoupling = 1j * omega * p["cout"] / (1j * omega * p["cout"] + model_c5)
    model_q4 = p["r4"] + 1j * omega * p["l4"] + 1 / (1j * omega * p["c4"])
    control2 = 1 / (1j * omega * p["c4"]) / model_q4
    p["gm2"] = abs(fit.at(frequency, y[:, rfout, b4], CENTRE)) / abs(control2 * outcoupling)

    # noise
    p["vn1"] = input_noise(os.path.join(directory, "stage1_noise.raw"), CENTRE)
    p["vn2"] = input_noise(os.path.join(directory, "stage2_noise.raw"), CENTRE)

    # compression
    drives, currents = [], []
    for number in range(len(STAGE1_LEVELS)):
        emf, current = tone(os.path.join(directory, f"stage1_tran_{number}.raw"), "v(rfemf)", "i(vsh)")
        drives.append(emf * abs(1 / (1j * omega * p["c1"]) / (Z0 + model_in)))
        currents.append(current)
    gm_tran, imax_tran, notes["stage1_tanh_rms_db"] = fit.fit_tanh(drives, currents)
    p["imax1"] = p["gm1"] * imax_tran / gm_tran

    drives, currents = [], []
    for number in range(len(STAGE2_DRIVES)):
        drive, output = tone(os.path.join(directory, f"stage2_tran_{number}.raw"), "v(t5)", "v(rfout)")
        drives.append(drive * abs(control2))
        currents.append(output / Z0)
    gm_tran, imax_tran, notes["stage2_tanh_rms_db"] = fit.fit_tanh(drives, currents)
    p["imax2"] = p["gm2"] * imax_tran / gm_tran

    for name, value in notes.items():
        if value > (TANH_RMS_DB if name.endswith("_db") else FIT_ERROR):
            raise ModelError(f"{name} is {value:.3g}, the fit does not describe the block")
    for name, value in p.items():
        if not math.isfinite(value) or value < 0 and name != "mcoil":
            raise ModelError(f"fitted {name} = {value:g}")
    return p, notes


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

        figures = {}
        errors = []
        for name, _, _ in MODES:
            model = s21_db(os.path.join(directory, f"model_{name}.raw"))
            transistors = s21_db(os.path.join(directory, f"chain_{name}.raw"))
            figures[f"{name}_s21_28ghz_db"] = model
            figures[f"{name}_transistor_s21_28ghz_db"] = transistors
            errors.append(abs(model - transistors))
        figures["s21_error_db"] = max(errors)
        zero = fit.pair_zero(parameters["lcoil"], parameters["mcoil"], parameters["rcoil"], parameters["rm"],
                             parameters["ldec"], parameters["cdec"], parameters["cc"])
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
        print("# no zero in the model's Y21 from 5 to 70 GHz, zero_ghz set to 0")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
