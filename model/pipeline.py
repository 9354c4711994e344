# ==============================================================================
# pipeline.py  behavioural model of the pipeline and its correction
# ==============================================================================
"""Six 1.5-bit stages and a 2-bit flash, as equations.

Voltages are differential. A stage with input v and decision d in {-1, 0, 1}
aims its residue at

    target = g v + g3 v^3 - h d + c

where g = (1 + Cs/Cf) / (1 + 1/(A beta)) holds the capacitor ratio, the
parasitics at the summing node and the finite opamp gain, h = g Vref Cs/(Cs+Cf)
is the DAC step, g3 the third-order term and c the output offset. The opamp
starts each amplify from its reset level, slews at SR until it is within
SR tau of the target, then settles with time constant tau for the rest of the
amplify time T. Stage 1 has one parameter set for each sampling set, and its
sub-ADC and residue take one sample, the source delayed by the tracking skew
of the set that holds it. Given the source's own waveform, the model takes it
exactly at each instant plus the skew, which holds in every Nyquist zone.
Given samples and slopes, it takes the sample plus the skew times the slope,
which is good while 2 pi f skew is small. Each comparator's threshold depends
on its own previous decision, so a comparator that remembers its last state
is carried. Input-referred thermal noise is added to every sample as seeded
normal draws.
"""

from dataclasses import dataclass, field, replace

import numpy as np

BITS = 8
STAGES = 6
VREF = 0.8
LSB = 2 * VREF / 2 ** BITS
STAGE_THRESHOLD = VREF / 4
FLASH_THRESHOLDS = (-VREF / 2, 0.0, VREF / 2)


