"""Compile checks of the trim controller."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ligain_ctrl.sv"

# Ports connected by position, in the order that d_cosim uses
POSITIONAL_BENCH = """
`timescale 1ns / 1ps
module positional;
    logic clk = 0, enable = 0, test_en = 0, cmp = 0;
    logic [4:0] trim = 5'b10110;
    wire [4:0] code, trim_code;
    wire tst, done;

    ligain_ctrl dut (clk, enable, test_en, trim, cmp, code, tst, trim_code, done);

    always #50 clk = ~clk;

    initial begin
        #120 enable = 1;
        #400;
        if (code !== 5'b10110 || tst !== 1'b0 || trim_code !== 5'b00000 || done !== 1'b0)
            $display("FAIL code=%b tst=%b trim_code=%b done=%b", code, tst, trim_code, done);
        else
            $display("PASS");
        $finish;
    end
endmodule
"""


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the RTL cannot be checked")
    return path


def test_compiles(tmp_path):
    print("compiling rtl/ligain_ctrl.sv")
    result = subprocess.run(
        [_tool("iverilog"), "-g2012", "-o", str(tmp_path / "ctrl.vvp"), str(RTL)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "sorry" not in result.stderr, result.stderr


def test_port_order(tmp_path):
    print("checking the port order against a positional instance")
    bench = tmp_path / "positional.sv"
    bench.write_text(POSITIONAL_BENCH)
    binary = tmp_path / "positional.vvp"
    compiled = subprocess.run(
        [_tool("iverilog"), "-g2012", "-o", str(binary), str(RTL), str(bench)],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([_tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    print(run.stdout.strip())
    assert "PASS" in run.stdout
