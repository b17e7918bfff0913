"""The logic's self-checking bench and reset test in Icarus."""
import glob
import os
import re
import subprocess
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from simulate import BenchError  # noqa: E402

ROOT = os.getcwd()
SOURCES = [os.path.join("tb", "core_params.sv"), os.path.join("tb", "sg13g2_lgcp_1.v")]
SOURCES += sorted(glob.glob(os.path.join("rtl", "*.sv")))
SOURCES += [os.path.join("tb", "core_model.sv")]
BENCHES = {"fumarole_tb": "tb/fumarole_tb.sv", "reset_tb": "tb/reset_tb.sv"}
FAILURES = re.compile(r"^failures = (\d+)$")


def run(command, rundir, log, timeout):
    with open(os.path.join(rundir, log), "w") as stream:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
        stream.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited {done.returncode} (see {log}):\n"
                         + done.stdout[-2000:])
    return done.stdout


def simulate(top, bench, rundir):
    image = os.path.join(rundir, f"{top}.vvp")
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", "tb", "-s", top, "-o", image]
        + SOURCES + [bench], rundir, f"{top}_compile.log", 300)
    output = run(["vvp", "-n", image], rundir, f"{top}.log", 1800)
    return failures(output, top, bench)


def failures(output, top, bench):
    """The bench's count of failed checks and its other lines."""
    counts = [int(m.group(1)) for m in map(FAILURES.match, output.splitlines()) if m]
    if len(counts) != 1:
        raise BenchError(f"{top}: {len(counts)} 'failures = N' lines, not one (see {top}.log)")
    lines = [line for line in output.splitlines()
             if not FAILURES.match(line) and not line.startswith(("VCD", bench))]
    return counts[0], lines


def main():
    rundir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(rundir, exist_ok=True)
    total = 0
    try:
        for top, bench in BENCHES.items():
            count, lines = simulate(top, bench, rundir)
            print(f"bench {top}: {count} failed checks")
            for line in lines:
                print(line.replace(" = ", ": "))
            total += count
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
