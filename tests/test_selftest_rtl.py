"""Self-test logic bench in Icarus."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "selftest_tb.sv"
DESIGN = ROOT / "rtl" / "selftest.sv"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
CASE = re.compile(r"^(ok|FAILED) ", re.MULTILINE)


def test_selftest_bench(tmp_path):
    image = tmp_path / "selftest_tb.vvp"

    # Compile the bench and the logic
    print(f"compiling {BENCH.name} with {DESIGN.name}")
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(image), str(BENCH), str(DESIGN)],
                   check=True, timeout=120)

    # Run every case
    print("running the bench")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Check the summary against the cases printed
    summary = SUMMARY.findall(result.stdout)
    assert len(summary) == 1, "the bench printed no single summary line"
    passed, failed = (int(value) for value in summary[0])
    verdicts = CASE.findall(result.stdout)
    expected = BENCH.read_text().count('check("')
    assert len(verdicts) == passed + failed == expected
    assert failed == 0, [line for line in result.stdout.splitlines() if line.startswith("FAILED")]
