import subprocess
import sys
import sysconfig
from pathlib import Path

from conftest import ROOT

SHOW = ('shown: ; @cd / && $(PYTHON) -c "import ombra.block.taps as module; print(module.__file__)" '
        '&& $(PYTHON) -m ombra.block.taps 40 >/dev/null')


def _clone(source, target, message=None):
    subprocess.run(["git", "clone", "-q", str(source), str(target)], check=True)
    if message:
        (target / "ombra" / "__init__.py").write_text(f"# {message}\n")
        subprocess.run(["git", "-C", str(target), "-c", "user.name=ombra", "-c", "user.email=ombra@localhost",
                        "commit", "-qam", message], check=True)


def _environment_with(tmp_path, checkout):
    # stands for a second checkout's editable install, seen by every later run of this python
    folder = tmp_path / "machine"
    subprocess.run([sys.executable, "-m", "venv", "--system-site-packages", "--without-pip", str(folder)],
                   check=True)
    purelib = sysconfig.get_path("purelib", vars={"base": str(folder), "platbase": str(folder)})
    Path(purelib).mkdir(parents=True, exist_ok=True)
    (Path(purelib) / "ombra_other.pth").write_text(f"{checkout}\n")
    return folder / "bin" / "python"


def test_each_checkout_runs_its_own_code(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    _clone(ROOT, first)
    _clone(ROOT, second, "a later commit of the second checkout")
    python = _environment_with(tmp_path, second)

    shown = {}
    for checkout in (first, second):
        done = subprocess.run(["make", "-s", "-C", str(checkout), f"PYTHON={python}", "--eval", SHOW, "shown"],
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stderr
        shown[checkout] = done.stdout.strip()

    assert shown[first] == str(first / "ombra" / "block" / "taps.py")
    assert shown[second] == str(second / "ombra" / "block" / "taps.py")
