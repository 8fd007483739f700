import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "mk" / "run_bench.py"


def summary(tmp_path, lines, names):
    results = tmp_path / "results.txt"
    results.write_text("\n".join(lines) + "\n")
    output = tmp_path / "summary.txt"
    done = subprocess.run([sys.executable, str(SCRIPT), "summary", "--results", str(results), "--output", str(output), *names],
                          capture_output=True, text=True)
    return done, output.read_text() if output.exists() else ""


def row(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_a_figure_of_two_benches_is_kept_apart_by_its_bench(tmp_path):
    lines = ["seed_1 steps: step1_db = 5.5", "seed_1 fine: step1_db = 1.0",
             "seed_2 steps: step1_db = 5.7", "seed_2 fine: step1_db = 1.2"]
    done, text = summary(tmp_path, lines, ["steps.step1_db", "fine.step1_db", "step1_db"])
    assert done.returncode == 0
    assert row(text, "steps.step1_db")[1:4] == ["2", "5.6000", "0.1414"]
    assert row(text, "fine.step1_db")[1:3] == ["2", "1.1000"]
    assert row(text, "step1_db")[1] == "4"


def test_a_failed_run_gives_none_of_its_figures(tmp_path):
    lines = ["seed_1 fine: step1_db = 1.0", "seed_2 fine: step1_db = 5.0", "seed_2 fine: failed, no figure",
             "seed_3 fine: step1_db = 1.2"]
    done, text = summary(tmp_path, lines, ["fine.step1_db"])
    assert row(text, "fine.step1_db")[1:3] == ["2", "1.1000"]
    assert "seed_2 fine" in text


def test_an_unparsed_line_fails(tmp_path):
    done, _ = summary(tmp_path, ["seed_1 fine step1_db = 1.0"], ["fine.step1_db"])
    assert done.returncode != 0
