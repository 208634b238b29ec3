import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rtl"
LIB = ROOT / "views" / "lib" / "obt_typ_1p20V_25C.lib"
CENTRAL = {"INV_X1", "XOR2_X1", "MUX2_X1", "DFFR_X1"}


def synthesise(top, out):
    env = dict(os.environ, TOP=top, RTL=str(CASES / f"{top}.v"), LIB=str(LIB), OUT=str(out), TMPDIR="/tmp")
    return subprocess.run(["yosys", "-q", "-c", str(ROOT / "flow" / "synth.tcl")], env=env,
                          capture_output=True, text=True)


def test_gates_map_onto_central_cells_only(tmp_path):
    ran = synthesise("gates", tmp_path)
    assert ran.returncode == 0, ran.stderr
    netlist = (tmp_path / "gates.synth.v").read_text()
    cells = set(re.findall(r"^\s*(\w+)\s+\S+\s*\(", netlist, re.M)) - {"module"}
    assert cells <= CENTRAL
    assert "MUX2_X1" in cells and "XOR2_X1" in cells and "DFFR_X1" in cells
    assert not re.search(r"1'[bh]", netlist)


def test_mapped_gates_equal_the_rtl(tmp_path):
    assert synthesise("gates", tmp_path).returncode == 0
    mapped = (tmp_path / "gates.synth.v").read_text().replace("module gates", "module gates_mapped", 1)
    (tmp_path / "mapped.v").write_text(mapped)
    outputs = ["y_and", "y_xor", "y_mux", "y_not", "y_or"]
    checks = "\n".join(f'        if (rtl_{o} !== map_{o}) $display("differ {o} %b%b%b", a, b, c);' for o in outputs)
    ports = ", ".join(f".{o}(rtl_{o})" for o in outputs)
    mapped_ports = ", ".join(f".{o}(map_{o})" for o in outputs)
    bench = f"""`timescale 1ns / 1ps
module bench;
    reg a, b, c, clk, rst_n;
    wire {", ".join(f"rtl_{o}, map_{o}" for o in outputs)}, rtl_q, map_q;
    integer k;
    gates rtl (.a(a), .b(b), .c(c), .clk(clk), .rst_n(rst_n), {ports}, .q(rtl_q));
    gates_mapped map (.a(a), .b(b), .c(c), .clk(clk), .rst_n(rst_n), {mapped_ports}, .q(map_q));
    initial begin
        clk = 0; rst_n = 1; #1 rst_n = 0; #1 rst_n = 1;
        for (k = 0; k < 8; k = k + 1) begin
            {{a, b, c}} = k;
            #5;
{checks}
            clk = 1; #5 clk = 0;
            if (rtl_q !== map_q) $display("differ q %b%b%b", a, b, c);
        end
        $display("done");
    end
endmodule
"""
    (tmp_path / "bench.v").write_text(bench)
    cells = sorted(str(p) for p in (ROOT / "views" / "verilog").glob("*.v"))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "sim"), str(tmp_path / "bench.v"),
                    str(CASES / "gates.v"), str(tmp_path / "mapped.v")] + cells, check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True).stdout
    assert "done" in out
    assert "differ" not in out, out


@pytest.mark.parametrize("top", ["constant", "latch", "flop_no_reset"])
def test_design_that_needs_another_cell_fails(tmp_path, top):
    ran = synthesise(top, tmp_path)
    assert ran.returncode != 0
    assert not (tmp_path / f"{top}.synth.v").exists()


def test_missing_rtl_fails(tmp_path):
    assert synthesise("nothing_here", tmp_path).returncode != 0
