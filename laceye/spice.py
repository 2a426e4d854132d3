# ---------------------------------------------------------------------------
# spice.py  ngspice runs for command benches
# ---------------------------------------------------------------------------
import os
import re
import resource
import subprocess
from pathlib import Path

FAILURES = re.compile(
    r"(?i)(^error|\berror:|aborted|timestep too small|"
    r"no such vector|simulation interrupted|doanalyses|cannot open|not found)",
    re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """Header and cell netlist that signoff hands to a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    return Path(header), Path(netlist)


def corner():
    """Name and parameters of the corner that signoff runs."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "CWIRE")
    values = {name.lower(): os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise SimulationError(f"corner settings missing: {', '.join(missing)}")
    for name in names[2:]:
        values[name.lower()] = float(values[name.lower()])
    return values


def cpu_seconds():
    """CPU time of this process and of every child it has waited for, in s."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def workdir(name):
    """The bench's own run folder."""
    base = Path(os.environ.get("SIGNOFF_DIR") or Path("build/work") / name)
    base.mkdir(parents=True, exist_ok=True)
    return base


def run(deck, folder, log_name=None, timeout_steps=None):
    """Run one deck with ngspice -b and raise on any sign of failure."""
    deck = Path(deck)
    log = Path(folder) / (log_name or deck.with_suffix(".log").name)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=folder, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck.name}: {_tail(text)}")
    found = FAILURES.search(text)
    if found:
        raise SimulationError(f"ngspice reported '{found.group(0)}' on {deck.name}: {_tail(text)}")
    return text


def simulate(folder, name, text):
    """Write name.sp in folder, run it, and raise on a FAIL line that the deck echoes."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        log = run(path, folder)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from None
    failed = [line.strip() for line in log.splitlines() if line.startswith("FAIL")]
    if failed:
        raise SimulationError(f"{name}: {failed[0]}")
    return log


def _tail(text, lines=12):
    return "\n".join(text.strip().splitlines()[-lines:])
