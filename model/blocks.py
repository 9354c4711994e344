# ==============================================================================
# blocks.py  block runs that give the model its parameters
# ==============================================================================
"""Short transistor runs at the corner and mismatch sample of the model bench.

The front-end run converts a near-Nyquist sine through stage 1 (with its own
sub-ADC) and stage 2, so that the sampling network's tracking, both sampling
sets and the settling of both opamps are taken from one fast input. The
comparator run finds the threshold of every sub-ADC and flash comparator by
bisection, once after a full-scale decision of each sign.
"""

import math
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, curve_fit

from model import pipeline
from model.measure import MeasurementError, printed_values

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 100e-9
CLOCK_DELAY = 5e-9
SAMPLE_DELAY = 98e-9
HOLD_PERIODS = 2
WARMUP_SAMPLES = 2
FRONTEND_SAMPLES = 16
FRONTEND_BIN = 7
FRONTEND_POINTS = 16
FRONTEND_AMPLITUDE = 0.713
FRONTEND_PHASE_DEG = 9.0
READ_FRACTION = 0.8
# The next stage's sampling edge kicks a stage output by about 0.7% of itself
# within 0.3 ns. Outputs are read 0.5 ns ahead of that edge, so that every
# stage, the last included, is read the same way whatever loads it.
READ_AHEAD = 0.5e-9
SEARCH_STEPS = 9
SEARCH_SPAN = 0.128
PRIOR_LEVEL = 0.8


class BlockError(RuntimeError):
    """A block run that failed or gave no usable figure."""


def run_ngspice(deck_text, folder, name, timeout=900):
    """Runs one deck from the project root, so that its includes resolve."""
    deck = Path(folder).resolve() / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"ngspice timed out on {deck.name}") from None
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {deck.name} (exit {result.returncode})")
    return result.stdout


def read_columns(path, names):
    """Columns of a wrdata file with vector names, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no waveform file {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"{path.name} holds no samples")
    header = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise BlockError(f"{path.name} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BlockError(f"{path.name} has ragged rows")
    columns = {}
    for name in ["time"] + list(names):
        matches = [index for index, label in enumerate(header) if label == name]
        if not matches:
            raise BlockError(f"{path.name} has no column {name}")
        columns[name] = data[:, matches[0]]
    return columns


# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------
def falling_edges(time, signal, level, after=0.0):
    """Instants where signal falls through level, interpolated."""
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    instants = time[index] + (signal[index] - level) / (signal[index] - signal[index + 1]) \
        * (time[index + 1] - time[index])
    return instants[instants > after]


def rising_edges(time, signal, level, after=0.0):
    return falling_edges(time, -signal, -level, after)


def at(time, signal, instants):
    return np.interp(instants, time, signal)


def slew_rate(time, signal, start, end):
    """Largest |dv/dt| of signal between start and end, V/s."""
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 4:
        raise BlockError("too few points in an amplify window for a slew rate")
    rate = np.abs(np.diff(signal[window]) / np.diff(time[window]))
    return float(rate.max())


def time_constant(time, signal, start, end):
    """Time constant of the main pole in the tail of an amplify window.

    The tail is fitted as v = a + b t + c exp(-t / tau) from the end of slewing
    (the last point where the slope exceeds half its peak) to 1 ns before the
    end. The slow straight part (b) is left in the output read at the end of
    amplify, where the fitted gain holds it.
    """
    window = (time >= start + 0.5e-9) & (time <= end - 1e-9)
    local_time = time[window] - start
    local = signal[window]
    if local.size < 8:
        raise BlockError("too few points in an amplify window for a time constant")
    rate = np.abs(np.gradient(local, local_time))
    fast = np.nonzero(rate > rate.max() / 2)[0]
    begin = fast[-1] + 1
    tail_time, tail = local_time[begin:], local[begin:]
    if tail.size < 6:
        raise BlockError("the amplify window ends while the output still slews")
    origin = tail_time[0]

    def shape(t, level, drift, size, tau):
        return level + drift * (t - origin) + size * np.exp(-(t - origin) / tau)

    guess = (tail[-1], 0.0, tail[0] - tail[-1], (tail_time[-1] - origin) / 10)
    try:
        values, _ = curve_fit(shape, tail_time, tail, p0=guess, maxfev=4000)
    except RuntimeError:
        raise BlockError("the amplify tail does not fit one pole and a drift") from None
    tau = values[3]
    if not 0 < tau < (end - start):
        raise BlockError(f"the amplify tail gives a time constant of {tau * 1e9:.2f} ns")
    return float(tau)


def static_target(start, reached, tau, slew, amplify):
    """Target that settle() turns into the output reached, for one amplify."""
    def missed(target):
        return float(pipeline.settle(start, target, tau, slew, amplify)) - reached
    span = 4.0
    low, high = reached - span, reached + span
    if missed(low) * missed(high) > 0:
        raise BlockError(f"no target settles to {reached:.4f} V")
    return brentq(missed, low, high, xtol=1e-9)


def least_squares(columns, values, names):
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise BlockError(f"the fit of {', '.join(names)} is singular")
    residual = values - matrix @ solution
    return dict(zip(names, solution)), float(np.sqrt(np.mean(residual ** 2)))


# ------------------------------------------------------------------------------
# Front end: stage 1 and stage 2 on a near-Nyquist sine
# ------------------------------------------------------------------------------
FRONTEND = """\
model front-end run
.include {header}
.include {netlist}
.param period = {period}
.param tclock = {clock_delay}
.include bench/stage_harness.spice
.include circuit/stage1.spice

