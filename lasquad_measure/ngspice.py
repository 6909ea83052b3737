# ============================================================================
#  ngspice.py              decks written and run by command benches
# ============================================================================

import os
import subprocess

from . import MeasurementError


def run_spice(folder, name, text):
    """Write folder/name.sp, run it in batch and keep its output in name.log."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "error" in output.lower():
        raise MeasurementError(f"ngspice failed on {deck}")


def bench_deck(root, name, header, cells):
    """A committed deck of benches/, with this run's header and cells included.

    signoff supplies models and cells to a plain deck itself, so a command
    bench that runs one puts them in after the title line and points the
    deck's own includes of spice/ at the project root.
    """
    path = os.path.join(root, "benches", name)
    if not os.path.isfile(path):
        raise MeasurementError(f"missing deck {path}")
    with open(path) as handle:
        title, *body = handle.read().split("\n")
    lines = [title, f".include {header}", f".include {cells}"]
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("spice/"):
            line = f".include {os.path.join(root, words[1])}"
        lines.append(line)
    return "\n".join(lines)


def command_inputs():
    """Header, run folder and netlist text that signoff hands a command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        folder = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            return header, folder, handle.read()
    except KeyError as error:
        raise MeasurementError(f"no {error} in the environment") from error
    except OSError as error:
        raise MeasurementError(str(error)) from error
