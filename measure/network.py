import numpy as np

# Signal nodes of the cut blocks, in the order of the stage deck's ports
BLOCK_PORTS = ("rfin", "rfout", "n1", "n2", "b4", "p1", "p2", "core_vss2")
INTERSTAGE_PORTS = ("n1", "n2")


class Network:
    """Nodal admittance matrix of a linear network over frequency.

    Node "0" is the reference, and every node named in grounded is tied to it.
    """

    def __init__(self, frequency, nodes, grounded=()):
        self.frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        self.s = 2j * np.pi * self.frequency
        self.nodes = list(nodes)
        self.reference = {"0", *grounded}
        if self.reference & set(self.nodes) or len(set(self.nodes)) != len(self.nodes):
            raise ValueError("nodes must be unique and must not include the reference or a grounded node")
        self.index = {name: number for number, name in enumerate(self.nodes)}
        self.matrix = np.zeros((self.frequency.size, len(self.nodes), len(self.nodes)), dtype=complex)

    def _add(self, row, column, value):
        if row not in self.reference and column not in self.reference:
            self.matrix[:, self.index[row], self.index[column]] += value

    def admittance(self, a, b, value):
        value = np.broadcast_to(value, self.frequency.shape)
        self._add(a, a, value)
        self._add(b, b, value)
        self._add(a, b, -value)
        self._add(b, a, -value)

    def impedance(self, a, b, value):
        self.admittance(a, b, 1 / np.broadcast_to(value, self.frequency.shape))

    def source(self, a, b, control, gain):
        """A current gain * V(control) that flows out of node a, through the source, into node b."""
        gain = np.broadcast_to(gain, self.frequency.shape)
        self._add(a, control, gain)
        self._add(b, control, -gain)

    def coupled(self, first, second, self_impedance, mutual):
        """Two branches (a, b) with equal self impedance and a mutual impedance."""
        z = np.empty((self.frequency.size, 2, 2), dtype=complex)
        z[:, 0, 0] = z[:, 1, 1] = self_impedance
        z[:, 0, 1] = z[:, 1, 0] = mutual
        y = np.linalg.inv(z)
        for row, (row_a, row_b) in enumerate((first, second)):
            for column, (column_a, column_b) in enumerate((first, second)):
                for node, sign in ((row_a, 1), (row_b, -1)):
                    for other, other_sign in ((column_a, 1), (column_b, -1)):
                        self._add(node, other, sign * other_sign * y[:, row, column])

    def ports(self, names):
        """Admittance matrix seen at the named nodes, every other node left floating."""
        kept = [self.index[name] for name in names]
        inner = [number for number in range(len(self.nodes)) if number not in kept]
        y = self.matrix
        outer = y[:, kept][:, :, kept]
        if not inner:
            return outer
        return outer - y[:, kept][:, :, inner] @ np.linalg.solve(y[:, inner][:, :, inner], y[:, inner][:, :, kept])


def s_from_y(y, z0=50.0):
    identity = np.eye(y.shape[-1])
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def pair_frame_ports(y):
    """Admittances of the cut blocks with the coil pair joined to n1 and n2 again."""
    joined = np.zeros((len(BLOCK_PORTS), len(BLOCK_PORTS) - 2))
    for number, name in enumerate(BLOCK_PORTS):
        target = {"p1": "n1", "p2": "n2"}.get(name, name)
        joined[number, [port for port in BLOCK_PORTS if port not in ("p1", "p2")].index(target)] = 1
    return np.einsum("ij,fjk,kl->fil", joined.T, y, joined)


# LNA MODEL
# The same equations as model/lna.va in the small signal, so the fits can see the model's own
# admittances. A coupling named X is X_g + s X_c (+ s^2 X_s2 for the bounce), rolled off by the
# pole at 1/tau_coupling.

def coupling(parameters, name, s):
    curvature = s * s * parameters[f"{name}_s2"] if f"{name}_s2" in parameters else 0
    return (parameters[f"{name}_g"] + s * parameters[f"{name}_c"] + curvature) / (1 + s * parameters["tau_coupling"])


