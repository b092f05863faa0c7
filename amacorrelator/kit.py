"""IHP SG13G2 access for runs made outside signoff."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "amacorrelator.limits.toml"


class SimulationError(RuntimeError):
    pass


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise SimulationError(f"no ihp-sg13g2 models under {root}")
    return models


def corners():
    """The corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for corner in table["corner"]:
        found[corner["name"]] = {
            "process": corner["process"],
            "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"),
            "hbt": corner.get("hbt", "typ"),
            "vdd": float(corner["vdd"]),
            "vddd": float(corner.get("params", {}).get("vddd", 1.2)),
            "temp": float(corner["temp"]),
        }
    return found


def header(corner, temp=None):
    """Model lines and parameters of one corner, as signoff writes them."""
    models = pdk_models() / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{corner['process']}",
        f".temp {corner['temp'] if temp is None else temp}",
        f".param vdd={corner['vdd']}",
        f".param vddd={corner['vddd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the start-up file that loads the kit's compact models."""
    osdi = sorted((pdk_models() / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no compiled OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|^Undefined parameter|Too (few|many) parameters|"
                   r"d_cosim failed to load|Cannot open shared library|no such command|Missing \.endc", re.M)


def run(deck, folder, name="run", timeout=1800):
    """Run one deck in ngspice, on one thread, and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {timeout} s") from error
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or ERROR.search(output):
        first = ERROR.search(output)
        raise SimulationError(f"{path} failed: {first.group(0) if first else 'exit ' + str(done.returncode)}")
    return output


def values(output):
    """The 'name = number' lines that a deck prints."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M):
        found[match.group(1)] = float(match.group(2))
    return found
