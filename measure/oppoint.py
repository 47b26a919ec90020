import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import rawfile, spice

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CELL = "lna_core"
HBT = "npn13g2"
GROUNDS = ("0",)
SUBSTRATE = "vss"
MODES = (("hg", 0.0), ("lg", 1.2))

BOLTZMANN = 1.380649e-23
T0 = 290.0
FREQ = 28e9
FEED_H = 1.0                      # ideal bias chokes, 176 Gohm at 28 GHz
BLOCK_F = 1.0                     # ideal DC blocks
SOURCE_OFFSET_OHM = 200.0         # reactance of the source's series capacitor, so its inductor stays positive
BIAS_TOLERANCE = 0.01             # block against amplifier collector current
FIT_TOLERANCE = 1e-4              # largest residual of the noise-parameter fit, relative to F

# Source admittances of the noise-parameter fit, around 20 mS
SOURCE_ADMITTANCES = tuple(complex(g, b) for g in (0.01, 0.02, 0.04) for b in (-0.02, 0.0, 0.02))


def mirror_roles(index):
    return {
        f"m{index}_ref": (f"pin{index}", f"xm{index}_base", "vss"),
        f"m{index}_clamp": (f"pin{index}", f"pin{index}", f"line{index}"),
        f"m{index}_sense": (f"xm{index}_gate", f"line{index}", f"xm{index}_sense"),
    }


# ROLES
# Collector, base and emitter net of every HBT of the extracted core. The mirror's inner
# nets carry the names that extraction gives them.
ROLES = {
    "q1": ("c1", "b1", "e1"),
    "q2": ("n1", "b2", "c1"),
    "q3": ("vcc", "b3", "c1"),
    "q4": ("c4", "b4", "e4"),
    "q5": ("c5", "vb2", "c4"),
    "qc": ("b3", "vcasc", "park"),
    "qp": ("park", "bp", "vss"),
    "qm": ("bk", "bk", "vss"),
    "qk": ("bp", "bk", "vss"),
    **mirror_roles(1),
    **mirror_roles(2),
}


class OperatingPointError(Exception):
    pass


@dataclass
class Device:
    tokens: list            # instance line, split
    nets: list              # collector, base, emitter, substrate

    @property
    def name(self):
        return self.tokens[0].lower()

    def line(self, collector, base, emitter, substrate):
        """The instance line with its four nets replaced."""
        tokens = list(self.tokens)
        position = [index for index, token in enumerate(tokens) if "=" not in token][1:5]
        for index, net in zip(position, (collector, base, emitter, substrate)):
            tokens[index] = net
        return " ".join(tokens)