vinps    inp_src  0      sin(0.9 {half} {frequency} 0 0 {phase})
vinns    inn_src  0      sin(0.9 {minus_half} {frequency} 0 0 {phase})
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

xstage1  vinp vinn vrefp vrefn vcm out1p out1n c1h c1l
+        p1 p1b p2 p2b p2e pm pp ppb ib1 pdx pdxb vdd 0 stage1
xstage2  out1p out1n vrefp vrefn vcm out2p out2n c2h c2l
+        p2 p2b p2e p1 p1b ib2 pdx pdxb vdd 0 stage
xload2p  out2p    0      sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xload2n  out2n    0      sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xbdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdiode4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdiode5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbdiode6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

{options}
.control
set num_threads=1
save out1p out1n out2p out2n p1 p2 p2e p1e pp c1h c1l c2h c2l
tran 0.05n {stop} 0 0.2n
let out1 = v(out1p) - v(out1n)
let out2 = v(out2p) - v(out2n)
set wr_singlescale
set wr_vecnames
wrdata {waveform} out1 out2 v(p1) v(p2) v(p2e) v(p1e) v(pp) v(c1h) v(c1l) v(c2h) v(c2l)
rusage cputime
quit 0
.endc
.end
"""


def frontend_input():
    """Frequency, amplitude and phase at the first nominal instant of the front-end sine."""
    frequency = FRONTEND_BIN / FRONTEND_POINTS / PERIOD
    return frequency, FRONTEND_AMPLITUDE, math.radians(FRONTEND_PHASE_DEG)


def frontend_instants(count):
    first = CLOCK_DELAY + SAMPLE_DELAY + (HOLD_PERIODS + WARMUP_SAMPLES) * PERIOD
    return first + PERIOD * np.arange(count)


def frontend_deck(header, netlist, vdd, waveform, options=".options klu"):
    frequency, amplitude, phase = frontend_input()
    first = frontend_instants(1)[0]
    source_phase = math.degrees(phase - 2 * math.pi * frequency * first)
    stop = first + (FRONTEND_SAMPLES + 2) * PERIOD
    return FRONTEND.format(header=header, netlist=netlist, period=PERIOD,
                           clock_delay=CLOCK_DELAY, half=amplitude / 2, minus_half=-amplitude / 2,
                           frequency=frequency, phase=source_phase, stop=stop,
                           waveform=waveform, options=options)


def stage_parameters(inputs, decisions, starts, reached, tau, slew, amplify, slopes=None):
    """Residue of one amplifier set from its samples, with settling taken out."""
    start = float(np.mean(starts))
    targets = np.array([static_target(start, value, tau, slew, amplify) for value in reached])
    columns = [inputs, inputs ** 3, -decisions, np.ones_like(inputs)]
    names = ["gain", "cubic", "dac_step", "offset"]
    if slopes is not None:
        columns.append(slopes)
        names.append("gain_skew")
    fit, rms = least_squares(columns, targets, names)
    residue = pipeline.Residue(gain=fit["gain"], dac_step=fit["dac_step"], offset=fit["offset"],
                               cubic=fit["cubic"], tau_s=tau, slew_v_per_s=slew,
                               amplify_s=amplify, start=start,
                               skew_s=fit.get("gain_skew", 0.0) / fit["gain"])
    return residue, rms


def frontend_parameters(waveform, vdd):
    """Stage-1 sets and the stage-2 residue from the front-end waveform."""
    columns = read_columns(waveform, ["out1", "out2", "v(p1)", "v(p2)", "v(p2e)", "v(p1e)",
                                      "v(pp)", "v(c1h)", "v(c1l)", "v(c2h)", "v(c2l)"])
    time = columns["time"]
    level = READ_FRACTION * vdd
    middle = vdd / 2
    instants = frontend_instants(FRONTEND_SAMPLES)
    frequency, amplitude, phase = frontend_input()
    angle = 2 * math.pi * frequency * (instants - instants[0]) + phase
    inputs = amplitude * np.sin(angle)
    slopes = amplitude * 2 * math.pi * frequency * np.cos(angle)

    # stage 1: sampled at the nominal instant, amplified in p2 of the next period
    p2_rise = rising_edges(time, columns["v(p2)"], middle)
    p2e_fall = falling_edges(time, columns["v(p2e)"], level)
    amplify_start = np.array([_next(p2_rise, instant + PERIOD / 2 - 10e-9) for instant in instants])
    amplify_end = np.array([_next(p2e_fall, start) for start in amplify_start]) - READ_AHEAD
    out1 = columns["out1"]
    starts1 = at(time, out1, amplify_start)
    reached1 = at(time, out1, amplify_end)
    decide1 = np.array([_decision(time, columns, "v(c1h)", "v(c1l)", start - PERIOD / 4, middle)
                        for start in amplify_start])
    set_b = at(time, columns["v(pp)"], instants - 40e-9) > middle
    if abs(np.mean(reached1)) > 0.5 or np.max(np.abs(reached1)) < 0.3:
        raise BlockError("stage 1 did not amplify the sine")
    amplify1 = float(np.mean(amplify_end - amplify_start))
    tau1 = float(np.median([time_constant(time, out1, s, e) for s, e in zip(amplify_start, amplify_end)]))
    slew1 = float(np.median([slew_rate(time, out1, s + 0.5e-9, e) for s, e in zip(amplify_start, amplify_end)]))

    sets = []
    fit_rms = []
    for flag in (False, True):
        chosen = set_b == flag
        if np.count_nonzero(chosen) < 8:
            raise BlockError("too few samples of a sampling set")
        residue, rms = stage_parameters(inputs[chosen], decide1[chosen], starts1[chosen],
                                        reached1[chosen], tau1, slew1, amplify1, slopes[chosen])
        sets.append(residue)
        fit_rms.append(rms)

    # stage 2: samples out1 at the p2e fall, amplified in the next p1
    p1_rise = rising_edges(time, columns["v(p1)"], middle)
    p1e_fall = falling_edges(time, columns["v(p1e)"], level)
    amplify2_start = np.array([_next(p1_rise, end) for end in amplify_end])
    amplify2_end = np.array([_next(p1e_fall, start) for start in amplify2_start]) - READ_AHEAD
    out2 = columns["out2"]
    decide2 = np.array([_decision(time, columns, "v(c2h)", "v(c2l)", start + PERIOD / 4, middle)
                        for start in amplify2_start])
    amplify2 = float(np.mean(amplify2_end - amplify2_start))
    tau2 = float(np.median([time_constant(time, out2, s, e) for s, e in zip(amplify2_start, amplify2_end)]))
    slew2 = float(np.median([slew_rate(time, out2, s + 0.5e-9, e) for s, e in zip(amplify2_start, amplify2_end)]))
    stage2, rms2 = stage_parameters(reached1, decide2, at(time, out2, amplify2_start),
                                    at(time, out2, amplify2_end), tau2, slew2, amplify2)
    return {"sets": sets, "stage2": stage2, "fit_rms": fit_rms + [rms2],
            "decisions": (decide1, decide2)}


def _next(edges, after):
    later = edges[edges > after]
    if later.size == 0:
        raise BlockError(f"no clock edge after {after * 1e9:.1f} ns")
    return later[0]


def _decision(time, columns, high, low, instant, middle):
    return int(at(time, columns[high], instant) > middle) + int(at(time, columns[low], instant) > middle) - 1


# ------------------------------------------------------------------------------
# Comparators: thresholds after a decision of each sign
# ------------------------------------------------------------------------------
# name, nominal threshold (V), reference order, subcircuit; stages 1 to 6, then the flash
COMPARATORS = [(f"s{stage}{side}", sign * pipeline.STAGE_THRESHOLD, order, "comparator_quarter")
               for stage in range(1, pipeline.STAGES + 1)
               for side, sign, order in (("h", 1, "vrefp vrefn"), ("l", -1, "vrefn vrefp"))] + [
    ("f1", pipeline.FLASH_THRESHOLDS[0], "vrefn vrefp", "comparator_half"),
    ("f2", pipeline.FLASH_THRESHOLDS[1], "vcm vcm", "comparator_half"),
    ("f3", pipeline.FLASH_THRESHOLDS[2], "vrefp vrefn", "comparator_half"),
]

COMPARATOR_DECK = """\
model comparator run
.include {header}
.include {netlist}

