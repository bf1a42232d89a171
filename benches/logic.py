# =============================================================================
# logic.py  Icarus reset test of the sequencer
# =============================================================================
import os
import re
import shutil
import subprocess
import sys

SOURCES = ("rtl/alfric_seq.sv", "rtl/tb/alfric_reset_tb.sv")
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
TALLY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


class BenchError(RuntimeError):
    """The testbench could not be built or did not finish."""


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    with open(log, "a", encoding="utf-8") as handle:
        handle.write("$ " + " ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if not path]
    if missing:
        raise BenchError("not installed: " + ", ".join(missing))
    for source in SOURCES:
        if not os.path.isfile(source):
            raise BenchError(f"{source} not found")

    log = os.path.join(folder, "reset_test.log")
    image = os.path.join(folder, "alfric_reset_tb")

    # Build
    build = run([tools["iverilog"], "-g2012", "-Wall", "-Wno-timescale", "-o", image,
                 *SOURCES], log)
    if build.returncode != 0 or not os.path.isfile(image):
        raise BenchError("iverilog failed:\n" + build.stderr.strip())

    # Run
    test = run([tools["vvp"], "-n", image], log)
    figures = FIGURE.findall(test.stdout)
    tallies = TALLY.findall(test.stdout)
    for line in test.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    if len(figures) != 1 or len(tallies) != 1:
        raise BenchError(f"the testbench did not finish (exit {test.returncode}), see {log}")
    print(f"unknown_outputs = {figures[0]}")

    # The figure only counts unknown outputs, so any other failed check of
    # the testbench fails the bench through its exit status.
    failed = int(tallies[0][1])
    if test.returncode != 0 or failed != 0:
        print(f"reset test failed: {failed} checks, exit {test.returncode}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
