import os
import subprocess
from pathlib import Path

ENVIRONMENT = {**os.environ, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}


class SpiceError(ValueError):
    pass


# NETLISTS

def logical_lines(text, where):
    """Statements of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{where}: continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name, where):
    """Ports, in lower case, and body lines of one .subckt in a netlist's text."""
    ports, body = None, []
    for line in logical_lines(text, where):
        tokens = line.split()
        head = tokens[0].lower()
        if ports is None:
            if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
                ports = [token.lower() for token in tokens[2:] if "=" not in token]
        elif head == ".ends":
            return ports, body
        else:
            body.append(line)
    if ports is None:
        raise SpiceError(f"{where}: no .subckt {name}")
    raise SpiceError(f"{where}: .subckt {name} has no .ends")



def instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    return words[0], plain[:-1], plain[-1], [word for word in words[1:] if "=" in word]


# RUNS

def run(deck, directory):
    """Run one deck in batch mode, its output kept beside it as NAME.log."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, capture_output=True,
                                text=True, env=ENVIRONMENT)
    except OSError as error:
        raise SpiceError(f"ngspice did not start: {error}") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    # ngspice exits 0 after an error inside .control, so its output is searched as well.
    errors = [line for line in output.splitlines()
              if "error" in line.lower() or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise SpiceError(f"ngspice failed on {deck.name}: {detail} (see {log})")
