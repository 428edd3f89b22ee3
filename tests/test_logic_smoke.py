import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_cosimulated_control_counts_a_pulse_train():
    subprocess.run(["bash", "rtl/build.sh"], cwd=ROOT, check=True)
    result = subprocess.run(["ngspice", "-b", "benches/logic_smoke.sp"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"^(code_second|code_third|first_valid)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert float(figures["first_valid"]) > 40e-6
    assert float(figures["code_second"]) == 128
    assert float(figures["code_third"]) == 128
