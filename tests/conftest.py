import shutil

import pytest


@pytest.fixture()
def fake_ngspice(tmp_path, monkeypatch):
    def install(script):
        bin_dir = tmp_path / "bin"
        bin_dir.mkdir(exist_ok=True)
        shutil.copy(script, bin_dir / "ngspice")
        (bin_dir / "ngspice").chmod(0o755)
        monkeypatch.setenv("PATH", str(bin_dir))
    return install