class ModelError(ValueError):
    """A parameter that is missing, not a number, or out of its range."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Comparator:
    """Threshold after a low and after a high decision of the same comparator, V."""
    after_low: float
    after_high: float

    @classmethod
    def ideal(cls, threshold):
        return cls(threshold, threshold)

    def check(self, name):
        _finite(name, self.after_low, self.after_high)


@dataclass(frozen=True)
class Residue:
    """Static transfer of one amplifier set and its settling."""
    gain: float = 2.0
    dac_step: float = VREF
    offset: float = 0.0
    cubic: float = 0.0
    tau_s: float = 0.0
    slew_v_per_s: float = float("inf")
    amplify_s: float = 1.0
    start: float = 0.0
    skew_s: float = 0.0

    def check(self, name):
        _finite(name, self.gain, self.dac_step, self.offset, self.cubic, self.tau_s,
                self.amplify_s, self.start, self.skew_s)
        if not 1.0 < self.gain < 3.0:
            raise ModelError(f"{name}: gain {self.gain} is outside 1 to 3")
        if not 0.4 < self.dac_step < 1.2:
            raise ModelError(f"{name}: DAC step {self.dac_step} V is outside 0.4 to 1.2 V")
        if self.tau_s < 0 or not self.amplify_s > 0 or not self.slew_v_per_s > 0:
            raise ModelError(f"{name}: tau, amplify time and slew rate must be positive")

    def target(self, voltage, decision):
        return self.gain * voltage + self.cubic * voltage ** 3 - self.dac_step * decision + self.offset

    def output(self, voltage, decision):
        return settle(self.start, self.target(voltage, decision), self.tau_s,
                      self.slew_v_per_s, self.amplify_s)


@dataclass(frozen=True)
class Stage:
    """A 1.5-bit stage: its two comparators and one residue per sampling set."""
    low: Comparator = field(default_factory=lambda: Comparator.ideal(-STAGE_THRESHOLD))
    high: Comparator = field(default_factory=lambda: Comparator.ideal(STAGE_THRESHOLD))
    sets: tuple = (Residue(),)

    def check(self, name):
        self.low.check(f"{name} low comparator")
        self.high.check(f"{name} high comparator")
        if not self.sets:
            raise ModelError(f"{name}: no residue set")
        for index, residue in enumerate(self.sets):
            residue.check(f"{name} set {index}")


@dataclass(frozen=True)
class Pipeline:
    stages: tuple = tuple(Stage() for _ in range(STAGES))
    flash: tuple = tuple(Comparator.ideal(threshold) for threshold in FLASH_THRESHOLDS)
    noise_rms_v: float = 0.0

    def check(self):
        if len(self.stages) != STAGES or len(self.flash) != 3:
            raise ModelError(f"expected {STAGES} stages and 3 flash comparators")
        for index, stage in enumerate(self.stages):
            stage.check(f"stage {index + 1}")
        for index, comparator in enumerate(self.flash):
            comparator.check(f"flash comparator {index + 1}")
        _finite("pipeline", self.noise_rms_v)
        if self.noise_rms_v < 0:
            raise ModelError("noise must not be negative")
        return self

    def convert(self, voltage, slope=None, rng=None):
        """Codes and decisions of an input sampled once a clock period.

        voltage is either the samples (V) at the nominal instants, with slope
        (V/s) there, or a function that returns the input at every nominal
        instant shifted by a time given in seconds (a later time is positive).
        """
        self.check()
        waveform = voltage if callable(voltage) else None
        if waveform is not None:
            if slope is not None:
                raise ModelError("a slope is given with samples, not with a waveform")
            voltage = _samples(waveform(0.0))
        else:
            voltage = _samples(voltage)
            slope = np.zeros_like(voltage) if slope is None else np.asarray(slope, dtype=float)
            if slope.shape != voltage.shape:
                raise ModelError("the slope must match the input")
        noise = np.zeros_like(voltage)
        if self.noise_rms_v > 0:
            if rng is None:
                raise ModelError("noise needs a seeded generator")
            noise = rng.normal(0.0, self.noise_rms_v, voltage.size)
        held = voltage + noise

        def tracked_input(skew):
            if waveform is None:
                return held + skew * slope
            delayed = _samples(waveform(skew))
            if delayed.shape != voltage.shape:
                raise ModelError("the delayed input differs in length")
            return delayed + noise

        count = held.size
        stage_bits = np.zeros((count, STAGES, 2), dtype=np.uint8)
        residue = np.empty(count)
        first = self.stages[0].sets
        for set_index, residue_set in enumerate(first):
            taken = slice(set_index, None, len(first))
            residue[taken] = tracked_input(residue_set.skew_s)[taken]
        for index, stage in enumerate(self.stages):
            high = decide(residue, stage.high)
            low = decide(residue, stage.low)
            decision = high.astype(int) + low.astype(int) - 1
            stage_bits[:, index, 0] = high
            stage_bits[:, index, 1] = low
            output = np.empty(count)
            for set_index, residue_set in enumerate(stage.sets):
                taken = slice(set_index, None, len(stage.sets))
                output[taken] = residue_set.output(residue[taken], decision[taken])
            residue = output

        flash_bits = np.stack([decide(residue, comparator) for comparator in self.flash], axis=1)
        codes = correct(stage_bits, flash_bits)
        return Conversion(codes, stage_bits, flash_bits.astype(np.uint8))


@dataclass(frozen=True)
class Conversion:
    codes: np.ndarray
    stage_bits: np.ndarray
    flash_bits: np.ndarray


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------
def settle(start, target, tau, slew, time):
    """Output after time of amplify from start towards target: slewing, then one pole."""
    target = np.asarray(target, dtype=float)
    step = target - start
    size = np.abs(step)
    if tau == 0 and np.isinf(slew):
        return target
    if tau == 0:
        return np.where(size > slew * time, start + np.sign(step) * slew * time, target)
    linear = slew * tau
    slewing = np.maximum(size - linear, 0.0) / slew
    left = np.maximum(time - slewing, 0.0)
    error = np.where(size <= linear, size * np.exp(-time / tau), linear * np.exp(-left / tau))
    reached = np.where(slewing >= time, start + np.sign(step) * slew * time,
                       target - np.sign(step) * error)
    return reached


def decide(voltage, comparator):
    """Decisions of one comparator on successive inputs, each after its own last decision."""
    decisions = np.zeros(len(voltage), dtype=bool)
    previous = False
    for index, value in enumerate(voltage):
        threshold = comparator.after_high if previous else comparator.after_low
        previous = value >= threshold
        decisions[index] = previous
    return decisions


def correct(stage_bits, flash_bits):
    """Digital error correction, as the logic sums it.

    code = 128 + sum(2^(7-i) d_i) + t - 2 with d_i = ch + cl - 1 and t the
    flash count, which spans 0 to 255 and needs no clipping.
    """
    stage_bits = np.asarray(stage_bits, dtype=int)
    flash_bits = np.asarray(flash_bits, dtype=int)
    weights = 2 ** (BITS - 1 - np.arange(1, STAGES + 1))
    decisions = stage_bits.sum(axis=2) - 1
    return 2 ** (BITS - 1) + decisions @ weights + flash_bits.sum(axis=1) - 2


def ideal():
    """Every stage exactly 2 v - d Vref, every threshold where it is drawn, no noise."""
    return Pipeline()


def with_sets(stage, *sets):
    return replace(stage, sets=tuple(sets))


def sine_waveform(samples, cycles, amplitude, phase, period, offset=0.0):
    """Sine clocked at period (s), as a function of a time shift from every nominal instant."""
    def waveform(shift):
        turns = cycles * np.arange(samples) / samples + cycles / samples * shift / period
        return offset + amplitude * np.sin(2 * np.pi * turns + phase)
    return waveform


def _samples(voltage):
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim != 1 or not np.all(np.isfinite(voltage)):
        raise ModelError("the input must be a finite 1-D array")
    return voltage


def _finite(name, *values):
    for value in values:
        if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
            raise ModelError(f"{name}: parameter {value!r} is not a finite number")


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
def to_dict(model):
    """Plain numbers of a model, for the parameter file of a model bench run."""
    def comparator(item):
        return {"after_low": float(item.after_low), "after_high": float(item.after_high)}
    return {
        "stages": [{"low": comparator(stage.low), "high": comparator(stage.high),
                    "sets": [{name: float(value) for name, value in residue.__dict__.items()}
                             for residue in stage.sets]} for stage in model.stages],
        "flash": [comparator(item) for item in model.flash],
        "noise_rms_v": float(model.noise_rms_v),
    }


def from_dict(values):
    """Model from a parameter file; a missing or extra key fails."""
    try:
        stages = tuple(Stage(low=Comparator(**stage["low"]), high=Comparator(**stage["high"]),
                             sets=tuple(Residue(**residue) for residue in stage["sets"]))
                       for stage in values["stages"])
        flash = tuple(Comparator(**item) for item in values["flash"])
        model = Pipeline(stages=stages, flash=flash, noise_rms_v=values["noise_rms_v"])
    except (KeyError, TypeError) as error:
        raise ModelError(f"unreadable parameter file: {error}") from None
    return model.check()