vsupply  vdd   0 {vdd}
vbgs     vbgs  0 1.2
rbg      vbgs  vbg 10k
vpd      pd    0 0
xref     vbg pd vrefp vrefn vcm pinp pinn pinm vdd 0 refbuf
cpinp    pinp  0 10p
cpinn    pinn  0 10p
cpinm    pinm  0 10p

* track, then latch, as p2e and p1 of stage 1, 50 ohm and 1 ns edges
vtrack   tracks 0 pulse(0 {vdd} 0.5n  1n 1n 46n 100n)
vlatch   latchs 0 pulse(0 {vdd} 50.5n 1n 1n 47n 100n)
rtrack   tracks track 50
rlatch   latchs latch 50

* The first decision is on sign * {prior} V. The input moves to the level
* under test while that decision is latched, as a residue does.
vsign    sign  0 1
vprior   prior 0 pwl(0 1 60n 1 61n 0)
{inputs}

.control
set num_threads=1
save {saves}
{search}
rusage cputime
quit 0
.endc
.end
"""

COMPARATOR_INPUT = """\
vlev_{name} lev_{name} 0 {nominal}
bp_{name} inp_{name}_s 0 v = 0.9 + (v(lev_{name}) + {prior}*v(sign)*v(prior))/2
bn_{name} inn_{name}_s 0 v = 0.9 - (v(lev_{name}) + {prior}*v(sign)*v(prior))/2
rp_{name} inp_{name}_s inp_{name} 50
rn_{name} inn_{name}_s inn_{name} 50
x_{name} inp_{name} inn_{name} {order} vcm track latch out_{name} outb_{name} vdd 0 {cell}
xlo_{name} out_{name} load_{name} vdd 0 inv wn=1 wp=2
xlb_{name} outb_{name} loadb_{name} vdd 0 inv"""

# the second decision, read late in its latch phase
DECISION_READ = 190e-9


def comparator_search(span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Control lines of the bisection, both signs of prior decision, every comparator at once."""
    lines = []
    for prior_sign, label in ((1, "after_high"), (-1, "after_low")):
        lines.append(f"alter vsign dc={prior_sign}")
        for name, nominal, _, _ in COMPARATORS:
            lines += [f"let low_{name} = {nominal - span}", f"let high_{name} = {nominal + span}"]
        for _ in range(steps):
            for name, _, _, _ in COMPARATORS:
                lines += [f"let middle_{name} = (low_{name} + high_{name})/2",
                          f"alter vlev_{name} dc=$&middle_{name}"]
            lines += ["destroy all", "tran 0.1n 200n 0 0.5n"]
            for name, _, _, _ in COMPARATORS:
                lines += [f"let decision_{name} = -1",
                          f"meas tran decision_{name} find v(out_{name}) at={DECISION_READ}",
                          f"if decision_{name} < -0.5",
                          f'  echo "comparator run: no decision of {name}"',
                          "  quit 1",
                          "end",
                          f"if decision_{name} > {{vdd/2}}",
                          f"  let high_{name} = middle_{name}",
                          "else",
                          f"  let low_{name} = middle_{name}",
                          "end"]
        for name, _, _, _ in COMPARATORS:
            lines += [f"let threshold_{name} = (low_{name} + high_{name})/2",
                      f'echo "{label}_{name} = $&threshold_{name}"']
    return lines


