"""Shared test fixtures"""

import pytest

from kimira.study import ringsweep


# Stand-ins for the extracted kit cells, so that deck tests need no build
@pytest.fixture
def extracted(tmp_path, monkeypatch):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in (ringsweep.NAND, ringsweep.TWIN):
        (folder / f"{cell}.spice").write_text(f"* {cell}, stand-in for the extracted netlist\n")
    monkeypatch.setattr(ringsweep, "EXTRACTED", folder)
    return folder
