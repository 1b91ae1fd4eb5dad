# ----------------------------------------------------------------------
# core_waveforms.py
# Synthetic switch_core and top waveforms for the measurement tests
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from npath.measure import band, center, waveform

ROOT  = Path(__file__).resolve().parents[2]
VCM   = 0.3
SPUR  = 1e-3     # clock feed-through at 4 fLO, in V
VDD   = 1.8


def time_grid(stop, seed, mean_step=25e-12):
    """Non-uniform time points from 0 to stop, clustered as a simulator's are near edges."""
    rng = np.random.default_rng(seed)
    count = int(stop / mean_step * 1.5) + 10
    steps = mean_step * rng.choice([0.05, 0.3, 1.0, 1.5], size=count, p=[0.1, 0.2, 0.4, 0.3])
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tone(time, phasor, frequency):
    return np.real(phasor * np.exp(2j * np.pi * frequency * time))


def gate_phase(time, delay=0.0, period=10e-9):
    """A gate phase high for a quarter of each LO period from delay on, with 50 ps edges."""
    where = np.mod(time - delay, period)
    rise = np.clip(where / 50e-12, 0, 1)
    fall = np.clip((where - period / 4) / 50e-12, 0, 1)
    return VDD * (rise - fall)


def write(path, time, rfout, rfin, lo=None):
    """One file as ngspice wrdata writes it: time and value for each vector."""
    columns = [time, rfout, time, rfin] + ([] if lo is None else [time, lo])
    np.savetxt(path, np.column_stack(columns), fmt="% .15e", delimiter=" ")


# ----------------------------------------------------------------------
# Center runs
# ----------------------------------------------------------------------
def center_wave(h0, h1, phase, seed, leakage=0.0, stop=None):
    """A run of the fLO tone at the given phase in radians, with Y = H0 a + H1 conj(a)."""
    stop = stop or center.SETTLE + center.WINDOW
    time = time_grid(stop, seed)
    amplitude = center.AMPLITUDE * np.exp(1j * phase)
    output = h0 * amplitude + h1 * np.conj(amplitude) + leakage
    rfin = VCM + tone(time, amplitude, center.FLO)
    rfout = VCM + tone(time, output, center.FLO) + tone(time, SPUR, 4 * center.FLO)
    return waveform.Waveform(f"phase {np.degrees(phase):g}", time, rfout, rfin)


def center_run(path, *arguments, lo_delay=None, **options):
    wave = center_wave(*arguments, **options)
    lo = None if lo_delay is None else gate_phase(wave.time, lo_delay)
    write(path, wave.time, wave.rfout, wave.rfin, lo)


def center_runs(folder, h0, h1, phase=-np.pi / 2, files=None, lo_delay=None, **options):
    """The two quadrature runs of one load, with a gate phase column where lo_delay is given."""
    for index, (name, turn) in enumerate(zip(files or center.FILES, (0.0, np.pi / 2))):
        center_run(folder / name, h0, h1, phase + turn, seed=index + 1, lo_delay=lo_delay,
                   **options)


def top_center_runs(folder, loads, lo_delays=None, **options):
    """benches/center.sp: loads maps each load of center.TOP to its (H0, H1)."""
    for index, (load, *files) in enumerate(center.TOP.loads):
        h0, h1 = loads[load]
        delays = (lo_delays or {}).get(load, (1.25e-9, 1.25e-9))
        for turn, (name, delay) in enumerate(zip(files, delays)):
            options.setdefault("stop", center.TOP.settle + center.TOP.window)
            center_run(folder / name, h0, h1, -np.pi / 2 + turn * np.pi / 2,
                       seed=10 * index + turn + 1, lo_delay=delay, **options)