def comparator_deck(header, netlist, vdd):
    inputs = "\n".join(COMPARATOR_INPUT.format(name=name, nominal=nominal, order=order, cell=cell,
                                               prior=PRIOR_LEVEL)
                       for name, nominal, order, cell in COMPARATORS)
    saves = " ".join(f"out_{name}" for name, _, _, _ in COMPARATORS)
    search = "\n".join(comparator_search()).replace("{vdd/2}", f"{vdd / 2}")
    return COMPARATOR_DECK.format(header=header, netlist=netlist, vdd=vdd, prior=PRIOR_LEVEL,
                                  inputs=inputs, saves=saves, search=search)


def comparator_parameters(output, span=SEARCH_SPAN):
    """Comparator thresholds from the printed bisection results, in model order."""
    names = [f"{label}_{name}" for label in ("after_high", "after_low")
             for name, _, _, _ in COMPARATORS]
    try:
        values = printed_values(output, names)
    except MeasurementError as error:
        raise BlockError(str(error)) from None
    comparators = {}
    for name, nominal, _, _ in COMPARATORS:
        after_high, after_low = values[f"after_high_{name}"], values[f"after_low_{name}"]
        for value in (after_high, after_low):
            if abs(value - nominal) > span * (1 - 2.0 ** -SEARCH_STEPS):
                raise BlockError(f"comparator {name} lies outside the search window at {value:.4f} V")
        comparators[name] = pipeline.Comparator(after_low=after_low, after_high=after_high)
    return comparators
