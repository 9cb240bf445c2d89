"""Runs ngspice decks for the command benches, in the bench's own folder."""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


class Environment:
    """What signoff hands a command bench: its folder, header, netlist and corner."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise MeasurementError(f"{error.args[0]} is not set; run this bench through signoff") from None
        self.vct = float(os.environ.get("SIGNOFF_VCT", self.vdd))
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        write_spiceinit(self.folder)

    def deck(self, title, body):
        """A deck that loads the corner's header, the cells and the core above them."""
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'circuits' / 'mondra.spice'}",
            body,
        ])


def write_spiceinit(folder):
    """The PDK's compiled device models, which a command bench must load itself."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(pdk.glob("*.osdi"))
    if not models:
        raise MeasurementError(f"no compiled models in {pdk}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {model}" for model in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text):
    """Writes NAME.sp, runs it, and returns its log; a failed run raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise MeasurementError(f"{name}: {line.strip()} (see {log})")
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    return output


def run_side_by_side(folder, decks):
    """Runs each (name, text) of decks as its own ngspice process at once; any failed run raises.

    MONDRA_NGSPICE_JOBS caps how many run at once, for a machine shared with other work.
    """
    jobs = int(os.environ.get("MONDRA_NGSPICE_JOBS", len(decks)))
    if jobs < 1:
        raise MeasurementError(f"MONDRA_NGSPICE_JOBS is {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, folder, name, text) for name, text in decks]
    failures = []
    logs = []
    for future in futures:
        try:
            logs.append(future.result())
        except MeasurementError as error:
            failures.append(str(error))
    if failures:
        raise MeasurementError("; ".join(failures))
    return logs
