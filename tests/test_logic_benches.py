import os
import re
import shutil
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(ROOT, "scripts", "logic_sim.sh")
TREE = ["scripts/logic_sim.sh", "rtl/select_control.sv", "model/select_path.sv",
        "benches/logic/path_checker.sv", "benches/logic/logic_bench.sv",
        "benches/logic/logic_reset.sv"]


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    assert len(found) == 1, text[-2000:]
    return int(found[0])


def run_script(root, bench, tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run(["bash", os.path.join(root, "scripts", "logic_sim.sh"), bench],
                          capture_output=True, text=True, env=env)


def copy_tree(tmp_path):
    for path in TREE:
        target = tmp_path / "tree" / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(ROOT, path), target)
    return tmp_path / "tree"


def test_reset_test_passes(tmp_path):
    result = run_script(ROOT, "logic_reset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def test_short_gap_is_caught(tmp_path):
    sources = [os.path.join(ROOT, path) for path in TREE[1:5]]
    program = str(tmp_path / "short_gap.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "logic_bench", "-s", "logic_short_gap", "-o", program,
                    *sources, os.path.join(CASES, "logic_short_gap.sv")], check=True)
    result = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, check=True)
    assert figure(result.stdout, "gap_cycles") == 9
    assert figure(result.stdout, "failures") > 0
    assert "after the last select went off" in result.stdout


def test_unknown_bench_fails(tmp_path):
    assert run_script(ROOT, "logic_nothing", tmp_path).returncode != 0


def test_bench_that_stops_early_fails(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "benches/logic/logic_reset.sv").write_text("module logic_reset;\n  initial $finish;\nendmodule\n")
    assert run_script(str(tree), "logic_reset", tmp_path).returncode != 0


def test_bench_that_does_not_compile_fails(tmp_path):
    tree = copy_tree(tmp_path)
    (tree / "benches/logic/logic_reset.sv").write_text("module logic_reset;\n  initial begin\nendmodule\n")
    assert run_script(str(tree), "logic_reset", tmp_path).returncode != 0
