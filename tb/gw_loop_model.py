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


# ----------------------------------------------------------------------------
# Corners of the search loop
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name:        str
    tau_ns:      float
    decision_ns: float


CORNERS = {
    "tt":     Corner("tt",      5.5, 2.0),
    "ss_hot": Corner("ss_hot", 18.0, 5.0),
}


# ----------------------------------------------------------------------------
# Mismatch sample
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Sample:
    lsb_mv:        float
    weights_mv:    tuple
    comparator_mv: float = 0.0

    @classmethod
    def nominal(cls, lsb_mv=LSB_NOMINAL_MV, comparator_mv=0.0):
        return cls(lsb_mv, tuple(lsb_mv * 2**bit for bit in range(BITS)), comparator_mv)

    # Each bit is 2**bit unit currents of one drawn LSB, so its relative error
    # falls with the square root of its unit count.
    @classmethod
    def draw(cls, rng, lsb_mv=None):
        if lsb_mv is None:
            lsb_mv = rng.uniform(*LSB_SPREAD_MV)
        weights = tuple(lsb_mv * 2**bit * (1.0 + rng.gauss(0.0, UNIT_SIGMA / math.sqrt(2**bit)))
                        for bit in range(BITS))
        return cls(lsb_mv, weights, rng.gauss(0.0, COMPARATOR_SIGMA_MV))

    def dac_mv(self, code):
        return sum(weight for bit, weight in enumerate(self.weights_mv) if code >> bit & 1)

    def output_mv(self, offset_mv, code):
        """OUTP - OUTN, settled, with offset_mv the output offset at code 32."""
        return offset_mv - (self.dac_mv(code) - self.dac_mv(MID_CODE))

    def input_mv(self, offset_mv, code):
        """What the comparator weighs, settled: the output plus its own offset."""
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

    def settle(self, offset_mv, code):
        self.offset_mv = offset_mv
        self.start_ns  = 0.0
        self.target_mv = self.sample.output_mv(offset_mv, code)
        self.start_mv  = self.target_mv

    def at(self, time_ns):
        elapsed = max(0.0, time_ns - self.start_ns)
        return self.target_mv + (self.start_mv - self.target_mv) * math.exp(-elapsed / self.corner.tau_ns)

    def set_code(self, time_ns, code):
        self.start_mv  = self.at(time_ns)
        self.start_ns  = time_ns
        self.target_mv = self.sample.output_mv(self.offset_mv, code)

    def comparator_input(self, time_ns):
        return self.at(time_ns) + self.sample.comparator_mv


# ----------------------------------------------------------------------------
# Reference codes
# ----------------------------------------------------------------------------
def decision_band_mv(sample, corner, trial_ns):
    """Largest part of a trial step still unsettled at the strobe."""
    return sample.largest_trial_step_mv() * math.exp(-trial_ns / corner.tau_ns)


def nearest_code(sample, offset_mv):
    """Code whose comparator input is closest to zero."""
    return min(range(TOP_CODE + 1), key=lambda code: abs(sample.input_mv(offset_mv, code)))


def accepted_codes(sample, offset_mv, band_mv):
    """Final codes that the search may end on.

    The search keeps a bit when the comparator input is positive, so it ends
    on the last code below the input's zero. A code k passes when its input is
    above -band and the input of k + 1 is at most +band (no lower bound at 0,
    no upper one at 63). With band 0 and a monotonic DAC exactly one code
    passes, which is the nearest code or the one below it. Beyond the span
    only 0 or 63 passes.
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
