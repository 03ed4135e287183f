import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small|no such vector", re.I)


class SpiceFailure(AssertionError):
    pass


def with_params(text, **params):
    """The deck with .param lines added before its .end, where they override the deck's own."""
    body, end, rest = text.rpartition("\n.end")
    if not end or rest.strip():
        raise SpiceFailure("the deck does not finish with .end")
    lines = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([body, *lines, ".end", ""])


def with_stand_in(bench, stand_in):
    """A bench deck as it stands, with a stand-in frelto from tests/cases placed after its title line."""
    title, _, body = (BENCHES / bench).read_text().partition("\n")
    return "\n".join([title, (CASES / stand_in).read_text(), body])


def kit_init():
    """The .spiceinit lines that load the kit's PSP model and put its model libraries on the source path."""
    root = os.environ.get("PDK_ROOT")
    ngspice_folder = Path(root or "") / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not root or not (ngspice_folder / "osdi" / "psp103.osdi").is_file():
        pytest.fail("the IHP SG13G2 kit is not under $PDK_ROOT")
    return f"osdi '{ngspice_folder / 'osdi' / 'psp103.osdi'}'\n", f" '{ngspice_folder / 'models'}'"


def run_deck(text, folder, kit=False):
    """Run a deck with ngspice -b in its own folder, on one thread, and return what it printed. With kit, the
    deck may use the kit's MOS models."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    osdi, models = kit_init() if kit else ("", "")
    folder = Path(folder)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( '{ROOT}' '{BENCHES}'{models} )\n"
                                       + osdi)
    (folder / "deck.sp").write_text(text)
    # A hung run fails the test. Every case here finishes in a few seconds.
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=300)

    output = done.stdout + done.stderr
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise SpiceFailure(f"ngspice exited with {done.returncode}: " + "; ".join(failures[:5]))
    return output


def figures(output, name):
    """Every value printed as 'name = number', in order."""
    values = []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() == name.lower():
            if not NUMBER.fullmatch(match[2]):
                raise SpiceFailure(f"{name} is not a number: {line.strip()}")
            values.append(float(match[2]))
    return values
