import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study" / "apd"))

import sweep

KIT = "ihp-sg13g2"


def load(name, path):
    """A module of the project that is not on the import path, such as a KLayout script."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def models():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


# one pattern decides what a printed figure is, for the study's runner and for these tests
FIGURE = sweep.FIGURE


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_ngspice(deck, errors=False):
    """Run a deck in a folder of its own with the kit's .spiceinit; return what it printed, with its error
    stream after it when errors is set."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="lupeck_ngspice_") as folder:
        shutil.copy(pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
        Path(folder, "deck.sp").write_text(deck)
        env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise RuntimeError("ngspice failed:\n" + done.stdout + done.stderr)
    return done.stdout + done.stderr if errors else done.stdout
