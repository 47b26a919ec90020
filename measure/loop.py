"""Phase margin of the two beta-helper mirror loops, each measured in place in the whole LNA.

Run by signoff with no argument, on the extracted core: each loop is cut at its helper
PMOS's gate, where the pin drives it, and a series voltage and a shunt current are injected
there in turn (Tian's method). The LNA runs on its coils, route estimates and mounting
estimates, rfin and rfout in 50 ohm, low_gain through 1 kohm, and each reference pin fed by
a PMOS current mirror on vcc, as a user's source on the IP's own supply, with 50 fF or 1 pF
at the pin. Both modes, both pin loads and both mirrors make eight loops, and
phase_margin_deg is the worst of them.

Self-heating is off in these decks. ngspice's AC model of it has the wrong sign below the
thermal pole: at the fast corners it turned the loop's gain at 1 kHz negative, and its
phase came back to -96 deg only above 1 MHz, where the loops cross unity between 50 and
100 MHz. benches/mirror_step.sp and benches/mirror_tone.sp run the loops with self-heating on.

With a folder as its argument it measures the loop_*.raw files found there.
"""
import glob
import os
import sys

import numpy as np

from measure import rawfile, spice

DRIVE = "v(drive_v)"  # voltage injection run, loop output side of the break
LINE = "v(line_v)"  # voltage injection run, loop input side of the break
PROBE = "i(probe_i)"  # current injection run, current of the series source

MODES = (("hg", 0.0), ("lg", 1.2))              # name, low_gain source in V
PIN_LOADS = (("50ff", "50f"), ("1pf", "1p"))    # name, capacitance at each reference pin
MIRRORS = (1, 2)
SWEEP = "dec 40 1k 100g"
REFERENCE = 0.5e-3                              # each pin's current in A


class LoopError(Exception):
    pass


def loop_gain(drive_v, line_v, probe_i):
    """Return ratio from both injection runs. The current injection is 1 A into the line side."""
    voltage_ratio = -drive_v / line_v
    current_ratio = -probe_i / (probe_i + 1.0)
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_margin(frequency, gain):
    """Lowest phase margin in degrees over every unity crossing of |gain|."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise LoopError("loop gain needs at least two frequencies")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopError("loop gain holds zero or non-finite points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequency must rise from above zero")

    magnitude = np.log(np.abs(gain))
    if magnitude[0] <= 0:
        raise LoopError(f"|T| is {np.abs(gain[0]):.3g} at {frequency[0]:.3g} Hz, not above 1")
    if gain[0].real <= 0:
        raise LoopError(f"T at {frequency[0]:.3g} Hz has phase {np.degrees(np.angle(gain[0])):.0f} deg, so the loop is not negative feedback")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log(frequency)
    margins = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((180.0 + crossing, np.exp(log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))))
    if not margins:
        raise LoopError(f"|T| never reaches 1 up to {frequency[-1]:.3g} Hz")
    return min(margins)


def measure_file(path):
    plot = rawfile.last_plot(path, ("frequency", DRIVE, LINE, PROBE))
    frequency = plot["frequency"].real
    gain = loop_gain(plot[DRIVE], plot[LINE], plot[PROBE])
    try:
        return phase_margin(frequency, gain)
    except LoopError as error:
        raise LoopError(f"{path}: {error}") from error


def loop_name(path):
    stem = os.path.splitext(os.path.basename(path))[0]
    return stem[len("loop_"):]


# DECK

def cut_core(ports, body):
    """The extracted core as lna_core_loop, each helper's gate on a net gateN of its own,
    with pinN and gateN added to its ports, and every HBT's self-heating off."""
    lines = [f"{line} selft=0" if line[0] in "xX" and spice.instance(line)[2].lower() == "npn13g2" else line for line in body]
    for mirror in MIRRORS:
        pin = f"pin{mirror}"
        helpers = [index for index, line in enumerate(lines) if line[0] in "xX"
                   and spice.instance(line)[2].lower() == "sg13_lv_pmos" and spice.instance(line)[1][1].lower() == pin]
        if len(helpers) != 1:
            raise LoopError(f"{len(helpers)} sg13_lv_pmos gates on {pin} in the extracted core, one expected")
        words = lines[helpers[0]].split()
        words[2] = f"gate{mirror}"      # d g s b: the gate is the second node
        lines[helpers[0]] = " ".join(words)
        if pin not in ports:
            ports = ports + [pin]
        ports = ports + [f"gate{mirror}"]
    return "\n".join([f".subckt lna_core_loop {' '.join(ports)}", *lines, ".ends lna_core_loop", ""]), ports


def wrapper_lines(body, core_ports, cut_ports):
    """The body of lna.sp at the deck's top level, its core replaced by the cut one."""
    lines = []
    for line in body:
        if line[0] in "xX" and spice.instance(line)[2].lower() == "lna_core":
            name, nodes, _, _ = spice.instance(line)
            if len(nodes) != len(core_ports):
                raise LoopError(f"circuits/lna.sp gives lna_core {len(nodes)} nodes, the extraction has {len(core_ports)} ports")
            extra = cut_ports[len(core_ports):]
            line = " ".join([name, *nodes, *extra, "lna_core_loop"])
        lines.append(line)
    if not any("lna_core_loop" in line for line in lines):
        raise LoopError("circuits/lna.sp holds no lna_core instance")
    return lines