# NETLIST
def subcircuit(path, name):
    """Ports and body lines of one .subckt in a netlist file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OperatingPointError(f"cannot read {path}: {error}") from error
    return spice.subckt(text, name, path)


def read_hbts(path):
    """Every bipolar instance of the core, as Devices."""
    _, body = subcircuit(path, CELL)
    devices, strays = [], []
    for line in body:
        tokens = line.split()
        head = tokens[0].lower()
        if head.startswith("q"):
            strays.append(f"{tokens[0]} (a bare bipolar)")
            continue
        if not head.startswith("x"):
            continue
        positional = [token.lower() for token in tokens[1:] if "=" not in token]
        if not positional:
            raise OperatingPointError(f"{path}: unparsed instance '{line}'")
        model, nets = positional[-1], positional[:-1]
        if not model.startswith(("npn", "pnp")):
            continue
        if model != HBT or len(nets) != 4:
            strays.append(f"{tokens[0]} ({model} with {len(nets)} nets)")
            continue
        devices.append(Device(tokens, nets))
    if strays:
        raise OperatingPointError(f"{path}: HBTs that fit no role: {', '.join(strays)}")
    return devices


def assign_roles(devices):
    """Role name to its devices; every device must fit one role and every role needs a device."""
    roles = {name: [] for name in ROLES}
    strays = []
    for device in devices:
        fits = [name for name, nets in ROLES.items() if tuple(device.nets[:3]) == nets]
        if len(fits) != 1 or device.nets[3] != SUBSTRATE:
            strays.append(f"{device.tokens[0]} (c {device.nets[0]}, b {device.nets[1]}, "
                          f"e {device.nets[2]}, substrate {device.nets[3]})")
        else:
            roles[fits[0]].append(device)
    empty = [name for name, units in roles.items() if not units]
    problems = []
    if strays:
        problems.append("HBTs that fit no role: " + ", ".join(strays))
    if empty:
        problems.append("roles with no device: " + ", ".join(empty))
    if problems:
        raise OperatingPointError("; ".join(problems))
    return roles


def core_nodes(core_ports):
    """Map from a net of the core to its node in the operating-point deck, None for ground."""
    lna_ports, body = subcircuit(ROOT / "circuits" / "lna.sp", "lna")
    instances = [line.split() for line in body if line.split()[-1].lower() == CELL]
    if len(instances) != 1:
        raise OperatingPointError(f"circuits/lna.sp: {len(instances)} instances of {CELL}, one expected")
    instance = instances[0]
    actuals = [token.lower() for token in instance[1:-1]]
    if len(actuals) != len(core_ports):
        raise OperatingPointError(f"circuits/lna.sp: {instance[0]} has {len(actuals)} nets, "
                                  f"the extracted {CELL} {len(core_ports)} ports")
    outer = dict(zip(core_ports, actuals))
    prefix = f"xdut.{instance[0].lower()}."

    def node(net):
        if net in outer:
            net = outer[net]
            if net in GROUNDS:
                return None
            return net if net in lna_ports else f"xdut.{net}"
        return None if net in GROUNDS else prefix + net

    return node, prefix, lna_ports


# NGSPICE
def write_spiceinit(directory):
    """The kit's compiled models, which the rppd and MOS cards of the header need."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise OperatingPointError("PDK_ROOT is not set")
    lines = []
    for name in OSDI:
        path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "osdi" / name
        if not path.is_file():
            raise OperatingPointError(f"kit model missing: {path}")
        lines.append(f"osdi {path}")
    (Path(directory) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(directory, deck_name, text):
    deck = Path(directory) / deck_name
    deck.write_text(text)
    spice.run(deck, directory)


def read_vectors(path, names):
    plot = rawfile.last_plot(path, names)
    values = {}
    for name in names:
        data = np.real(plot[name])
        if data.size != 1 or not np.isfinite(data[0]):
            raise OperatingPointError(f"{path}: {name} holds {data}")
        values[name] = float(data[0])
    return values


def save_lines(vectors, width=6):
    return [f"save {' '.join(vectors[start:start + width])}" for start in range(0, len(vectors), width)]


# OPERATING POINT
def current_vector(prefix, device):
    return f"@q.{prefix}{device.name}.qnpn13g2[ic]"


def operating_point_deck(header, netlist, lna_ports, vectors):
    saves = "\n".join(save_lines(vectors))
    analyses = []
    for index, (mode, level) in enumerate(MODES):
        if index:
            analyses += [f"alterparam mode={level}", "reset"]
        analyses += [saves, "op", f"write oppoint_{mode}.raw"]
    analyses = "\n".join(analyses)
    return f"""Operating point of every HBT in both modes
.include {header}
.include {netlist}
.include {ROOT / 'circuits' / 'coil.sp'}
.include {ROOT / 'circuits' / 'coupled_coils.sp'}
.include {ROOT / 'circuits' / 'lna.sp'}

.param mode={MODES[0][1]} mount=1

* SUPPLY AND REFERENCES
vcc supply 0 {{vdd}}
iref1 0 iref1 0.5m
rref1 0 iref1 100k
cref1 0 iref1 1p
iref2 0 iref2 0.5m
rref2 0 iref2 100k
cref2 0 iref2 1p
vmode mode_src 0 {{mode}}
rmode mode_src low_gain 1k

* PORTS
rsource rfin 0 50
rload rfout 0 50

* MOUNTING
.include {ROOT / 'benches' / 'mounting.sp'}

xdut {' '.join(lna_ports)} lna

.control
set num_threads=1
{analyses}
.endc
.end
"""


def operating_points(directory, header, netlist, roles, core_ports):
    node, prefix, lna_ports = core_nodes(core_ports)
    currents = {role: [current_vector(prefix, device) for device in units] for role, units in roles.items()}
    nodes = sorted({node(net) for nets in ROLES.values() for net in nets} - {None})
    vectors = [name for names in currents.values() for name in names] + nodes
    run_ngspice(directory, "oppoint.sp", operating_point_deck(header, netlist, lna_ports, vectors))

    points = {}
    for mode, _ in MODES:
        values = read_vectors(Path(directory) / f"oppoint_{mode}.raw", vectors)

        def voltage(net):
            name = node(net)
            return 0.0 if name is None else values[name]

        for role, (collector, base, emitter) in ROLES.items():
            points[mode, role] = {
                "ic_ma": 1e3 * sum(values[name] for name in currents[role]),
                "vce_v": voltage(collector) - voltage(emitter),
                "vbe_v": voltage(base) - voltage(emitter),
            }
    return points


# NOISE PARAMETERS
def fit_noise_parameters(admittances, factors):
    """Fmin, Rn and Yopt from noise factors F (linear) at source admittances Ys.

    F = Fmin + (Rn/Gs)|Ys - Yopt|^2 is linear in A = Fmin - 2 Rn Gopt, B = Rn,
    C = Rn |Yopt|^2 and D = -2 Rn Bopt over the terms 1, Gs + Bs^2/Gs, 1/Gs and Bs/Gs.
    """
    admittances = np.asarray(admittances, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if admittances.shape != factors.shape or admittances.size < 5:
        raise ValueError(f"{admittances.size} source admittances and {factors.size} noise factors, "
                         "at least five pairs needed")
    if not np.all(np.isfinite(factors)) or np.any(factors < 1):
        raise ValueError(f"noise factors out of range: {factors}")
    conductance, susceptance = admittances.real, admittances.imag
    if np.any(conductance <= 0):
        raise ValueError("every source conductance must be positive")

    terms = np.column_stack([np.ones_like(conductance),
                             conductance + susceptance ** 2 / conductance,
                             1 / conductance,
                             susceptance / conductance])
    if np.linalg.matrix_rank(terms) < 4:
        raise ValueError("the source admittances do not determine four noise parameters")
    (a, b, c, d), *_ = np.linalg.lstsq(terms, factors, rcond=None)
    residual = np.max(np.abs(terms @ np.array([a, b, c, d]) - factors) / factors)
    if residual > FIT_TOLERANCE:
        raise ValueError(f"noise factors depart from the two-port form by {residual:.2e}")

    rn = b
    if not rn > 0:
        raise ValueError(f"fitted Rn is {rn:g} ohm")
    b_opt = -d / (2 * rn)
    g_opt_squared = c / rn - b_opt ** 2
    if not g_opt_squared > 0:
        raise ValueError(f"fitted Gopt^2 is {g_opt_squared:g} S^2")
    g_opt = math.sqrt(g_opt_squared)
    f_min = a + 2 * rn * g_opt
    return f_min, rn, complex(g_opt, b_opt)


def source_elements(admittance, freq):
    """Resistance, inductance and capacitance in series that present 1/Ys at freq."""
    impedance = 1 / admittance
    omega = 2 * math.pi * freq
    capacitance = 1 / (omega * SOURCE_OFFSET_OHM)
    inductance = (impedance.imag + SOURCE_OFFSET_OHM) / omega
    if impedance.real <= 0 or inductance <= 0:
        raise ValueError(f"source admittance {admittance} cannot be drawn")
    return impedance.real, inductance, capacitance


def noise_deck(title, block, admittances, freq, probes=None):
    """A deck that runs .noise once per source admittance around a block between in and out.

    The source impedance and the load are noiseless, so each run's input-referred noise is
    the block's own, and F = 1 + v^2 / (4 k T0 Rs) at every circuit temperature.
    """
    resistance, inductance, capacitance = source_elements(admittances[0], freq)
    runs = ["set num_threads=1"]
    if probes:
        # A save list would also drop the noise vectors, so the probes are copied by let.
        runs += ["op"] + [f"let {name} = {expression}" for name, expression in probes.items()]
        runs += [f"write noise_op.raw {' '.join(probes)}", "destroy all"]
    for index, admittance in enumerate(admittances):
        point_resistance, point_inductance, _ = source_elements(admittance, freq)
        runs += [f"alter rsource = {point_resistance!r}",
                 f"alter lsource = {point_inductance!r}",
                 f"noise v(out) vin lin 1 {freq!r} {freq!r}",
                 "setplot noise1",
                 f"write noise_{index}.raw frequency inoise_spectrum",
                 "destroy all"]
    runs = "\n".join(runs)
    return f"""{title}
{block.strip()}

* NOISELESS SOURCE AND LOAD
vin emf 0 dc 0 ac 1
rsource emf source_l {resistance!r} noisy=0
lsource source_l source_c {inductance!r}
csource source_c in {capacitance!r}
cload out load {BLOCK_F}
rload load 0 50 noisy=0

.control
{runs}
.endc
.end
"""


def noise_parameters(directory, title, block, freq=FREQ, admittances=SOURCE_ADMITTANCES, probes=None):
    """Fmin (linear), Rn, Yopt of the block, and the probes (name to expression) at its operating point."""
    directory = Path(directory)
    run_ngspice(directory, "noise.sp", noise_deck(title, block, admittances, freq, probes))
    probed = read_vectors(directory / "noise_op.raw", list(probes)) if probes else {}
    factors = []
    for index, admittance in enumerate(admittances):
        path = directory / f"noise_{index}.raw"
        plot = rawfile.last_plot(path, ("frequency", "inoise_spectrum"))
        frequency = np.real(plot["frequency"])
        density = np.real(plot["inoise_spectrum"])
        if frequency.size != 1 or abs(frequency[0] - freq) > 1e-9 * freq or not np.isfinite(density[0]):
            raise OperatingPointError(f"{path}: no input noise at {freq:g} Hz")
        resistance = (1 / admittance).real
        factors.append(1 + density[0] ** 2 / (4 * BOLTZMANN * T0 * resistance))
    f_min, rn, y_opt = fit_noise_parameters(admittances, factors)
    return f_min, rn, y_opt, probed


def q1_noise(directory, header, units, point):
    """Q1's units alone, emitter grounded, fed at the amplifier's Vbe and Vce."""
    lines = "\n".join(device.line("out", "in", "0", "0") for device in units)
    block = f""".include {header}

* BIAS FEEDS, OPEN AT 28 GHZ
vbase base_feed 0 {point['vbe_v']!r}
lbase base_feed in {FEED_H}
vcollector collector_feed 0 {point['vce_v']!r}
lcollector collector_feed out {FEED_H}

* Q1, FROM THE EXTRACTED CORE
{lines}
"""
    probes = {f"ic_{device.name}": f"@q.{device.name}.qnpn13g2[ic]" for device in units}
    folder = Path(directory) / "q1_noise"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((Path(directory) / ".spiceinit").read_text())
    f_min, rn, y_opt, probed = noise_parameters(folder, "Noise parameters of Q1 at its operating point",
                                                block, probes=probes)

    current_ma = 1e3 * sum(probed.values())
    if abs(current_ma - point["ic_ma"]) > BIAS_TOLERANCE * abs(point["ic_ma"]):
        raise OperatingPointError(f"Q1 alone draws {current_ma:.4f} mA at the amplifier's Vbe and Vce, "
                                  f"the amplifier {point['ic_ma']:.4f} mA")
    return f_min, rn, y_opt, current_ma


# MAIN
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise OperatingPointError(f"{name} is not set")
    return value


def measure():
    directory = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()

    core_ports, _ = subcircuit(netlist, CELL)
    roles = assign_roles(read_hbts(netlist))
    write_spiceinit(directory)
    points = operating_points(directory, header, netlist, roles, core_ports)
    f_min, _, y_opt, current_ma = q1_noise(directory, header, roles["q1"], points["hg", "q1"])

    figures = {}
    for (mode, role), values in points.items():
        for name, value in values.items():
            figures[f"{mode}_{role}_{name}"] = value
    z_opt = 1 / y_opt
    figures["q1_nfmin_db"] = 10 * math.log10(f_min)
    figures["q1_zopt_re_ohm"] = z_opt.real
    figures["q1_zopt_im_ohm"] = z_opt.imag
    for name, value in figures.items():
        if not math.isfinite(value):
            raise OperatingPointError(f"{name} is {value}")
    comments = [f"{role} units: {len(units)}" for role, units in roles.items()]
    comments.append(f"q1 alone at the high-gain bias draws {current_ma:.4f} mA")
    return figures, comments


def main():
    try:
        figures, comments = measure()
    except (OperatingPointError, rawfile.RawError, ValueError) as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1

    for comment in comments:
        print(f"# {comment}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
