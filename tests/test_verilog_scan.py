import re
import subprocess
import sys
from pathlib import Path

import pytest

from obt import verilog
from obt.liberty import LibertyError
from test_verilog import edit, specify_values, tool

ROOT = Path(__file__).resolve().parent.parent
SCAN = ROOT / "tests" / "cases" / "liberty" / "obt_scan.lib"

# D's tables of obt_small.lib, SI's 5 ps and SE's 30 ps above them
EXPECTED = {
    "(posedge CLK => (Q +: D))": (0.1234, 0.1187),
    "(negedge RN => (Q +: 1'b0))": (0.0905, 0.0905),
    "(posedge CLK => (QN -: D))": (0.1402, 0.1311),
    "(negedge RN => (QN +: 1'b1))": (0.1066, 0.1066),
    "$setuphold(posedge CLK &&& !SE, posedge D)": (0.0512, -0.0123),
    "$setuphold(posedge CLK &&& !SE, negedge D)": (0.0633, -0.0208),
    "$setuphold(posedge CLK &&& SE, posedge SI)": (0.0562, -0.0073),
    "$setuphold(posedge CLK &&& SE, negedge SI)": (0.0683, -0.0158),
    "$setuphold(posedge CLK, posedge SE)": (0.0812, 0.0177),
    "$setuphold(posedge CLK, negedge SE)": (0.0933, 0.0092),
    "$recrem(posedge RN, posedge CLK)": (0.0377, 0.0141),
    "$width(posedge CLK)": (0.0711,),
    "$width(negedge CLK)": (0.0688,),
    "$width(negedge RN)": (0.0822,),
}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("verilog")
    result = subprocess.run([sys.executable, "-m", "obt.verilog", "--lib", str(SCAN), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out / "SDFFR_X1.v"


def test_checks_are_conditioned_as_the_liberty(written):
    assert specify_values(written.read_text()) == EXPECTED


def test_model_takes_si_while_se_is_high(written):
    assert "state <= SE ? SI : D;" in written.read_text()


def test_iverilog_compiles(written, tmp_path):
    result = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(tmp_path / "cell.vvp"), str(written)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()


def test_yosys_reads_every_path_and_condition(written):
    script = (f"read_verilog -specify {written}; select -assert-count 4 t:$specify3; "
              "select -assert-count 7 t:$specrule; dump t:$specrule")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout + result.stderr
    # the condition on the clock edge enables the check's source event
    enables = re.findall(r"connect \\SRC_EN (\S+)", result.stdout)
    assert len(enables) == 7 and enables.count("1'1") == 3
    assert enables.count("\\SE") == 2


BENCH = """\
`timescale 1ns / 1ps
module bench;
  reg D = 1'b0, SI = 1'b1, SE = 1'b0, CLK = 1'b0, RN = 1'b0;
  wire Q, QN;
  SDFFR_X1 flop (.D(D), .SI(SI), .SE(SE), .CLK(CLK), .RN(RN), .Q(Q), .QN(QN));
  always @(Q) $display("Q %b %0.3f", Q, $realtime);
  initial begin
    #1 RN = 1'b1;
    #1 CLK = 1'b1;
    #1 CLK = 1'b0; SE = 1'b1;
    #1 CLK = 1'b1;
    #1 CLK = 1'b0; SE = 1'b0; D = 1'b1; SI = 1'b0;
    #1 CLK = 1'b1;
    #1 RN = 1'b0;
    #1 $finish;
  end
endmodule
"""


def test_iverilog_takes_each_input_in_turn(written, tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    program = tmp_path / "bench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(program), str(bench), str(written)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    events = [(value, float(time)) for value, time in re.findall(r"^Q ([01x]) ([\d.]+)$", run.stdout, re.M)]
    # D low at 2 ns, SI high at 4 ns, D high again at 6 ns with SI low, cleared at 7 ns
    assert [value for value, _ in events] == ["x", "0", "1", "0"] or [value for value, _ in events] == ["0", "1", "0"]
    assert events[-2][1] == pytest.approx(4 + 0.1234, abs=0.001)
    assert events[-1][1] == pytest.approx(7 + 0.0905, abs=0.001)


@pytest.mark.parametrize("anchors, old, new, message", [
    (["cell (SDFFR_X1)"], 'next_state : "(D&!SE)|(SI&SE)";', 'next_state : "(D&!SE)|(SI&S)";',
     "next_state .*only a data pin or a scan multiplexer"),
    (["cell (SDFFR_X1)", "pin (SI)", "setup_rising"], 'when : "SE";', 'when : "!SE";',
     "setup and hold of SI differ in their when"),
    (["cell (SDFFR_X1)", "pin (SE)"], "timing_type : setup_rising;", "timing_type : setup_falling;",
     "SDFFR_X1 has no setup_rising arc CLK to SE"),
])
def test_garbled_scan_flop_fails(tmp_path, anchors, old, new, message):
    path = tmp_path / "obt_scan.lib"
    path.write_text(edit(SCAN.read_text(), anchors, old, new))
    with pytest.raises(LibertyError, match=message):
        verilog.views(path)


@pytest.mark.parametrize("condition", ["!SE&RN", "!SN", "SE == 1'b0"])
def test_condition_of_more_than_one_pin_or_no_pin_fails(tmp_path, condition):
    path = tmp_path / "obt_scan.lib"
    path.write_text(SCAN.read_text().replace('when : "!SE";', f'when : "{condition}";'))
    with pytest.raises(LibertyError, match="setup of D when .*: only one pin or its inverse"):
        verilog.views(path)
