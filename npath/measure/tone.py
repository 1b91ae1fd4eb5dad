# ----------------------------------------------------------------------
# tone.py
# Output swing of one tone through the filter
# ----------------------------------------------------------------------

import os
import sys

from npath.measure import MeasureError, fourier, waveform

# ----------------------------------------------------------------------
# Stimulus of benches/tone.sp
# ----------------------------------------------------------------------
TONE      = 101e6
AMPLITUDE = 50e-3
PERIODS   = 10
FILE      = "tone.txt"

# Accepted error of the tone as read back at rfin
AMPLITUDE_SLACK = 0.02


def figures(wave):
    """Amplitudes at the tone's frequency over its last whole periods, in V."""
    start, stop = waveform.window(wave, PERIODS / TONE, 0.0)
    rfin = fourier.components(wave.time, wave.rfin, [TONE], start, stop)[0]
    rfout = fourier.components(wave.time, wave.rfout, [TONE], start, stop)[0]
    if abs(abs(rfin) / AMPLITUDE - 1) > AMPLITUDE_SLACK:
        raise MeasureError(f"{wave.path}: the tone reads {abs(rfin) * 1e3:.4g} mV at rfin, "
                           f"the bench applies {AMPLITUDE * 1e3:.4g} mV")
    return abs(rfin), abs(rfout)


def main(argv=None):
    folder = argv[0] if argv else None
    try:
        rfin, rfout = figures(waveform.read(os.path.join(folder or waveform.run_folder(), FILE)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"rfin_mv = {rfin * 1e3:.5f}")
    print(f"swing_mv = {rfout * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
