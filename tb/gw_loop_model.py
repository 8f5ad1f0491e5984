# ============================================================================
# gw_loop_model.py    Trim DAC, offset loop and comparator model
# ============================================================================
import math
from dataclasses import dataclass

BITS     = 6
MID_CODE = 32
TOP_CODE = 2**BITS - 1

# Trim DAC. The LSB spread is that of the offset row's mismatch samples, and
# the unit mismatch on top of it is the bench's own assumption.
LSB_NOMINAL_MV = 1.0
LSB_SPREAD_MV  = (0.68, 1.34)
UNIT_SIGMA     = 0.05

# Comparator
COMPARATOR_SIGMA_MV = 1.7

# The search centring unit is half an LSB unit. It sits on side A, raising
# OUTP, while bypass is high and on side B once bypass falls, so the search
# weighs an output half an LSB above the final one.
CENTRE_FRACTION = 0.5


# ----------------------------------------------------------------------------
# Corners of the search loop
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name:        str
    tau_ns:      float
    decision_ns: float


# tau is 1 / (2 pi f) at the bypassed loop's unity crossing, 22.4 MHz at tt
# and 7.09 MHz at ss_hot (loop bench, core extracted).
CORNERS = {
    "tt":     Corner("tt",      7.1, 2.0),
    "ss_hot": Corner("ss_hot", 22.5, 5.0),
}


# ----------------------------------------------------------------------------
# Mismatch sample
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sample:
    lsb_mv:        float
    weights_mv:    tuple
    comparator_mv: float = 0.0
    centre_mv:     float = None

    def __post_init__(self):
        if self.centre_mv is None:
            object.__setattr__(self, "centre_mv", CENTRE_FRACTION * self.lsb_mv)

    @classmethod
    def nominal(cls, lsb_mv=LSB_NOMINAL_MV, comparator_mv=0.0, centre_mv=None):
        return cls(lsb_mv, tuple(lsb_mv * 2**bit for bit in range(BITS)), comparator_mv, centre_mv)

    # Each bit is 2**bit unit currents of one drawn LSB, so its relative error
    # falls with the square root of its unit count. The centring unit is drawn
    # as one LSB unit, from its own generator so that the other draws keep
    # their sequence.
    @classmethod
    def draw(cls, rng, lsb_mv=None, centre_rng=None):
        if lsb_mv is None:
            lsb_mv = rng.uniform(*LSB_SPREAD_MV)
        weights = tuple(lsb_mv * 2**bit * (1.0 + rng.gauss(0.0, UNIT_SIGMA / math.sqrt(2**bit)))
                        for bit in range(BITS))
        comparator = rng.gauss(0.0, COMPARATOR_SIGMA_MV)
        centre = None
        if centre_rng is not None:
            centre = CENTRE_FRACTION * lsb_mv * (1.0 + centre_rng.gauss(0.0, UNIT_SIGMA))
        return cls(lsb_mv, weights, comparator, centre)

    def dac_mv(self, code):
        return sum(weight for bit, weight in enumerate(self.weights_mv) if code >> bit & 1)

    def output_mv(self, offset_mv, code, bypass=False):
        """OUTP - OUTN, settled, with offset_mv the output offset at code 32
        once bypass is low."""
        centre = self.centre_mv if bypass else 0.0
        return offset_mv - (self.dac_mv(code) - self.dac_mv(MID_CODE)) + centre

    def input_mv(self, offset_mv, code):
        """What the comparator weighs during the search, settled: the output
        with bypass high plus the comparator's own offset."""
        return self.output_mv(offset_mv, code, bypass=True) + self.comparator_mv

    def residual_mv(self, offset_mv, code):
        """What the comparator would weigh at code once bypass is low."""
        return self.output_mv(offset_mv, code) + self.comparator_mv

    def monotonic(self):
        return all(self.dac_mv(code + 1) > self.dac_mv(code) for code in range(TOP_CODE))

    def span_mv(self):
        """Output offsets that the trim can null, lowest and highest."""
        return (self.dac_mv(0) - self.dac_mv(MID_CODE), self.dac_mv(TOP_CODE) - self.dac_mv(MID_CODE))

    def largest_trial_step_mv(self):
        """Largest move of the output between two trials of one search."""
        steps = []
        for bit in range(1, BITS):
            below = self.weights_mv[bit - 1]
            steps += [below, abs(self.weights_mv[bit] - below)]
        return max(steps)


