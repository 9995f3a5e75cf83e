import re
import subprocess

from benches.spice import ROOT


def test_interpolate3_with_the_middle_point_on_either_end(tmp_path):
    vvp = tmp_path / "interpolate.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "interpolate_tb", str(ROOT / "model" / "parameters.sv"),
                    str(ROOT / "tests" / "model" / "interpolate_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    found = re.findall(r"^interpolate_failures = (\d+)$", done.stdout, re.M)
    assert found == ["0"], done.stdout
