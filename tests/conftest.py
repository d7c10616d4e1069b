import pytest


@pytest.fixture
def fake_ngspice(tmp_path):
    """Writes an ngspice stand-in script into a bin folder of the test's own; returns the folder."""
    def write(script):
        bin_dir = tmp_path / "bin"
        bin_dir.mkdir(exist_ok=True)
        fake = bin_dir / "ngspice"
        fake.write_text(script)
        fake.chmod(0o755)
        return bin_dir
    return write
