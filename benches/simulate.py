"""Runs ngspice decks for the benches and prints their figures."""
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

import numpy as np

# Each ngspice run is one process on one core, and at most WORKERS of them run at once, whichever
# threads start them.
WORKERS = 3
SLOTS = threading.BoundedSemaphore(WORKERS)


class BenchError(RuntimeError):
    """A run failed or gave no figure."""


def ngspice(rundir, name, text):
    """Writes name.sp in rundir, runs it and returns the log's text; fails plainly."""
    path = os.path.join(rundir, name)
    with open(path + ".sp", "w") as stream:
        stream.write(text)
    with SLOTS, open(path + ".log", "w") as log:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=rundir, stdout=log,
                              stderr=subprocess.STDOUT)
    log_text = open(path + ".log").read()
    if done.returncode != 0 or re.search(r"^\s*(Error|doAnalyses:)", log_text, re.M | re.I):
        raise BenchError(f"{name}: ngspice failed (see {path}.log)")
    return log_text


def concurrently(calls, workers=WORKERS):
    """The results of calls, functions of no arguments, in their order, each call run in a thread
    of its own and up to workers at once. After a call raises, the calls not yet started are
    cancelled, and once the started ones have ended the first error in the calls' order is raised
    again."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call) for call in calls]
        wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
    for future in futures:
        if not future.cancelled() and future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]


START_FAILED = re.compile(r"initial timepoint|Transient op failed|operating point could not", re.I)

# Every 8 GHz transistor deck: KLU in the control before its transient, these tolerances in the
# netlist (design review C17: about 0.9 of the default solver's cost a point, under 1 ppm).
KLU = "option klu\n"
TOLERANCES = ".options abstol=1e-10 vntol=1e-5"


def ngspice_start(rundir, name, text):
    """ngspice() for a deck whose control sets KLU before its transient. KLU's operating point
    fails on some starts of the whole IP where the default solver's does not (gmin stepping), so
    a run that stops at its start is run again without KLU, and the log says so."""
    try:
        log_text = ngspice(rundir, name, text)
    except BenchError:
        log_text = open(os.path.join(rundir, name + ".log")).read()
        if KLU not in text or not START_FAILED.search(log_text):
            raise
    else:
        # An ngspice built without KLU takes the default solver without an error.
        if KLU in text and "Using KLU" not in log_text:
            raise BenchError(f"{name}: the deck asks for KLU and the log does not show it")
        return log_text
    os.replace(os.path.join(rundir, name + ".log"), os.path.join(rundir, name + "_klu.log"))
    print(f"{name}: KLU's operating point failed ({name}_klu.log); run again with the default solver",
          file=sys.stderr)
    return ngspice(rundir, name, text.replace(KLU, ""))


# A 1 GOhm shunt on every node starts operating points where gmin and source stepping fail (the
# output path at ff with the drawn divide-by-3, the duty bench's samples at 125 C); it moved the
# duty by at most 0.003%, so it is added only where a start fails.
SHUNT = ".options rshunt=1e9\n"


def ngspice_shunted(rundir, name, text):
    """ngspice() for a deck whose operating point may need the shunt: a run that stops at its
    start is run again with it, and the log says so."""
    try:
        return ngspice(rundir, name, text)
    except BenchError:
        log_text = open(os.path.join(rundir, name + ".log")).read()
        if not START_FAILED.search(log_text) or ".control" not in text:
            raise
    os.replace(os.path.join(rundir, name + ".log"), os.path.join(rundir, name + "_unshunted.log"))
    print(f"{name}: the operating point failed ({name}_unshunted.log); run again with rshunt=1e9",
          file=sys.stderr)
    return ngspice(rundir, name, text.replace(".control", SHUNT + ".control", 1))


def value(log_text, name, where):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log_text, re.M)
    if not found:
        raise BenchError(f"{where}: no {name} in the log")
    return float(found[-1])


def environment():
    """(header, netlist, rundir, vdd) of a command bench from signoff's environment; rundir made."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        rundir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the environment lacks {error}") from None
    os.makedirs(rundir, exist_ok=True)
    return header, netlist, rundir, vdd


def report(tool, figures, error=None):
    """Prints the figures as "name = number" and returns 0, or, after an error or with a figure
    that is not finite, prints them as comments with the reason and returns 1."""
    bad = [name for name, number in figures.items() if not np.isfinite(number)]
    if error is None and bad:
        error = f"{', '.join(bad)} not finite"
    if error is not None:
        for name, number in figures.items():
            print(f"# {name} {number:.6g}", file=sys.stderr)
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0