def reference_source(mirror):
    """A PMOS mirror on vcc feeding one reference pin, its load set by .param pincap."""
    return [f"ibias{mirror} dref{mirror} 0 {REFERENCE:g}",
            f"xmd{mirror} dref{mirror} dref{mirror} vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4",
            f"xmo{mirror} iref{mirror} dref{mirror} vcc vcc sg13_lv_pmos w=40u l=0.5u ng=4",
            f"cpin{mirror} iref{mirror} 0 {{pincap}}"]


def control_lines():
    lines = ["save " + " ".join(f"v(pin{m}) v(gate{m}) vinj{m}#branch" for m in MIRRORS)]
    for mode, volts in MODES:
        for load, capacitance in PIN_LOADS:
            lines += [f"alterparam mode={volts}", f"alterparam pincap={capacitance}", "reset"]
            for mirror in MIRRORS:
                lines += [f"alter @vinj{mirror}[acmag]=1", f"ac {SWEEP}", "set voltage_plot=$curplot",
                          f"alter @vinj{mirror}[acmag]=0", f"alter @iinj{mirror}[acmag]=1", f"ac {SWEEP}",
                          f"alter @iinj{mirror}[acmag]=0",
                          f"let drive_v = {{$voltage_plot}}.v(pin{mirror})",
                          f"let line_v = {{$voltage_plot}}.v(gate{mirror})",
                          f"let probe_i = vinj{mirror}#branch",
                          f"write loop_{mode}_{load}_mirror{mirror}.raw drive_v line_v probe_i"]
    return lines


def write_deck(root, directory, header, netlist):
    with open(netlist) as handle:
        core_ports, core_body = spice.subckt(handle.read(), "lna_core", netlist)
    with open(os.path.join(root, "circuits", "lna.sp")) as handle:
        _, lna_body = spice.subckt(handle.read(), "lna", "circuits/lna.sp")
    core_text, cut_ports = cut_core(core_ports, core_body)
    cut_path = os.path.join(directory, "cut.spice")
    with open(cut_path, "w") as handle:
        handle.write(core_text)

    lines = ["Beta-helper mirror loops in place in the LNA, cut at each helper's gate",
             f".include {header}", f".include {netlist}", f".include {cut_path}",
             f".include {os.path.join(root, 'circuits', 'coil.sp')}",
             f".include {os.path.join(root, 'circuits', 'coupled_coils.sp')}",
             ".param mode=0 pincap=50f mount=1",
             "vcc supply 0 {vdd}",
             f".include {os.path.join(root, 'benches', 'mounting.sp')}",
             "vmode mode_src 0 {mode}", "rmode mode_src low_gain 1k",
             "rsource rfin 0 50", "rload rfout 0 50",
             # 1 Tohm from every node to ground. Without it the operating point in high gain at
             # slow_hot, with the holder of c4 in the core, failed to converge. At tt, slow_cold,
             # fast_cold and fast_hot the margins read the same with and without it to 0.01 deg.
             ".option rshunt=1e12"]
    for mirror in MIRRORS:
        lines += reference_source(mirror)
        lines += [f"vinj{mirror} pin{mirror} gate{mirror} dc 0 ac 0", f"iinj{mirror} 0 gate{mirror} dc 0 ac 0"]
    lines += wrapper_lines(lna_body, core_ports, cut_ports)
    path = os.path.join(directory, "loops.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([*lines, ".control", "set num_threads=1", *control_lines(), ".endc", ".end", ""]))
    return path


# FIGURES

def measure_folder(folder):
    paths = sorted(glob.glob(os.path.join(folder, "loop_*.raw")))
    if not paths:
        raise LoopError(f"no loop_*.raw in {folder}")
    return {loop_name(path): measure_file(path) for path in paths}


def main(argv):
    if len(argv) > 1:
        print("usage: python3 -m measure.loop [DIR]", file=sys.stderr)
        return 2
    try:
        if argv:
            results = measure_folder(argv[0])
        else:
            try:
                directory = os.environ["SIGNOFF_DIR"]
                header = os.environ["SIGNOFF_HEADER"]
                netlist = os.environ["SIGNOFF_NETLIST"]
            except KeyError as missing:
                raise LoopError(f"{missing.args[0]} is not set; run from signoff or give a folder") from None
            spice.run(write_deck(os.getcwd(), directory, header, netlist), directory)
            results = measure_folder(directory)
            expected = {f"{mode}_{load}_mirror{mirror}" for mode, _ in MODES for load, _ in PIN_LOADS for mirror in MIRRORS}
            if set(results) != expected:
                raise LoopError(f"loops {sorted(set(results))} written, {sorted(expected)} expected")
    except (LoopError, rawfile.RawError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, (margin, crossover) in results.items():
        print(f"phase_margin_{name}_deg = {margin:.2f}")
        print(f"unity_gain_{name}_mhz = {crossover / 1e6:.2f}")
    print(f"phase_margin_deg = {min(margin for margin, _ in results.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