def lna(parameters, frequency, mode, frame):
    """Small-signal admittances of the model.

    Frames: "blocks" is the stage deck (the coil pair's far ends at p1 and p2, no Ct, the core's
    vss2 a port and its strap left out); "interstage" is n1 and n2 with the pair in place and
    rfin, rfout and Q4's base grounded; "lna" is rfin and rfout.
    """
    p = parameters
    blocks = frame == "blocks"
    grounded = {"interstage": ("rfin", "rfout", "b4")}.get(frame, ())
    ports = {"blocks": BLOCK_PORTS, "interstage": INTERSTAGE_PORTS, "lna": ("rfin", "rfout")}[frame]
    inner = ["rfin", "rfout", "n1", "n2", "b4", "core_vss2", "pi1", "bounce", "ret", "vcoil", "core_vss", "core_vcc",
             "decap", "pi4", "c5", "vout"] + (["p1", "p2"] if blocks else [])
    net = Network(frequency, list(ports) + [node for node in inner if node not in ports and node not in grounded],
                  grounded)
    s = net.s
    low = mode == "lg"
    share = p["lg_share"] if low else 1.0
    prefix = "lg_" if low else ""

    # stage 1
    r1, l1, c1 = (p[f"{prefix}{name}"] for name in ("r1", "l1", "c1"))
    net.impedance("rfin", "pi1", r1 + s * l1)
    net.admittance("pi1", "0", s * c1)
    # V(bounce) is the core's vss seen through a copy of the input loop
    net.admittance("bounce", "0", 1 + 0 * s)
    net.source("bounce", "0", "core_vss", -coupling(p, "bounce", s) / (1 + s * c1 * r1 + s * s * l1 * c1))
    current1 = p["gm1"] / (1 + s * p[f"{prefix}tau1"])   # stage current per volt on c1
    for control in ("pi1", "bounce"):
        net.source("n1", "0", control, share * current1)
        net.source("core_vcc", "0", control, (1 - share) * current1)
        net.source("core_vss", "0", control, current1 * coupling(p, f"{prefix}base1", s))
    net.source("n1", "0", "core_vss", coupling(p, "cascode", s))
    net.source("rfin", "0", "core_vss", coupling(p, "input", s))
    net.source("rfin", "0", "n1", coupling(p, "reverse1", s))

    # interstage
    far1, far2 = ("p1", "p2") if blocks else ("n1", "n2")
    net.admittance("n1", "core_vss", p["g1"] + s * p["cn1"])
    net.admittance("n2", "core_vss", p["g2"] + s * p["cn2"])
    net.admittance("n1", "0", s * p["cp1"] + (p["lg_dg1"] + s * p["lg_dc1"] if low else 0))
    net.admittance("n2", "0", s * p["cp2"])
    net.admittance("n1", "n2", s * p["cc"])
    net.coupled((far1, "ret"), (far2, "ret"), p["rcoil"] + s * p["lcoil"], s * p["mcoil"])
    net.impedance("ret", "vcoil", p["rm"] + s * p["lroute"])
    net.admittance("vcoil", "core_vss", s * p["ccoil"])
    net.admittance("vcoil", "core_vcc", 1 / p["rtap"] + 0 * s)
    net.impedance("core_vss", "0", p["rstrap"] + s * p["lstrap"])
    net.impedance("core_vss", "core_vss2", p["rgg"] + 1 / (s * p["cgg"]))       # Cgg
    net.impedance("core_vss", "core_vcc", p["rbias"] + 1 / (s * p["cbias"]))    # the rest of the core
    if not blocks:
        net.admittance("n2", "b4", s * p["ct"])

    # supply
    net.impedance("core_vcc", "0", p["rfeed"] + s * p["lfeed"])
    net.impedance("core_vcc", "decap", p["rsupply"] + 0 * s)
    net.admittance("decap", "core_vss2", s * p["csupply"])
    if not blocks:
        net.impedance("core_vss2", "0", p["rstrap2"] + s * p["lstrap2"])

    # stage 2
    net.admittance("b4", "0", p["gb4"] + 0 * s)
    net.impedance("b4", "pi4", p["r4"] + s * p["l4"])
    net.admittance("pi4", "0", s * p["c4"])
    net.admittance("b4", "core_vss2", coupling(p, "q4", s))
    current2 = p["gm2"] / (1 + s * p["tau2"])
    net.source("c5", "0", "pi4", current2)
    net.source("core_vss2", "0", "pi4", current2 * coupling(p, "base2", s))
    net.source("core_vss", "0", "pi4", current2 * coupling(p, "substrate2", s))
    net.source("b4", "0", "c5", coupling(p, "reverse2", s))
    net.source("n1", "0", "c5", coupling(p, "feedback1", s))
    net.source("n2", "0", "c5", coupling(p, "feedback2", s))

    # output match
    net.admittance("c5", "vout", p["g5"] + 0 * s)
    net.admittance("c5", "core_vss2", s * p["cn5"])
    net.admittance("c5", "core_vss", s * p["cs5"])
    net.impedance("c5", "vout", p["rout"] + s * p["lout"])
    net.admittance("vout", "core_vss2", s * p["cvout"])
    net.admittance("vout", "core_vcc", 1 / p["rvout"] + 0 * s)
    net.admittance("c5", "rfout", s * p["cout"])
    return net.ports(ports)
