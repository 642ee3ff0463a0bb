import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def project_copy(tmp_path):
    """The sequencer, the model and both benches in a folder of their own."""
    for folder in ("rtl", "model", "tests/cocotb", "tests/reset"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def run(script, *arguments, cwd, env=None):
    return subprocess.run(
        [sys.executable, str(script), *arguments],
        cwd=cwd,
        env=env,
        capture_output=True,
        text=True,
        timeout=300,
    )


def printed_figures(result):
    return [line for line in result.stdout.splitlines() if " = " in line]


def break_file(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_cocotb_bench_fails_when_the_rtl_does_not_compile(tmp_path):
    copy = project_copy(tmp_path)
    break_file(copy / "rtl/slomar_seq.sv", "endmodule", "endmodul")
    result = run(copy / "tests/cocotb/run_bench.py", "--out", "build/bench", cwd=copy)
    assert result.returncode != 0
    assert printed_figures(result) == []
    assert "did not run" in result.stderr


def test_cocotb_bench_fails_when_the_model_lacks_the_bias_level(tmp_path):
    copy = project_copy(tmp_path)
    model = copy / "model/slomar.sv"
    model.write_text(re.sub(r"\bvcg\b", "bias_level", model.read_text()))
    result = run(copy / "tests/cocotb/run_bench.py", "--out", "build/bench", cwd=copy)
    assert result.returncode != 0
    assert printed_figures(result) == []
    assert "did not run" in result.stderr


def test_cocotb_bench_fails_without_icarus(tmp_path):
    copy = project_copy(tmp_path)
    env = dict(os.environ, ICARUS_BIN_DIR=str(tmp_path / "nowhere"))
    result = run(copy / "tests/cocotb/run_bench.py", "--out", "build/bench", cwd=copy, env=env)
    assert result.returncode != 0
    assert printed_figures(result) == []


def test_cocotb_bench_fails_without_cocotb(tmp_path):
    copy = project_copy(tmp_path)
    # a search path with make but with neither cocotb-config nor a Python that has cocotb
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "make").symlink_to(shutil.which("make"))
    env = dict(os.environ, PATH=str(tools))
    result = run(copy / "tests/cocotb/run_bench.py", "--out", "build/bench", cwd=copy, env=env)
    assert result.returncode != 0
    assert printed_figures(result) == []


def test_reset_test_fails_when_the_rtl_does_not_compile(tmp_path):
    copy = project_copy(tmp_path)
    netlist = tmp_path / "netlist.v"
    netlist.write_text("")
    break_file(copy / "rtl/slomar_seq.sv", "endmodule", "endmodul")
    result = run(copy / "tests/reset/run_reset.py", "--out", "build/reset", "--netlist", str(netlist), cwd=copy)
    assert result.returncode != 0
    assert printed_figures(result) == []


def test_reset_test_fails_without_the_netlist(tmp_path):
    copy = project_copy(tmp_path)
    result = run(
        copy / "tests/reset/run_reset.py", "--out", "build/reset", "--netlist", str(tmp_path / "missing.v"), cwd=copy
    )
    assert result.returncode != 0
    assert printed_figures(result) == []


def test_reset_test_fails_without_icarus(tmp_path):
    copy = project_copy(tmp_path)
    env = dict(os.environ, PATH=str(tmp_path))
    result = run(copy / "tests/reset/run_reset.py", "--out", "build/reset", cwd=copy, env=env)
    assert result.returncode != 0
    assert printed_figures(result) == []


def test_reset_test_counts_an_output_left_unreset(tmp_path):
    copy = project_copy(tmp_path)
    break_file(
        copy / "rtl/slomar_seq.sv",
        "  always_ff @(posedge gated_clk or negedge rf_clear_n)\n    if (!rf_clear_n) ready <= 1'b0;\n    else ",
        "  always_ff @(posedge gated_clk)\n    ",
    )
    subprocess.run(["make", "-s", "build/seq/slomar_seq.json"], cwd=ROOT, check=True, timeout=300)
    netlist = ROOT / "build/seq/slomar_seq_netlist.v"
    result = run(copy / "tests/reset/run_reset.py", "--out", "build/reset", "--netlist", str(netlist), cwd=copy)
    assert result.returncode == 0
    unknown = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(unknown) == 1 and int(unknown[0].split("=")[1]) > 0
