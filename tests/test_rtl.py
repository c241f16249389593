import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_logic_testbenches_pass_under_icarus():
    done = subprocess.run(["bash", str(ROOT / "tests" / "rtl" / "run.sh")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "FAIL" not in done.stdout
