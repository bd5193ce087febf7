"""The engine (rtl/puck_cal.sv) against the estimator, bit for bit, on replayed streams."""
import os
import shutil
import subprocess

import numpy as np
import pytest

from model import estimator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "engine", "replay")

# Replay bench: one stream line per falling clk edge, applied at the rising edge before it.
REPLAY_TB = """\
`timescale 1ns / 10ps
module replay_tb;
  logic clk = 1'b1, rst_n = 1'b0, dh = 0, dl = 1, first = 0, sh = 0;
  wire sh_req, code_valid, cal_done;
  wire [9:0] code;
  wire [15:0] eta1, eta3;
  puck_cal #(.LOG_BLOCK(`LOG_BLOCK)) dut (.*);
  integer fd, n, a, b, c, d, edges = 0;
  string path, line;
  always #142.85 clk = ~clk;
  always @(negedge clk) if (code_valid) $display("code %0d", code);
  initial begin
    if (!$value$plusargs("stream=%s", path)) $fatal(1, "no +stream");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    #300 rst_n = 1'b1;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() == 0 || line[0] == "#") continue;
      n = $sscanf(line, "%d %d %d %d", a, b, c, d);
      if (n != 4) continue;
      @(posedge clk);
      dh = a; dl = b; first = c; sh = d;
      edges++;
    end
    repeat (40) @(posedge clk);
    $display("eta1 %0d", eta1);
    $display("eta3 %0d", $signed(eta3));
    $display("cal_done %0d", cal_done);
    $finish;
  end
endmodule
"""


def replay(name, log_block):
    """Run the stream through the engine in Icarus; returns (codes, eta1, eta3, cal_done)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    os.makedirs(BUILD, exist_ok=True)
    bench = os.path.join(BUILD, "replay_tb.sv")
    with open(bench, "w") as f:
        f.write(REPLAY_TB)
    binary = os.path.join(BUILD, f"replay_{log_block}")
    subprocess.run(["iverilog", "-g2012", f"-DLOG_BLOCK={log_block}", "-o", binary, bench,
                    os.path.join(ROOT, "rtl", "puck_cal.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-N", binary, f"+stream={os.path.join(CASES, name)}"],
                         check=True, capture_output=True, text=True)
    codes, found = [], {}
    for line in run.stdout.splitlines():
        key, _, value = line.partition(" ")
        if key == "code":
            codes.append(int(value))
        elif key in ("eta1", "eta3", "cal_done"):
            found[key] = int(value)
    if set(found) != {"eta1", "eta3", "cal_done"}:
        pytest.fail(f"the replay of {name} printed no result:\n{run.stdout[-500:]}")
    return np.array(codes), found["eta1"], found["eta3"], bool(found["cal_done"])


@pytest.mark.parametrize("name,log_block,calibrates", [
    ("small_uniform.stream", 6, True),
    ("small_quiet.stream", 6, False),
])
def test_engine_equals_estimator(name, log_block, calibrates):
    print(f"replaying {name} through rtl/puck_cal.sv")
    codes, eta1, eta3, cal_done = replay(name, log_block)
    want = estimator.run(estimator.read_stream(os.path.join(CASES, name)), log_block)
    assert cal_done == want.cal_done == calibrates
    assert (eta1, eta3) == (want.eta1, want.eta3)
    assert len(codes) == len(want.codes)
    assert np.array_equal(codes, want.codes)
