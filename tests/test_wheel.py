# ---------------------------------------------------------------------------
# test_wheel.py   The package as a wheel builds and imports on its own
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import sysconfig
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# run from the unpacked wheel, away from the work tree
PROBE = """
import pathlib
import nyara.catalog
print(pathlib.Path(nyara.catalog.__file__).resolve())
print(nyara.catalog.primitives()[0].name)
"""


def test_wheel_holds_every_package(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source)
    shutil.copytree(ROOT / "nyara", source / "nyara",
                    ignore=shutil.ignore_patterns("__pycache__"))
    built = subprocess.run([sys.executable, "-m", "pip", "wheel", "--quiet", "--no-deps",
                            "--no-build-isolation", "--no-index", "-w", str(tmp_path / "wheel"),
                            str(source)], stdin=subprocess.DEVNULL, capture_output=True,
                           text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    wheels = list((tmp_path / "wheel").glob("nyara-*.whl"))
    assert len(wheels) == 1

    site = tmp_path / "site"
    with zipfile.ZipFile(wheels[0]) as wheel:
        wheel.extractall(site)
    # Without site, the .pth file of the editable install is not read, so the work tree
    # cannot supply a package that the wheel lacks.
    path = os.pathsep.join([str(site), sysconfig.get_path("purelib"),
                            sysconfig.get_path("platlib")])
    done = subprocess.run([sys.executable, "-S", "-c", PROBE], cwd=tmp_path,
                          env={**os.environ, "PYTHONPATH": path}, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    where, first = done.stdout.split()
    assert Path(where).is_relative_to(site)
    assert first.startswith("mos_")
