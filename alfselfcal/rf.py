"""S-parameter and noise figures of a two-port, from ngspice's .sp, .noise and .ac outputs.

Rollett K and |Delta| come from scikit-rf (skrf.Network.stability, and Delta = S11*S22 - S12*S21
from the same network's s). NF: the benches drive the input from an ngspice port (`portnum`,
z0 = 50 ohm), whose internal resistance is noiseless in .noise (a port driving noiseless
resistors gives zero output noise in ngspice 45). So inoise, referred to the port's open-circuit
source voltage, is the amplifier's noise alone, and the source at 290 K is added here:
    F = 1 + inoise^2 / (4 k 290 K Rs).
The output port's 50 ohm is noiseless too: the load's own noise is not counted.

Every reader and every figure raises ValueError on a missing, empty, garbled, NaN or
wrongly shaped input; nothing here ever returns 0 for a value it could not read.
"""

import re

import numpy as np
import skrf

from . import measure

K_BOLTZMANN = 1.380649e-23
T0 = 290.0


def _finite(array, what):
    array = np.asarray(array)
    if array.size == 0:
        raise ValueError(f"{what}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: NaN or infinite value")
    return array


def read_wrdata(path):
    """(names, table) of an ngspice wrdata file of one sweep, written with wr_singlescale and
    wr_vecnames (parsed by alfselfcal.measure.read_wrdata).

    Complex vectors take two columns (real, imaginary) under a repeated name. Raises on a
    missing file, no header, a short or non-numeric row, NaN, more than one sweep, or no data.
    """
    blocks = measure.read_wrdata(path)
    if len(blocks) != 1:
        raise ValueError(f"{path}: {len(blocks)} sweeps, expected one")
    names = [name.removesuffix(".imag") for name in blocks[0]]
    if names[0] != "frequency":
        raise ValueError(f"{path}: no 'frequency' header")
    table = _finite(np.column_stack(list(blocks[0].values())), str(path))
    return names, table


def read_sparams(path):
    """(frequency in Hz, S of shape (n, 2, 2)) from wrdata of S_1_1 S_2_1 S_1_2 S_2_2 (complex)."""
    names, table = read_wrdata(path)
    order = ["S_1_1", "S_1_1", "S_2_1", "S_2_1", "S_1_2", "S_1_2", "S_2_2", "S_2_2"]
    if [name.upper() for name in names[1:]] != order:
        raise ValueError(f"{path}: columns {names[1:]}, expected {order}")
    freq = table[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies not positive and increasing")
    pairs = table[:, 1::2] + 1j * table[:, 2::2]
    s = np.empty((len(freq), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    return freq, s


def network(freq, s):
    """A scikit-rf two-port network from frequencies (Hz) and S of shape (n, 2, 2)."""
    freq = _finite(np.asarray(freq, float), "frequency")
    s = _finite(np.asarray(s, complex), "S")
    if freq.ndim != 1 or s.shape != (len(freq), 2, 2):
        raise ValueError(f"S of shape {s.shape} for {freq.shape} frequencies; expected (n, 2, 2)")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)


def rollett(freq, s):
    """(K, |Delta|) arrays over frequency, K from scikit-rf's Network.stability."""
    net = network(freq, s)
    k = np.asarray(net.stability, float)
    delta = np.abs(net.s[:, 0, 0] * net.s[:, 1, 1] - net.s[:, 0, 1] * net.s[:, 1, 0])
    if not np.all(np.isfinite(k)):
        raise ValueError("K not finite (S12 or S21 is zero)")
    return k, delta


def db20(x):
    """20 log10 |x|; raises on an empty, NaN or zero input."""
    magnitude = np.abs(_finite(np.asarray(x, complex), "value"))
    if np.any(magnitude == 0):
        raise ValueError("zero magnitude has no dB value")
    return 20 * np.log10(magnitude)


def nf_db(inoise, rs=50.0):
    """Noise figure in dB from the input-referred noise voltage (V/sqrt(Hz)) of a noiseless
    source resistance rs: F = 1 + inoise^2 / (4 k 290 K rs)."""
    inoise = _finite(np.asarray(inoise, float), "inoise")
    if np.any(inoise < 0) or rs <= 0:
        raise ValueError("inoise must be >= 0 and rs > 0")
    return 10 * np.log10(1 + inoise ** 2 / (4 * K_BOLTZMANN * T0 * rs))


def read_inoise(log):
    """The input-referred noise (V/sqrt(Hz)) that `print inoise_spectrum` wrote in a log."""
    found = re.findall(r"(?m)^\s*inoise_spectrum\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ValueError(f"{len(found)} inoise_spectrum values in the log; expected 1")
    try:
        value = float(found[0])
    except ValueError as error:
        raise ValueError(f"inoise_spectrum '{found[0]}' is not a number") from error
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"inoise_spectrum {value} is not a positive number")
    return value


def tank_q(freq, zmag):
    """Loaded Q of a resonance from |Z| over frequency: f_peak / (-3 dB bandwidth).

    The half-power points are interpolated linearly; raises if the peak or either
    half-power point lies outside the sweep.
    """
    freq = _finite(np.asarray(freq, float), "frequency")
    zmag = _finite(np.asarray(zmag, float), "|Z|")
    if freq.shape != zmag.shape or freq.ndim != 1 or len(freq) < 5:
        raise ValueError("tank_q needs equal 1-D sweeps of at least 5 points")
    peak = int(np.argmax(zmag))
    half = zmag[peak] / np.sqrt(2)
    below = np.nonzero(zmag[:peak] < half)[0]
    above = np.nonzero(zmag[peak:] < half)[0]
    if peak in (0, len(freq) - 1) or len(below) == 0 or len(above) == 0:
        raise ValueError("resonance or its half-power points outside the sweep")
    i = below[-1]
    low = np.interp(half, [zmag[i], zmag[i + 1]], [freq[i], freq[i + 1]])
    j = peak + above[0]
    high = np.interp(half, [zmag[j], zmag[j - 1]], [freq[j], freq[j - 1]])
    return freq[peak] / (high - low)
