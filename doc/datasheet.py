"""Writes doc/datasheet.md from doc/datasheet_template.md and the folders of one full signoff run.

Run as python3 doc/datasheet.py RUN_NAME [build/signoff/lna/spec] after `signoff run signoff/lna_core.toml`,
`signoff run signoff/lna.toml` and `make oppoint`. RUN_NAME names that run in the text. Fails when any
figure it needs is missing.
"""

import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure.sweeps import SweepError, read_figures  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
TEMPLATE = "doc/datasheet_template.md"
OUTPUT = "doc/datasheet.md"
OPPOINT = "build/sweeps/oppoint"
CORE_REPORT = "build/signoff/lna_core/report.json"
GDS = "build/gds/lna_core.gds"

POWER_UP = "power-up in high gain, references after vcc, then mode changes"
BURST = "0 dBm at 28 GHz into rfin in standby, then turn-on with the tone at -40 dBm"

# parameter, conditions, bench, figure, unit, digits, source
ELECTRICAL = (
    ("High-gain S21, lowest in band", "26.5 to 29.5 GHz", "sparam", "hg_s21_min_db", "dB", 1, "core"),
    ("High-gain S21", "28 GHz", "sparam", "hg_s21_28_db", "dB", 1, "core"),
    ("Low-gain S21", "28 GHz", "sparam", "lg_s21_28_db", "dB", 1, "core"),
    ("Gain step", "28 GHz", "sparam", "gain_step_db", "dB", 1, "core"),
    ("High-gain S11, highest in band", "26.5 to 29.5 GHz", "sparam", "hg_s11_max_db", "dB", 1, "core"),
    ("Low-gain S11, highest in band", "26.5 to 29.5 GHz", "sparam", "lg_s11_max_db", "dB", 1, "core"),
    ("Rejection", "S21 at 28 GHz over S21 at 39 GHz, high gain", "sparam", "hg_rejection_db", "dB", 1, "core"),
    ("Rejection, lowest over 37 to 40 GHz", "high gain", "sparam", "hg_rejection_band_db", "dB", 1, "core"),
    ("Interstage zero", "high-gain S21", "sparam", "hg_notch_ghz", "GHz", 2, "core"),
    ("Rollett K, lowest", "1 to 60 GHz, high gain", "sparam", "hg_k_min", "", 0, "core"),
    ("Rollett K, lowest", "1 to 60 GHz, low gain", "sparam", "lg_k_min", "", 0, "core"),
    ("abs(delta), highest", "1 to 60 GHz, high gain", "sparam", "hg_delta_max", "", 3, "core"),
    ("abs(delta), highest", "1 to 60 GHz, low gain", "sparam", "lg_delta_max", "", 3, "core"),
    ("Rollett K, lowest, twice the mounting", "1 to 60 GHz, high gain", "sparam_mount2x", "hg_k_min", "", 1, "core"),
    ("Rollett K, lowest, twice the mounting", "1 to 60 GHz, low gain", "sparam_mount2x", "lg_k_min", "", 1, "core"),
    ("Noise figure", "28 GHz, high gain", "noise", "hg_nf_db", "dB", 2, "core"),
    ("Input 1 dB compression", "28 GHz, low gain", "p1db", "lg_ip1db_dbm", "dBm", 1, "core"),
    ("Input 1 dB compression", "28 GHz, high gain", "p1db", "hg_ip1db_dbm", "dBm", 1, "core"),
    ("Input IP3", "two tones at 28.00 and 28.01 GHz, high gain", "model", "hg_iip3_dbm", "dBm", 1, "model"),
    ("Input IP3", "two tones at 28.00 and 28.01 GHz, low gain", "model", "lg_iip3_dbm", "dBm", 1, "model"),
    ("High-gain gain in transient", "-40 dBm at 28 GHz, after a mode change", "function", "hg_gain_db", "dB", 1, "core"),
    ("Supply power", "high gain, references included", "function", "power_mw", "mW", 1, "core"),
    ("Largest HBT Vce", "both compression sweeps", "p1db", "vce_max_v", "V", 2, "core"),
    ("Largest HBT Vce", POWER_UP, "function", "vce_max_v", "V", 2, "core"),
    ("Largest sg13_lv terminal pair", POWER_UP, "function", "mos_max_v", "V", 2, "core"),
    ("Reference pin below vcc", "0.5 mA, the lower of the two pins", "function", "pin_headroom_v", "V", 2, "core"),
    ("Standby supply current", "both references at 0 A", "standby", "standby_ma", "mA", 3, "core"),
    ("Largest HBT Vce in standby", BURST, "standby", "vce_max_v", "V", 2, "core"),
    ("Largest sg13_lv terminal pair in standby", BURST, "standby", "mos_max_v", "V", 2, "core"),
    ("Turn-on time", "references stepped to 0.5 mA, gain within 1 dB", "standby", "turn_on_ns", "ns", 1, "core"),
    ("Bias loop phase margin", "both mirrors in place, both modes, 50 fF or 1 pF at the pins", "mirror",
     "phase_margin_deg", "deg", 1, "core"),
    ("Model S21 less transistor S21, largest", "28 GHz, both modes", "model", "s21_error_db", "dB", 2, "model"),
    ("Model interstage zero", "Y21 of the model's pair", "model", "zero_ghz", "GHz", 2, "model"),
    ("Model noise figure", "28 GHz, high gain", "model", "hg_nf_db", "dB", 2, "model"),
)
SOURCES = {"core": "extracted core", "model": "model"}
ROLES = ("q1", "q2", "q3", "q4", "q5", "qc", "qp", "qk", "qm", "m1_ref", "m1_clamp", "m1_sense",
         "m2_ref", "m2_clamp", "m2_sense")


