# ---------------------------------------------------------------------------
# blockcache.py  block runs shared by the benches of one corner
# ---------------------------------------------------------------------------
import fcntl
import hashlib
import json
import os
import shutil
from pathlib import Path

from laceye import characterise

ROOT  = Path(__file__).resolve().parent.parent
STORE = ROOT / "build" / "cache" / "characterise"

# Every file that the block runs read or run, beside the bench's netlist
SOURCES = ("laceye/**/*.py", "benches/*.py", "circuits/**/*.sp", "signoff/lane.limits.toml")


class CacheError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Key
# ---------------------------------------------------------------------------

def netlist_body(text):
    """Netlist text without comment lines, which name the bench that wrote it."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def key(header, netlist, corner, root=ROOT, environ=None):
    """Hash of everything that decides the block runs' parameter file."""
    environ = os.environ if environ is None else environ
    digest = hashlib.sha256()

    def add(label, text):
        data = text.encode()
        digest.update(f"{label}\0{len(data)}\0".encode())
        digest.update(data)

    add("header", netlist_body(characterise.netlist_text(Path(header))))
    add("netlist", netlist_body(characterise.netlist_text(Path(netlist))))
    add("corner", json.dumps(corner, sort_keys=True))
    add("environment", json.dumps({name: value for name, value in environ.items()
                                   if name.startswith("LACEYE_")}, sort_keys=True))
    files = sorted({path for pattern in SOURCES for path in Path(root).glob(pattern)
                    if path.is_file() and "__pycache__" not in path.parts})
    if not files:
        raise CacheError(f"no source files under {root}")
    for path in files:
        add(str(path.relative_to(root)), path.read_text(errors="replace"))
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Shared run
# ---------------------------------------------------------------------------

def run(header, netlist, corner, folder, store=STORE, runner=None):
    """Parameter file of the block runs at this corner, in folder.

    The first bench to ask runs them and keeps the file under its key; a bench
    that asks meanwhile waits on the lock and then copies it. A run that
    raises leaves nothing behind, so the next bench runs the blocks again.
    """
    runner = runner or characterise.run
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = key(header, netlist, corner)
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    kept = store / f"{name}.json"
    made = store / f"{name}.made"

    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists():
            target = folder / f"params_{corner['corner']}.json"
            shutil.copyfile(kept, target)
            source = json.loads(kept.read_text()).get("source", {})
            if "characterise_cpu_s" not in source:
                raise CacheError(f"{kept} gives no CPU time of its block runs")
            print(f"# block runs taken from {kept}, made in {made.read_text().strip()}")
            print(f"characterise_cpu_s = {source['characterise_cpu_s']:.1f}")
            return target
        path = Path(runner(header, netlist, corner, folder))
        shutil.copyfile(path, kept.with_suffix(".part"))
        made.write_text(f"{path.parent.resolve()}\n")
        kept.with_suffix(".part").rename(kept)
        return path
