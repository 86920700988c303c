import subprocess
import sys

from ombra.place import proof


def test_enumeration_fixture_regenerates(tmp_path):
    written = tmp_path / "enumeration.json"
    subprocess.run([sys.executable, "-m", "ombra.place.reference", "--out", str(written)], check=True,
                   capture_output=True)
    assert written.read_text() == proof.FIXTURE.read_text()
