"""Model bench: block runs, fit, and one whole-circuit run"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import model, upconv
from .waveform import RecordError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TOP = ROOT / "spice" / "prolinea.spice"
CONTROL = ROOT / "build" / "netlist" / "mixer_ctrl.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
BLOCKS = ["gm_two_tone", "output_sweep", "gm_sweep", "conversion", "network", "noise"]
WORKERS = 3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"{name} is not set; the model bench runs under signoff")
    return value


def stdcells():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def deck_source(name):
    """The block decks of benches/model, and the upconv bench's deck for the whole circuit."""
    if name == "upconv":
        return ROOT / "benches" / "upconv.sp"
    return DECKS / f"{name}.sp"


def write_deck(name, folder, values):
    """Put the configured netlist and the top in front of one deck, in place of its includes.

    The leaves come only from $SIGNOFF_NETLIST, never from spice/leaves.spice, so
    that the configured view (the extracted core) is the one simulated. The
    control logic is no configured cell and comes from its own netlist.
    """
    source = [line for line in deck_source(name).read_text().splitlines()
              if not line.startswith(".include")]
    lines = [source[0],
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {TOP}",
             f".include {CONTROL}",
             f".include {stdcells()}",
             f".include {FIXTURE}"]
    for line in source[1:]:
        if line.startswith(".param"):
            for key, value in values.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value:g}", line)
        lines.append(line)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(name, folder, values):
    """Run one deck in the run folder, failing on an error or a redefined subcircuit."""
    deck = write_deck(name, folder, values)
    log = folder / f"{name}.log"
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or not text:
        raise RecordError(f"{name}: ngspice failed, see {log}")
    check_log(name, text)


def check_log(name, text):
    """Fail on an ngspice error, or on a subcircuit that came in twice.

    ngspice keeps the first definition of a subcircuit and only warns about the
    rest, so a leaf included ahead of the configured netlist would be simulated in
    its place.
    """
    for line in text.splitlines():
        lowered = line.lower()
        if "redefinition" in lowered:
            raise RecordError(f"{name}: {line.strip()}, so a leaf came in twice")
        if lowered.startswith("error") or "fatal error" in lowered:
            raise RecordError(f"{name}: {line.strip()}")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    values = {"hl": float(os.environ.get("SIGNOFF_HL", "1"))}

    # Run the block decks and the whole circuit three at a time, one thread each
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(simulate, name, folder, values) for name in ["upconv"] + BLOCKS]
        for run in runs:
            run.result()

    # Fit the model and compare it with the whole circuit
    parameters = model.fit(folder, TOP)
    gain = model.gain_db(parameters)
    transistor = upconv.measure(read_wrdata(folder / "upconv.txt"))["gain_db"]
    figures = {
        "gain_db": gain,
        "transistor_gain_db": transistor,
        "gain_error_db": abs(gain - transistor),
        "oip3_dbm": model.oip3_dbm(parameters),
        "op1db_dbm": model.op1db_dbm(parameters),
        "lo_feedthrough_dbm": model.lo_feedthrough_dbm(parameters),
        "noise_dbm_hz": model.noise_dbm_hz(parameters),
        "noise_figure_db": model.noise_figure_db(parameters),
        "g1_ms": 1e3 * parameters.g1,
        "conversion_ms": 1e3 * parameters.conversion,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"model bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
