import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_stages(script):
    return subprocess.run(["bash", "-c", f"source .ci/stages.sh; {script}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# review finding 9: every stage's time is printed

def test_stage_prints_its_time():
    result = run_stages("stage first sleep 1; stage second true; stage_summary")
    assert result.returncode == 0
    assert re.search(r"^=== stage first: [1-9]\d* s, exit 0$", result.stdout, re.M)
    assert re.search(r"^=== stage second: \d+ s, exit 0$", result.stdout, re.M)
    assert re.search(r"^    first [1-9]\d*$", result.stdout, re.M)


def test_failed_stage_still_prints_and_fails():
    result = run_stages("stage broken false")
    assert result.returncode == 1
    assert "=== stage broken: 0 s, exit 1" in result.stdout


def test_ci_runs_every_stage_through_stage():
    text = (ROOT / ".ci" / "run").read_text()
    for name in ("setup", "primitives", "test"):
        assert re.search(rf"^stage {name} ", text, re.M)
    assert "make test" in text
