# ==============================================================================
# noise.py  input-referred thermal noise estimate of the converter
# ==============================================================================
"""Thermal noise referred to the converter input, an estimate.

ngspice devices are silent in a transient and it has no periodic noise
analysis, so the estimate adds kT/C of every sampling network to the .noise of
each amplify network, with the opamp, its switches and its real load in
place, each referred to the input through the gain in front of it. The
reference buffer adds the .noise of vrefp - vrefn, which the stage-1 DAC
subtracts once a decision and so refers to the input through the stage gain.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23

# sampling capacitance of one side, farads
STAGE1_SAMPLING_F = 400e-15
BACKEND_SAMPLING_F = 200e-15
STAGE_GAIN = 2.0
BACKEND_STAGES = 5

NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 20e9


class NoiseError(RuntimeError):
    """A simulation or a reading that gives no figure."""


# ------------------------------------------------------------------------------
# Budget arithmetic
# ------------------------------------------------------------------------------
def sampled_variance(capacitance, temperature_c):
    """Differential kT/C of a pair of sampling capacitors, V^2."""
    if capacitance <= 0:
        raise NoiseError("sampling capacitance must be positive")
    return 2 * BOLTZMANN * (temperature_c + 273.15) / capacitance


def input_variance(stage1_sampling, stage1_amplify, backend_sampling, backend_amplify,
                   reference=0.0, gain=STAGE_GAIN, backend_stages=BACKEND_STAGES):
    """Sum of every term referred to the converter input, V^2.

    stage1_amplify and backend_amplify are output-referred variances of one
    amplify network; a stage's sampling noise is referred through the gain in
    front of it, and its amplify noise through that gain and its own. The
    reference is the variance of vrefp - vrefn, which the stage-1 residue
    holds once for a decision of +-1, so it is referred like amplify noise.
    """
    total = stage1_sampling + (stage1_amplify + reference) / gain ** 2
    for stage in range(2, backend_stages + 2):
        front = gain ** (stage - 1)
        total += backend_sampling / front ** 2 + backend_amplify / (front * gain) ** 2
    return total


def parse_total(text, name="onoise_total"):
    """The value of one noise total printed by ngspice."""
    matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise NoiseError(f"expected one {name} line, found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise NoiseError(f"{name} reads {matches[0]!r}, not a number") from None
    if not value > 0:
        raise NoiseError(f"{name} is {value}, not a positive noise")
    return value


# ------------------------------------------------------------------------------
# Amplify networks
# ------------------------------------------------------------------------------
# Neither the summing nodes nor the CMFB node have a DC path in amplify. Huge
# inductors from noiseless controlled sources close the operating point: the
# summing nodes follow vcm plus half the differential output, which is unity
# gain at DC, and cmc takes the level that the CMFB capacitors reach after
# many refresh cycles. The inductors are open at every frequency of the sweep.
NETWORK = """\
noise of the {name} amplify network
.include {header}
.include {netlist}

vsupply  vdd  0  {vdd}
vcmsrc   vcm  0  0.9 ac 1
vamp     amp  0  {vdd}
vampb    ampb 0  0
vrst     rst  0  0
vrstb    rstb 0  {vdd}
vpdx     pdx  0  0
vpdxb    pdxb 0  {vdd}
ibias    vdd  ibias {ibias}

* feedback and DAC halves, through their switches
xswp     plp amp sump 0 sky130_fd_pr__nfet_01v8_lvt w={amp_w} l=0.15 as={amp_a} ad={amp_a} ps={amp_p} pd={amp_p}
xswn     pln amp sumn 0 sky130_fd_pr__nfet_01v8_lvt w={amp_w} l=0.15 as={amp_a} ad={amp_a} ps={amp_p} pd={amp_p}
xcfp     plp flp sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w}
xcfn     pln fln sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w}
xcdp     plp dcp sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w}
xcdn     pln dcn sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_w}
xflp     flp outp amp ampb vdd 0 tgate wn={flip_wn} wp={flip_wp}
xfln     fln outn amp ampb vdd 0 tgate wn={flip_wn} wp={flip_wp}
xdzp     dcp amp vcm 0 sky130_fd_pr__nfet_01v8_lvt w={dac_w} l=0.15 as={dac_a} ad={dac_a} ps={dac_p} pd={dac_p}
xdzn     dcn amp vcm 0 sky130_fd_pr__nfet_01v8_lvt w={dac_w} l=0.15 as={dac_a} ad={dac_a} ps={dac_p} pd={dac_p}
bdcp     dcp_src 0 v = v(vcm) + (v(outp) - v(outn))/2
bdcn     dcn_src 0 v = v(vcm) - (v(outp) - v(outn))/2
ldcp     dcp_src sump 1e12
ldcn     dcn_src sumn 1e12
bcm      cm_src 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(xdut.vbp)
lcm      cm_src xdut.cmc 1e12
rdpp     plp  vcm 1e12 noisy=0
rdpn     pln  vcm 1e12 noisy=0

