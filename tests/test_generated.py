import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_bias_dac_netlist_matches_its_generator(tmp_path):
    fresh = tmp_path / "bias_dac.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "bias_dac.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "spice" / "bias_dac.spice").read_text()
