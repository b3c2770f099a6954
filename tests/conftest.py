import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def ngspice():
    """Run a deck in a folder with the kit's .spiceinit and one thread, and return what it printed."""
    from aruslope import kit

    def run(folder, deck, timeout=600):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        (folder / "deck.sp").write_text(deck)
        shutil.copy(kit.root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env={"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": str(folder), "OMP_NUM_THREADS": "1",
                                   "PDK_ROOT": str(kit.root().parent), "PDK": "ihp-sg13g2"})
        if done.returncode != 0:
            pytest.fail(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return done.stdout

    return run


@pytest.fixture(scope="session")
def corners(root):
    from aruslope import kit

    return kit.corners(root / "signoff/channel.limits.toml")


@pytest.fixture(scope="session")
def default_spec(root):
    from aruslope import spec

    return spec.load(root / "specs/cix_channel.toml")