class DatasheetError(Exception):
    pass


def figures(path):
    try:
        return read_figures(path)
    except SweepError as error:
        raise DatasheetError(str(error)) from None


def bench_figures(spec, bench, corner):
    log = "command.log" if bench in ("model", "mirror") else "post.log"
    return figures(os.path.join(spec, bench, corner, log))


def number(value, digits):
    return f"{value:.{digits}f}"


def electrical(spec):
    lines = ["| parameter | conditions | min | typ | max | unit | source |", "|---|---|---|---|---|---|---|"]
    for parameter, conditions, bench, name, unit, digits, source in ELECTRICAL:
        values = {}
        for corner in CORNERS:
            found = bench_figures(spec, bench, corner)
            if name not in found:
                raise DatasheetError(f"{bench} at {corner} printed no {name}")
            values[corner] = found[name]
        lines.append(f"| {parameter} | {conditions} | {number(min(values.values()), digits)} | "
                     f"{number(values['tt'], digits)} | {number(max(values.values()), digits)} | {unit} | "
                     f"{SOURCES[source]} |")
    return "\n".join(lines)


def oppoint(mode):
    lines = ["| HBT | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    tables = {corner: figures(os.path.join(OPPOINT, corner, "command.log")) for corner in CORNERS}
    for role in ROLES:
        cells = []
        for corner in CORNERS:
            try:
                cells.append(" / ".join(f"{tables[corner][f'{mode}_{role}_{part}']:.{digits}f}"
                                        for part, digits in (("ic_ma", 3), ("vce_v", 2), ("vbe_v", 3))))
            except KeyError as missing:
                raise DatasheetError(f"oppoint at {corner} printed no {missing.args[0]}") from None
        lines.append(f"| {role} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def noise(spec):
    lines = ["| corner | Q1 NFmin (dB) | Q1 optimum source (ohm) | LNA noise figure (dB) |", "|---|---|---|---|"]
    for corner in CORNERS:
        device = figures(os.path.join(OPPOINT, corner, "command.log"))
        achieved = bench_figures(spec, "noise", corner)["hg_nf_db"]
        lines.append(f"| {corner} | {device['q1_nfmin_db']:.2f} | "
                     f"{device['q1_zopt_re_ohm']:.1f} {device['q1_zopt_im_ohm']:+.1f}j | {achieved:.2f} |")
    return "\n".join(lines)


def model_card(spec):
    path = os.path.join(spec, "model", "tt", "lna_model.cards")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing")
    cards = [line.strip() for line in open(path) if line.strip()]
    return "\n".join(cards)


def layout():
    if not os.path.isfile(CORE_REPORT):
        raise DatasheetError(f"{CORE_REPORT} is missing")
    report = json.load(open(CORE_REPORT))
    found = report.get("figures", {})
    if report.get("verdict") != "PASS" or "lna_core.area_um2" not in found or "lna_core.wiring_fF" not in found:
        raise DatasheetError(f"{CORE_REPORT} is not a passing run with the core's area and wiring")
    import klayout.db as db
    layout = db.Layout()
    layout.read(GDS)
    box = layout.top_cell().dbbox()
    return (f"| size | {box.width():.1f} x {box.height():.1f} um |\n"
            f"| area (signoff, `lna_core.area_um2`) | {found['lna_core.area_um2']:.0f} um^2 |\n"
            f"| extracted wiring capacitance (signoff, `lna_core.wiring_fF`) | {found['lna_core.wiring_fF']:.1f} fF |")


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 1
    run = argv[1]
    spec = argv[2] if len(argv) > 2 else "build/signoff/lna/spec"
    try:
        text = open(TEMPLATE).read()
        fills = {"run": run, "electrical": electrical(spec), "oppoint_hg": oppoint("hg"),
                 "oppoint_lg": oppoint("lg"), "noise": noise(spec), "model_card": model_card(spec),
                 "layout": layout()}
        for name, value in fills.items():
            marker = "{{" + name + "}}"
            if marker not in text:
                raise DatasheetError(f"{TEMPLATE} has no {marker}")
            text = text.replace(marker, value)
        if "{{" in text:
            raise DatasheetError(f"{TEMPLATE} holds a marker that nothing fills")
    except (DatasheetError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(OUTPUT, "w") as handle:
        handle.write("<!-- Written by doc/datasheet.py from doc/datasheet_template.md; edit the template. -->\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
