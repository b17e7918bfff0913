"""Lock and spur figures from the loop bench's waveforms."""
import argparse
import os
import sys

sys.dont_write_bytecode = True          # no __pycache__ in the project tree
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

COLUMNS = ("time", "ref", "fb", "vctrl", "vcop", "vcon")


def read_times(path, extra=False):
    """t_close and t_stop from loop_times.txt (with extra, every line of it as a dict)."""
    times = {}
    with open(path) as stream:
        for line in stream:
            if "=" in line:
                key, value = line.split("=", 1)
                try:
                    times[key.strip()] = float(value)
                except ValueError:
                    raise measure.MeasureError(f"{path}: unreadable line {line.strip()!r}") from None
    missing = [key for key in ("t_close", "t_stop") if key not in times]
    if missing:
        raise measure.MeasureError(f"{path}: no {' or '.join(missing)}")
    if extra:
        return times
    return times["t_close"], times["t_stop"]


def read_wave(path):
    """The columns of loop_wave.txt, by the names time ref fb vctrl vcop vcon."""
    wave = measure.read_wrdata(path)
    # wrdata names a node's voltage v(name) unless the deck names the vector: accept either.
    wave = {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: values
            for name, values in wave.items()}
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise measure.MeasureError(f"{path} has no column {', '.join(missing)}")
    return wave


def figures(wave, times, vdd, freq_window=0.5e-6, phase_window=100e-9, bound=10e-12, ratio=32):
    """The four figures (ppm, ps, ps, ns) of a run: wave from read_wave, times from read_times(extra=True).
    ratio: the oscillator record's frequency over the reference's at lock (32; 1 where the record
    is fb itself)."""
    t_close, t_stop = times["t_close"], times["t_stop"]
    t = wave["time"]
    if t[-1] < t_stop * (1 - 1e-9):
        raise measure.MeasureError(f"the waveform ends at {t[-1]:g} s, before t_stop = {t_stop:g} s")
    for name, span in (("frequency", freq_window), ("phase", phase_window)):
        if t_stop - span < t[0]:
            raise measure.MeasureError(f"the {name} window of {span:g} s starts before the record "
                                       f"({t[0]:g} to {t[-1]:g} s)")
    if t_close > t_stop - max(freq_window, phase_window):
        print(f"note: the loop closed at {t_close:g} s, inside the measuring windows", file=sys.stderr)
    level = vdd / 2
    ppm = measure.freq_err_ppm(t, wave["vcop"], wave["vcon"], wave["ref"], level, t_stop - freq_window, t_stop,
                               ratio=ratio)
    t_ref, error = measure.phase_error(t, wave["ref"], wave["fb"], level)
    pp = measure.phase_pp(t_ref, error, t_stop - phase_window, t_stop)
    offset = measure.phase_offset(t_ref, error, t_stop - phase_window, t_stop)
    # Settling to the loop's own static offset: the PFD's offset is not a lock failure.
    lock = measure.lock_time(t_ref, error - offset, bound, t_close) - t_close
    return abs(ppm), pp * 1e12, offset * 1e12, lock * 1e9


def excursion(wave, times, vdd, window=100e-9):
    """The phase error's largest excursion (ps) after the close from its mean over the last window."""
    t_close, t_stop = times["t_close"], times["t_stop"]
    t_ref, error = measure.phase_error(wave["time"], wave["ref"], wave["fb"], vdd / 2)
    return measure.phase_excursion(t_ref, error, t_close, t_stop, t_stop - window) * 1e12


def spur(wave, times, vdd, window=100e-9):
    """The reference spur (dBc) from vctrl's ripple at fref over the last whole reference periods
    of the run, with the oscillator gain the deck states (kvco_hz_per_v in loop_times.txt)."""
    if "kvco_hz_per_v" not in times:
        raise measure.MeasureError("loop_times.txt states no kvco_hz_per_v")
    t, t_stop = wave["time"], times["t_stop"]
    fref = measure.frequency(t, wave["ref"], vdd / 2, t_stop - window, t_stop)
    periods = round(window * fref)
    amplitude = measure.ripple_amplitude(t, wave["vctrl"], fref, t_stop - periods / fref, t_stop)
    return measure.spur_dbc(amplitude, times["kvco_hz_per_v"], fref), amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--freq-window", type=float, default=0.5e-6, help="seconds (default 0.5 us)")
    parser.add_argument("--phase-window", type=float, default=100e-9, help="seconds (default 100 ns)")
    parser.add_argument("--bound", type=float, default=10e-12, help="lock-time bound, seconds (default 10 ps)")
    parser.add_argument("--spur-window", type=float, default=100e-9, help="seconds of vctrl for the spur (default 100 ns)")
    parser.add_argument("--ratio", type=float, default=32,
                        help="oscillator record over reference frequency at lock (default 32; 1 for the behavioural deck)")
    args = parser.parse_args(argv)
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as key:
        print(f"loop_post: {key} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print(f"loop_post: SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return 2
    try:
        # Each file is read once: the wave of a 0.5 us loop run is some 16 MB of text.
        wave = read_wave(os.path.join(run_dir, "loop_wave.txt"))
        times = read_times(os.path.join(run_dir, "loop_times.txt"), extra=True)
        ppm, pp, offset, lock = figures(wave, times, vdd, args.freq_window, args.phase_window, args.bound, args.ratio)
        spur_dbc, ripple = spur(wave, times, vdd, args.spur_window)
        swing = excursion(wave, times, vdd, args.phase_window)
    except (measure.MeasureError, OSError) as error:
        print(f"loop_post: cannot measure: {error}", file=sys.stderr)
        return 1
    print(f"freq_err_ppm = {ppm:.4f}")
    print(f"phase_pp_ps = {pp:.4f}")
    print(f"phase_offset_ps = {offset:.4f}")
    print(f"lock_time_ns = {lock:.3f}")
    print(f"phase_excursion_ps = {swing:.4f}")
    print(f"ripple_mv = {ripple * 1e3:.4f}")
    print(f"spur_dbc = {spur_dbc:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
