# ---------------------------------------------------------------------------------------
# model.py  calibrated gain and noise from block figures
# ---------------------------------------------------------------------------------------
"""The model of calibrated gain, gain error and noise, composed from three blocks.

    DAC        I(c)       current steered into the replica diode at code c, from its 32 codes
    core       G(I)       = a0 + a1 x + a2 x^2 + a3 x^3, x = ln(I / 1 mA), band-centre S21 (dB)
               F(I)       = b0 + b1 x + b2 x^2, noise figure at 2.14 GHz (dB)
    detector   G_trip     = 20 log10(2 A_trip / a_rf), the S21 at which the comparator flips
               k_det      = (det - ref) moved per dB at the trip amplitude (mV/dB)
    SAR        c*         = max {c : G(I(c)) <= G_trip + v_os / k_det}, 0 when there is none
    result     S21_cal    = G(I(c*)),  NF_cal = F(I(c*))

a_rf is the source's open-circuit amplitude at -25 dBm (the port's 50 ohm halves it at a
matched input, hence the 2), and v_os an input-referred comparator offset (det - ref, in
mV) that moves the trip: a positive v_os needs more amplitude before the comparator says
"above". The floor code is the SAR's result because cmp = 1 clears the bit under trial.
"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RECORDED = ROOT / "runs" / "model"
CODES = 32
I_REF = 1e-3


@dataclass
class Fit:
    corner: str
    dac_current: list          # I(c), A, c = 0..31
    core_current: list         # the core bench's bias points, A
    core_s21_db: list          # G at those points
    core_nf_db: list           # F at those points
    trip_ain_mv: float         # detector input amplitude at the trip
    a_rf: float                # source open-circuit amplitude, V
    det_mv_per_db: float       # k_det; None when it was not simulated (the model's block runs alone)
    gain_coef: list = field(default_factory=list)
    nf_coef: list = field(default_factory=list)

    def __post_init__(self):
        if len(self.dac_current) != CODES:
            raise ValueError(f"the DAC's transfer holds {len(self.dac_current)} codes, not {CODES}")
        if len(self.core_current) < 5:
            raise ValueError("the core's law needs at least 5 bias points")
        x = np.log(np.asarray(self.core_current) / I_REF)
        if not self.gain_coef:
            self.gain_coef = list(np.polyfit(x, self.core_s21_db, 3)[::-1])
        if not self.nf_coef:
            self.nf_coef = list(np.polyfit(x, self.core_nf_db, 2)[::-1])

    # ---- block laws
    def gain_db(self, current):
        x = math.log(current / I_REF)
        return sum(a * x ** k for k, a in enumerate(self.gain_coef))

    def nf_of_current_db(self, current):
        x = math.log(current / I_REF)
        return sum(b * x ** k for k, b in enumerate(self.nf_coef))

    @property
    def trip_db(self):
        return 20 * math.log10(2 * self.trip_ain_mv * 1e-3 / self.a_rf)

    # ---- composed
    def s21_db(self, code):
        return self.gain_db(self.dac_current[code])

    def nf_db(self, code):
        return self.nf_of_current_db(self.dac_current[code])

    def code(self, offset_mv=0.0, currents=None):
        """The SAR's floor code; currents replaces I(c) (a mismatch draw of the DAC)."""
        currents = self.dac_current if currents is None else currents
        trip = self.trip_db + (offset_mv / self.det_mv_per_db if offset_mv else 0.0)
        below = [c for c in range(CODES) if self.gain_db(currents[c]) <= trip]
        return max(below) if below else 0

    def s21_cal_db(self, offset_mv=0.0):
        return self.s21_db(self.code(offset_mv))

    def gain_step_db(self, code):
        upper = min(code + 1, CODES - 1)
        return self.s21_db(upper) - self.s21_db(upper - 1)

    def detector_step_mv(self, code):
        """det - ref moved by one code step at the calibrated code."""
        return self.det_mv_per_db * self.gain_step_db(code)

    # ---- records
    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def load(path):
    return Fit(**json.loads(Path(path).read_text()))


def load_fit(corner):
    """The recorded fit of a corner (runs/model/fit_CORNER.json, written by `make model`)."""
    path = RECORDED / f"fit_{corner}.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run `make model CORNER={corner}`")
    return load(path)
