"""kradc behavioural model"""

from dataclasses import dataclass, field

import numpy as np

VREF = 0.4
STAGE_THRESHOLDS = np.array([-0.25, -0.15, -0.05, 0.05, 0.15, 0.25])
FLASH_THRESHOLDS = np.array([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3])
THRESHOLD_COUNT = 6
SLOT = 9
CAL_SAMPLES = THRESHOLD_COUNT * SLOT
IDEAL_STEP = 256


@dataclass
class Stage:
    """One 2.5-bit stage: residue = gain * vin - level[k]."""

    gain: float = 4.0
    levels: np.ndarray = field(default_factory=lambda: (np.arange(7) - 3) * VREF)
    offsets: np.ndarray = field(default_factory=lambda: np.zeros(THRESHOLD_COUNT))
    swing: float = 0.4
    offset: float = 0.0

    def decide(self, vin):
        return int(np.sum(vin > STAGE_THRESHOLDS + self.offsets))

    def residue(self, vin, code):
        out = self.gain * vin - self.levels[code] + self.offset
        return float(np.clip(out, -1.2 * self.swing, 1.2 * self.swing))


@dataclass
class Pipeline:
    """Three stages and the flash; stage 1 may be forced."""

    stages: list = field(default_factory=lambda: [Stage(), Stage(), Stage()])
    flash_offsets: np.ndarray = field(default_factory=lambda: np.zeros(7))

    @classmethod
    def with_stage1(cls, gain=4.0, steps=None):
        """Stage 1 of a given gain whose six DAC steps are given in volts at its output."""
        stage = Stage(gain=gain)
        if steps is not None:
            levels = np.concatenate([[0.0], np.cumsum(steps)])
            stage.levels = levels - levels[3]
        return cls(stages=[stage, Stage(), Stage()])

    def codes(self, vin, force=None):
        counts = []
        value = vin
        for index, stage in enumerate(self.stages):
            code = stage.decide(value)
            if index == 0 and force is not None:
                code = force
            counts.append(code)
            value = stage.residue(value, code)
        counts.append(int(np.sum(value > FLASH_THRESHOLDS + self.flash_offsets)))
        return tuple(counts)


def back_end(k2, k3, k4):
    return 16 * k2 + 4 * k3 + k4


def schedule(sample):
    """Calibration drive of a sample: (cal_en, threshold index, force_en, forced count)."""
    if sample < CAL_SAMPLES:
        slot, place = divmod(sample, SLOT)
        return 1, slot, 1, slot + (1 if place > 4 else 0)
    if sample == CAL_SAMPLES:
        return 0, None, 1, 3
    return 0, None, 0, None


def measure_steps(back_ends):
    """Six steps in quarter back-end LSBs from the back-end sums of the calibration samples."""
    steps = []
    for slot in range(THRESHOLD_COUNT):
        block = back_ends[slot * SLOT:(slot + 1) * SLOT]
        steps.append(sum(block[1:5]) - sum(block[5:9]))
    return steps


def correct(k1, k2, k3, k4, steps):
    """Output code: D = 192 + S[k1] - S[3] + back end, in quarter units, rounded to 8 bits."""
    partial = [0] * 7
    for k in range(4, 7):
        partial[k] = partial[k - 1] + steps[k - 1]
    for k in range(2, -1, -1):
        partial[k] = partial[k + 1] - steps[k]
    quarter = 768 + partial[k1] + 4 * back_end(k2, k3, k4)
    return min(max((quarter + 4) >> 3, 0), 255)


def calibrate(pipeline, taps=None):
    """Run the start-up calibration on a pipeline; taps[j] is the input at threshold j."""
    if taps is None:
        taps = STAGE_THRESHOLDS
    sums = []
    for sample in range(CAL_SAMPLES):
        _, slot, _, forced = schedule(sample)
        _, k2, k3, k4 = pipeline.codes(taps[slot], force=forced)
        sums.append(back_end(k2, k3, k4))
    return measure_steps(sums)


def convert(pipeline, samples, steps):
    return [correct(*pipeline.codes(v), steps) for v in samples]
