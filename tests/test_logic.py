"""The SAR FSM's Icarus self-check (tests/logic/tb_sar_fsm.sv), built from source.

It drives sar_fsm with a comparator that says 1 above each of the 32 thresholds and checks
that the search lands on the floor code (review R9), that reset holds code 10000, and the
force mode. The later self-checking logic bench around the model is a separate part.
"""

import shutil
import subprocess

import pytest


def test_sar_fsm_self_check(tmp_path):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not installed: the logic's self-check can't run")
    binary = tmp_path / "tb_sar_fsm.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "tb_sar_fsm",
                    "rtl/sar_fsm.sv", "tests/logic/tb_sar_fsm.sv"], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line.strip() for line in done.stdout.splitlines()]
    assert "PASS" in lines and not any("FAIL" in line or "ERROR" in line for line in lines), done.stdout