* the outp feedback capacitor sits on sump, the inverting input
xdut     sumn sump outp outn vcm ibias rst rstb amp ampb pdx pdxb vdd 0 {opamp}

* next stage and comparators
xloadp   outp 0 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xloadn   outn 0 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

.noise v(outp,outn) vcmsrc dec 20 {start} {stop}

.control
set num_threads=1
run
setplot noise2
print onoise_total
quit 0
.endc
.end
"""

# vbg comes through its 10 kohm source, whose noise stands in for the
# bandgap's own; the observation pins carry their 10 pF
REFERENCES = """\
noise of the reference buffer
.include {header}
.include {netlist}

vsupply  vdd  0  {vdd}
vbgs     vbg_src 0 1.2 ac 1
rbg      vbg_src vbg 10k
vpd      pd   0  0
xref     vbg pd refp refn cm pinp pinn pinm vdd 0 refbuf
cpinp    pinp 0 10p
cpinn    pinn 0 10p
cpinm    pinm 0 10p

.noise v(refp,refn) vbgs dec 20 {start} {stop}

.control
set num_threads=1
run
setplot noise2
print onoise_total
quit 0
.endc
.end
"""

NETWORKS = {
    "stage1": dict(opamp="opamp1", ibias="20u", unit_w=9.85, amp_w=20, flip_wn=4, flip_wp=8, dac_w=4),
    "backend": dict(opamp="opamp2", ibias="10u", unit_w=6.92, amp_w=20, flip_wn=2, flip_wp=4, dac_w=2),
}


def network_deck(name, header, netlist, vdd):
    values = dict(NETWORKS[name])
    for key in ("amp", "dac"):
        width = values[f"{key}_w"]
        values[f"{key}_a"] = round(0.29 * width, 3)
        values[f"{key}_p"] = round(2 * width + 0.58, 3)
    return NETWORK.format(name=name, header=header, netlist=netlist, vdd=vdd,
                          start=NOISE_START_HZ, stop=NOISE_STOP_HZ, **values)


def amplify_variance(name, header, netlist, vdd, folder):
    return deck_variance(f"noise_{name}", network_deck(name, header, netlist, vdd), folder)


def reference_variance(header, netlist, vdd, folder):
    text = REFERENCES.format(header=header, netlist=netlist, vdd=vdd, start=NOISE_START_HZ,
                             stop=NOISE_STOP_HZ)
    return deck_variance("noise_references", text, folder)


def deck_variance(name, text, folder):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise NoiseError(f"ngspice timed out on {deck.name}") from None
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NoiseError(f"ngspice failed on {deck.name} (exit {result.returncode})")
    return parse_total(result.stdout) ** 2


def estimate(header, netlist, vdd, temperature, folder):
    """Input-referred noise variance (V^2) and its parts, from .noise and kT/C."""
    cells = Path(netlist).read_text()
    for cell in ("opamp1", "opamp2", "tgate", "refbuf"):
        if not re.search(rf"^\.subckt\s+{cell}\s", cells, flags=re.MULTILINE | re.IGNORECASE):
            raise NoiseError(f"the netlist holds no subcircuit {cell}")
    stage1_amplify = amplify_variance("stage1", header, netlist, vdd, folder)
    backend_amplify = amplify_variance("backend", header, netlist, vdd, folder)
    reference = reference_variance(header, netlist, vdd, folder)
    stage1_sampling = sampled_variance(STAGE1_SAMPLING_F, temperature)
    backend_sampling = sampled_variance(BACKEND_SAMPLING_F, temperature)
    total = input_variance(stage1_sampling, stage1_amplify, backend_sampling, backend_amplify,
                           reference)
    return total, stage1_sampling, stage1_amplify, reference


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"corner setting missing or unreadable: {error}") from None
    total, stage1_sampling, stage1_amplify, reference = estimate(header, netlist, vdd, temperature,
                                                                 folder)
    stage1_part = stage1_sampling + stage1_amplify / STAGE_GAIN ** 2
    reference_part = reference / STAGE_GAIN ** 2

    print("estimate from .noise of each amplify network plus kT/C, input-referred, mV rms:")
    print(f"  stage-1 sampling  {stage1_sampling ** 0.5 * 1e3:.4f}")
    print(f"  stage-1 amplify   {(stage1_amplify / STAGE_GAIN ** 2) ** 0.5 * 1e3:.4f}")
    print(f"  stages 2 to 6     {(total - stage1_part - reference_part) ** 0.5 * 1e3:.4f}")
    print(f"  references        {reference_part ** 0.5 * 1e3:.4f}")
    print("  The references are .noise of vrefp - vrefn from ladder, buffers and the 10 kohm")
    print("  source of vbg, halved by the stage-1 gain as if every decision were +-1. Left out:")
    print("  the bandgap's own noise, vcm, the DACs of stages 2 to 6 and the comparator kick.")
    print(f"input_rms_mv = {total ** 0.5 * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
