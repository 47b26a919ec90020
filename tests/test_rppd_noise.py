import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ENVIRONMENT
from measure import rawfile

BOLTZMANN = 1.380649e-23
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")


def test_rppd_makes_thermal_noise(tmp_path):
    """The open-circuit noise of a kit rppd is 4kTR of its own DC resistance at 300.15 K."""
    spiceinit = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")
    assert os.path.isfile(spiceinit), f"kit set-up missing: {spiceinit}"
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    shutil.copy(CASES / "rppd_noise.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "rppd_noise.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env={**ENVIRONMENT, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout[-2000:]
    match = re.search(r"^resistance = ([0-9.eE+-]+)", result.stdout, re.M)
    assert match, result.stdout[-2000:]
    resistance = float(match.group(1))
    assert 900 < resistance < 1100

    density = np.real(rawfile.last_plot(tmp_path / "rppd_noise.raw", ("onoise_spectrum",))["onoise_spectrum"])
    expected = 4 * BOLTZMANN * 300.15 * resistance
    assert density ** 2 == pytest.approx(np.full(density.shape, expected), rel=0.02)
