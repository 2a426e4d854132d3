# ---------------------------------------------------------------------------
# kit_cells.py  ASAP7 standard cells as ngspice subcircuits
# ---------------------------------------------------------------------------
import os
import re
from pathlib import Path

LIBRARY = Path("asap7") / "netlist" / "asap7sc7p5t_28_R.cdl"

DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$")


class KitCellError(RuntimeError):
    pass


def junction(nfin):
    """Source and drain junction area and perimeter of a device, as every circuit gives them."""
    return 1.19e-15 * nfin, 0.54e-7 * nfin + 0.88e-7


def library(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise KitCellError("PDK_ROOT is not set, so the ASAP7 cells cannot be found")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise KitCellError(f"no ASAP7 cell netlist under $PDK_ROOT ({path})")
    return path


def subckt(name, environ=None):
    """One kit cell of the CDL netlist, its devices renamed for the OSDI model.

    ngspice takes a BSIM-CMG device only under a name that starts with N, and
    the CDL gives no junctions, so each device gets the areas and perimeters
    of junction() from its fin count.
    """
    text = library(environ).read_text(errors="replace")
    found = re.search(rf"^\.SUBCKT {re.escape(name)} ([^\n]*)\n(.*?)^\.ENDS", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise KitCellError(f"{name} is not in {LIBRARY}")
    lines = [f".subckt {name} {found.group(1).strip()}"]
    for line in found.group(2).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        device = DEVICE.match(line.strip())
        fins = re.search(r"\bnfin=(\d+)", line)
        length = re.search(r"\bl=(\S+)", line)
        if not (device and fins and length):
            raise KitCellError(f"{name}: unread line '{line.strip()}'")
        nfin = int(fins.group(1))
        area, perimeter = junction(nfin)
        label, drain, gate, source, bulk, model = device.groups()[:6]
        lines.append(f"N{label} {drain} {gate} {source} {bulk} {model} l={length.group(1)} "
                     f"nfin={nfin} asej={area:.4g} adej={area:.4g} "
                     f"psej={perimeter:.4g} pdej={perimeter:.4g}")
    if len(lines) == 1:
        raise KitCellError(f"{name} holds no devices")
    lines.append(f".ends {name}")
    return "\n".join(lines)
