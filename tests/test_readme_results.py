import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "results")
SCRIPT = os.path.join(ROOT, "scripts", "readme_results.py")


def generate(tmp_path, readme_text=None):
    work = tmp_path / "project"
    shutil.copytree(CASE, work)
    if readme_text is not None:
        (work / "README.md").write_text(readme_text)
    done = subprocess.run(
        [sys.executable, SCRIPT, "--run", "out/demo", "--revision", "abc1234"],
        cwd=work, capture_output=True, text=True,
    )
    return done, (work / "README.md").read_text()


def table_row(text, about):
    return next(line for line in text.splitlines() if line.startswith(f"| {about} |"))


def test_rows_follow_the_include_and_the_worst_corner(tmp_path):
    done, text = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "old table" not in text
    assert "revision abc1234" in text
    assert table_row(text, "open-loop gain") == "| open-loop gain | at least 50 dB | 61.5 dB | 52.25 dB (ss_hot) | extracted core | met |"
    assert table_row(text, "leakage").endswith("| 6.2 uA (ff_hot) | extracted core | missed, pending |")
    assert table_row(text, "highest \\|Vout\\| swing").endswith("| 1.9 V (ff_cold) | mixed | met |")
    assert table_row(text, "spare row").endswith("| not run, pending |")
    assert text.rstrip().endswith("## Use")


def test_a_readme_without_markers_is_refused(tmp_path):
    done, text = generate(tmp_path, "# demo\n")
    assert done.returncode != 0
    assert "no results markers" in done.stderr


def test_a_missing_run_is_refused(tmp_path):
    work = tmp_path / "project"
    shutil.copytree(CASE, work)
    shutil.rmtree(work / "out/demo")
    done = subprocess.run([sys.executable, SCRIPT, "--run", "out/demo", "--revision", "x"], cwd=work, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in (done.stdout + done.stderr)