# ----------------------------------------------------------------------
# Band runs
# ----------------------------------------------------------------------
def one_pole(upper_mhz, lower_mhz, rejection_db, gain=0.8 + 0.1j):
    """Gains keyed by signed offset in MHz, with -3 dB points at +upper and -lower exactly.

    1/|H|^2 rises linearly in offset^2, so the bench's interpolation is exact.
    """
    excess = 10 ** 0.3 - 1
    response = {}
    for offset in band.offsets():
        if offset == band.REJECT_MHZ:
            response[offset] = gain * 10 ** (-rejection_db / 20) * np.exp(-1.3j)
            continue
        point = upper_mhz if offset > 0 else lower_mhz
        ratio = offset / point if offset else 0.0
        magnitude = 1 / np.sqrt(1 + excess * ratio**2)
        response[offset] = gain * magnitude * np.exp(-1j * np.arctan(ratio))
    return response


def band_runs(folder, response, leakage=0.0, h1=0.0, quiet_leakage=None, seed=7,
              stop=None, quiet_tones=False, plan=band.CORE, files=None, lo_delays=None):
    """The tone run and the run without tones of one load of a band bench.

    lo_delays gives the gate phase column of the tone run and of the run
    without tones, for a plan whose runs keep one.
    """
    tones_file, quiet_file = files or plan.loads[0][1:]
    if plan.lo and lo_delays is None:
        lo_delays = (1.25e-9, 1.25e-9)
    stop = stop or plan.settle + plan.window
    time = time_grid(stop, seed)
    rfin = np.full_like(time, VCM)
    rfout = np.full_like(time, VCM) + tone(time, SPUR, 4 * band.FLO) + tone(time, leakage, band.FLO)
    rng = np.random.default_rng(seed)
    for offset in band.offsets(plan):
        frequency = band.FLO + offset * 1e6
        amplitude = band.AMPLITUDE * np.exp(1j * rng.uniform(0, 2 * np.pi))
        output = response[offset] * amplitude
        if offset == 0:
            output = output + h1 * np.conj(amplitude)
        rfin += tone(time, amplitude, frequency)
        rfout += tone(time, output, frequency)
    lo = None if lo_delays is None else gate_phase(time, lo_delays[0])
    write(folder / tones_file, time, rfout, rfin, lo)

    quiet_time = time_grid(plan.quiet_settle + plan.quiet_window, seed + 1)
    quiet_phasor = leakage if quiet_leakage is None else quiet_leakage
    quiet_in = np.full_like(quiet_time, VCM)
    if quiet_tones:
        quiet_in += tone(quiet_time, band.AMPLITUDE, band.FLO)
    quiet_out = (VCM + tone(quiet_time, SPUR, 4 * band.FLO)
                 + tone(quiet_time, quiet_phasor, band.FLO))
    lo = None if lo_delays is None else gate_phase(quiet_time, lo_delays[1])
    write(folder / quiet_file, quiet_time, quiet_out, quiet_in, lo)


def top_band_runs(folder, loads, lo_delays=None, **options):
    """benches/band.sp: loads maps each load of band.TOP to its response."""
    for index, (load, *files) in enumerate(band.TOP.loads):
        band_runs(folder, loads[load], plan=band.TOP, files=files, seed=7 + 10 * index,
                  lo_delays=(lo_delays or {}).get(load), **options)


# ----------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------
def run_post(script, folder):
    """Run a post script as the sign-off command does; return its exit code, output and figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    process = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                             env=environment, capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", process.stdout, flags=re.MULTILINE)}
    return process.returncode, process.stdout, process.stderr, figures


# ----------------------------------------------------------------------
# Spoiled inputs
# ----------------------------------------------------------------------
def spoil(path, how, column=1):
    """Remove, empty, cut a line of, put NaN into, or take the gate phase out of one waveform file."""
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "garbled":
        lines[middle] = lines[middle][: len(lines[middle]) // 2] + "#\n"
        path.write_text("".join(lines))
    elif how == "nan":
        fields = lines[middle].split()
        fields[column] = "NaN"
        lines[middle] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif how == "no gate phase":
        np.savetxt(path, np.loadtxt(path)[:, :4], fmt="% .15e")
    elif how == "flat gate phase":
        table = np.loadtxt(path)
        table[:, 5] = 0.0
        np.savetxt(path, table, fmt="% .15e")
    else:
        raise ValueError(how)