# ----------------------------------------------------------------------------
# Output settling
# ----------------------------------------------------------------------------
class Loop:
    """First-order settling of OUTP - OUTN toward the value of the latest code."""

    def __init__(self, sample, corner):
        self.sample = sample
        self.corner = corner
        self.settle(0.0, MID_CODE)

    # Power-down holds code 32 with bypass high
    def settle(self, offset_mv, code, bypass=True):
        self.offset_mv = offset_mv
        self.code      = code
        self.bypass    = bypass
        self.start_ns  = 0.0
        self.target_mv = self.sample.output_mv(offset_mv, code, bypass)
        self.start_mv  = self.target_mv

    # The full filter settles far slower than a trial, but only the search's
    # bypassed loop is timed here.
    def at(self, time_ns):
        elapsed = max(0.0, time_ns - self.start_ns)
        return self.target_mv + (self.start_mv - self.target_mv) * math.exp(-elapsed / self.corner.tau_ns)

    def retarget(self, time_ns):
        self.start_mv  = self.at(time_ns)
        self.start_ns  = time_ns
        self.target_mv = self.sample.output_mv(self.offset_mv, self.code, self.bypass)

    def set_code(self, time_ns, code):
        self.code = code
        self.retarget(time_ns)

    def set_bypass(self, time_ns, bypass):
        self.bypass = bool(bypass)
        self.retarget(time_ns)

    def final_mv(self):
        """Settled output once bypass is low, at the present code."""
        return self.sample.output_mv(self.offset_mv, self.code)

    def comparator_input(self, time_ns):
        return self.at(time_ns) + self.sample.comparator_mv


# ----------------------------------------------------------------------------
# Reference codes
# ----------------------------------------------------------------------------
def decision_band_mv(sample, corner, trial_ns):
    """Largest part of a trial step still unsettled at the strobe."""
    return sample.largest_trial_step_mv() * math.exp(-trial_ns / corner.tau_ns)


def nearest_code(sample, offset_mv):
    """Code whose final output, as the comparator sees it, is closest to zero."""
    return min(range(TOP_CODE + 1), key=lambda code: abs(sample.residual_mv(offset_mv, code)))


def centred_window_mv(sample, code, band_mv):
    """Final residuals that a search ending on code may leave.

    The search ends on code when its input is above zero and that of the next
    code is not, so the final residual lies above -centre and at most the
    next step less the centre, each widened by the decision band. For a
    nominal sample that is -1/2 to +1/2 LSB.
    """
    low = -sample.centre_mv - band_mv
    if code == TOP_CODE:
        high = math.inf
    else:
        high = sample.dac_mv(code + 1) - sample.dac_mv(code) - sample.centre_mv + band_mv
    if code == 0:
        low = -math.inf
    return low, high


def accepted_codes(sample, offset_mv, band_mv):
    """Final codes that the search may end on.

    The search keeps a bit when the comparator input is positive, so it ends
    on the last code below the input's zero. A code k passes when its input is
    above -band and the input of k + 1 is at most +band (no lower bound at 0,
    no upper one at 63). With band 0 and a monotonic DAC exactly one code
    passes, which with the centring unit is the nearest code. Beyond the
    span only 0 or 63 passes.
    """
    codes = []
    for code in range(TOP_CODE + 1):
        low_side  = code == 0 or sample.input_mv(offset_mv, code) > -band_mv
        high_side = code == TOP_CODE or sample.input_mv(offset_mv, code + 1) <= band_mv
        if low_side and high_side:
            codes.append(code)
    return codes


def search_codes(decisions):
    """Code before each trial and the final code, for decisions from bit 5 down."""
    code, trials = MID_CODE, []
    for step, decision in enumerate(decisions):
        bit = BITS - 1 - step
        trials.append(code)
        code = (code & ~(1 << bit)) | (int(decision) << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
    return trials, code
