import json
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.amplifier import (BOLTZMANN, DrainNoise, Loop, ModelError, closed_loop_harmonic, gain_error,  # noqa: E402
                             input_noise, scale_harmonic, settling_time_01, track_error)
from model.settling import SettlingError  # noqa: E402
from model.spectrum import SpectrumError, check_gain, check_polarity, harmonics  # noqa: E402
from model.waveform import WaveformError, read_waveform  # noqa: E402

BENCHES = ROOT / "benches"
MODES = ("fast", "low")
PARALLEL = 1                    # signoff books a command as one worker
F_COMP = 1e6                    # far below the nulling zeros
F_SIGNAL = 1e6
T_SLEW = 10e-9                  # input step of the slew decks
SLEW_SHARES = (0.3, 0.7)        # of the final differential output
SETTLE_GAIN = 2.0
TRACK_STEP = 2.0
TRACK_FAST = 100e-9
TRACK_LOW_POWER = 1e-6
F_NOISE = 1e6
SOURCE_RESISTANCE = 100.0       # the noise bench's two 50 ohm sources
COMP_PORTS = ["outp", "outn", "pgate_p", "ngate_p", "pgate_n", "ngate_n", "vhold"]
OPERATING = [*COMP_PORTS, "cmc", "crep"]

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
FAILURE = re.compile(r"^\s*(error|fatal)\b|^\s*\S*error:|simulation\(s\) aborted|timestep too small|"
                     r"unable to open|cannot open|no such vector|undefined parameter|singular matrix|"
                     r"is not a valid .* line|too (few|many) parameters for subcircuit", re.I | re.M)
STARTUP = re.compile(r"Compatibility modes selected:.*\bhs\b")


class BenchError(Exception):
    pass


# NOISE PROBES
# One side's devices on its folding node, each with its operating point in the first stage's
# copy (drain, gate, source) and its body on its source or on VSS.
Probe = namedtuple("Probe", "device model count nodes body")
NOISE_PROBES = {
    "pair": Probe("XMip1", "nfet_05v0_nvt", 4, ("xcopy.foldp", "cm", "xcopy.tail"), "vss"),
    "fixed": Probe("XMfixp", "pfet_g5v0d10v5", 1, ("xcopy.foldp", "pbs", "vdd"), "source"),
    "steered": Probe("XMstp", "pfet_g5v0d10v5", 1, ("xcopy.foldp", "cmc", "vdd"), "source"),
    "sink": Probe("XMskp", "nfet_g5v0d10v5", 1, ("xcopy.sinkp", "nbs", "0"), "vss"),
}


# READING RESULTS
def printed_values(text, names, source):
    """Values that a deck printed as name = number, each present, numeric and finite."""
    found, repeated = {}, set()
    for name, value in PRINTED.findall(text):
        if name.lower() in found:
            repeated.add(name.lower())
        found[name.lower()] = value
    values = {}
    for name in names:
        if name.lower() not in found:
            raise BenchError(f"{source}: no value printed for {name}")
        if name.lower() in repeated:
            raise BenchError(f"{source}: {name} is printed more than once")
        try:
            value = float(found[name.lower()])
        except ValueError:
            raise BenchError(f"{source}: {name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite ({found[name.lower()]})")
        values[name] = value
    return values


def log_failures(text):
    return [line.strip()[:160] for line in text.split("\n") if FAILURE.search(line)]


def open_loop(frequency, magnitude, phase, plateau_db=0.1):
    """DC gain, unity-gain frequency (Hz) and output pole (rad/s) of an open-loop AC record.

    The output pole comes from the phase lag beyond 90 degrees at the first downward
    crossing of unity gain.
    """
    frequency, magnitude, phase = (np.asarray(values, dtype=float) for values in (frequency, magnitude, phase))
    if not frequency.shape == magnitude.shape == phase.shape or frequency.size < 4:
        raise BenchError("AC record is too short or its columns differ in length")
    if not (np.all(np.isfinite(magnitude)) and np.all(np.isfinite(phase))):
        raise BenchError("AC record holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("AC frequencies do not rise from above zero")

    # DC GAIN
    a0 = magnitude[0]
    if not a0 > 1:
        raise BenchError(f"open-loop DC gain {a0:.4g} is not above one")
    if abs(20 * math.log10(magnitude[1] / a0)) > plateau_db:
        raise BenchError(f"AC record starts above the dominant pole ({frequency[0]:.3g} Hz)")
    if abs(math.remainder(phase[0], 360)) > 5:
        raise BenchError(f"open-loop gain starts at {phase[0]:.1f} degrees, not near 0 (inverted, or not at DC)")

    # UNITY GAIN
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise BenchError(f"open-loop gain never falls below one up to {frequency[-1]:.3g} Hz")
    i = below[0]
    share = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    fu = math.exp(math.log(frequency[i - 1]) + share * math.log(frequency[i] / frequency[i - 1]))
    phase_u = phase[i - 1] + share * (phase[i] - phase[i - 1])

    # OUTPUT POLE
    excess = phase[0] - phase_u - 90
    if not 0 < excess < 90:
        raise BenchError(f"phase lag at the unity-gain frequency is {excess + 90:.2f} degrees, "
                         f"outside 90 to 180, so no single output pole fits")
    return a0, fu, 2 * math.pi * fu / math.tan(math.radians(excess))


def swing_rate(time, signal, t_step, shares=SLEW_SHARES):
    """Mean rate of a step response between two shares of its move from t_step to the end."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 4:
        raise BenchError("step record is too short or its columns differ in length")
    if not time[0] <= t_step < time[-1]:
        raise BenchError(f"step at {t_step:.3g} s lies outside the record")
    start = float(np.interp(t_step, time, signal))
    direction = np.sign(signal[-1] - start)
    if direction == 0:
        raise BenchError("step response does not move")
    rising = direction * signal
    moved = rising[-1] - direction * start
    crossings = []
    for share in shares:
        level = direction * start + share * moved
        beyond = np.nonzero((time >= t_step) & (rising >= level))[0]
        if beyond.size == 0 or beyond[0] == 0:
            raise BenchError(f"step response never crosses {direction * level:.4g} after {t_step:.3g} s")
        i = beyond[0]
        crossings.append(np.interp(level, rising[i - 1:i + 1], time[i - 1:i + 1]))
    if not crossings[1] > crossings[0]:
        raise BenchError("step response crosses its swing levels out of order")
    return (shares[1] - shares[0]) * moved / (crossings[1] - crossings[0])


def output_harmonics(time, output, expected, f0, orders=(2, 3)):
    """Harmonic ratios of one output, scaled to the amplitude of the expected sine."""
    try:
        measured = harmonics(time, output, f0)
        ideal = harmonics(time, expected, f0)
        check_polarity(measured, ideal, 1)
        check_gain(measured, ideal, 1.0, 0.1)
    except SpectrumError as error:
        raise BenchError(f"output stage record: {error}") from None
    amplitude = measured.amplitude[1]
    return {k: scale_harmonic(measured.amplitude[k] / amplitude, k, ideal.amplitude[1], amplitude) for k in orders}


def loop_parameters(path):
    record = read_waveform(path, ["frequency", "magnitude", "phase"], min_points=10)
    try:
        return open_loop(record["frequency"], record["magnitude"], record["phase"])
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def slew_rate(path, t_step=T_SLEW):
    record = read_waveform(path, ["time", "v(outp)", "v(outn)"], min_points=10)
    try:
        return swing_rate(record["time"], record["v(outp)"] - record["v(outn)"], t_step)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def settle_step(path):
    """Ideal differential output step of the settle bench, from its sources after 50 ohm."""
    record = read_waveform(path, ["time", "v(refp)", "v(refn)"], min_points=10)
    reference = record["v(refp)"] - record["v(refn)"]
    step = SETTLE_GAIN * (reference[-1] - reference[0])
    if step == 0:
        raise BenchError(f"{path}: the sources do not step")
    return step


def outstage_harmonics(path):
    record = read_waveform(path, ["time", "v(outp)", "v(expp)"], min_points=100)
    try:
        return output_harmonics(record["time"], record["v(outp)"], record["v(expp)"], F_SIGNAL)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


# DECKS
def mode_level(mode):
    return "{vdd}" if mode == "fast" else "0"


def amplifier(title, mode, body, control):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT / 'ip' / 'railfda.sp'}

* SUPPLIES
vdd vdd 0 {{vdd}}
vmode mode 0 {mode_level(mode)}
vpd pd 0 0
vocm vocm 0 1.65
vsar sar 0 {{vsar}}

* SOURCES AT REST
vsp sp 0 1.65
vsn sn 0 1.65
rsp sp refp 50
rsn sn refn 50
.include {BENCHES / 'gain_two.inc'}
{body}
xdut vdd 0 gp gn outp outn vocm mode pd railfda
.include {BENCHES / 'sar_load.inc'}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
{control}
.endc
.end
"""


def loop_deck(mode):
    # The network reaches the gates through 1 GH, so the loop is closed at DC alone and the
    # outputs still carry the network's load.
    body = """
* LOOP BROKEN AT THE GATES
lbp inp gp 1g
lbn inn gn 1g
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac -0.5
cbp dp gp 1
cbn dn gn 1
"""
    levels = "\n".join(f"let op_{name} = v({'' if name.startswith('out') else 'xdut.'}{name})" for name in OPERATING)
    control = f"""op
{levels}
print {' '.join(f'op_{name}' for name in OPERATING)}
ac dec 50 1 10g
let gain = (v(outp)-v(outn))/(v(gp)-v(gn))
let magnitude = abs(gain)
let phase = 180/pi*cph(gain)
wrdata loop_{mode}.dat magnitude phase"""
    return amplifier(f"railfda model open-loop gain, {mode}", mode, body, control)


def slew_deck(mode):
    # 1 Gohm and 1 nF break the loop here, because 1 GH and 1 F stall a transient. A maximum
    # step equal to the print step ends the low-power run in a time-step failure.
    step, stop, largest = ("0.1n", "100n", "0.25n") if mode == "fast" else ("0.5n", "400n", "1n")
    body = f"""
* LOOP BROKEN AT THE GATES, 1 V DIFFERENTIAL STEP
rbp inp gp 1g
rbn inn gn 1g
vdp dp 0 pwl(0 0 {T_SLEW:g} 0 {T_SLEW + 1e-9:g} 0.5)
vdn dn 0 pwl(0 0 {T_SLEW:g} 0 {T_SLEW + 1e-9:g} -0.5)
cbp dp gp 1n
cbn dn gn 1n
"""
    control = f"""save v(outp) v(outn)
tran {step} {stop} 0 {largest}
wrdata slew_{mode}.dat v(outp) v(outn)"""
    return amplifier(f"railfda model open-loop slew, {mode}", mode, body, control)


def comp_deck(operating):
    """Each mode's comp cell with OUTP driven and every other terminal held at its level."""
    lines = ["vdd vdd 0 {vdd}"]
    for mode, levels in operating.items():
        lines += [f"vmode_{mode} mode_{mode} 0 {mode_level(mode)}",
                  f"voutp_{mode} outp_{mode} 0 dc {levels['outp']:.9g} ac 1"]
        lines += [f"v{name}_{mode} {name}_{mode} 0 {levels[name]:.9g}" for name in COMP_PORTS[1:]]
        ports = " ".join(f"{name}_{mode}" for name in COMP_PORTS)
        lines.append(f"xcomp_{mode} vdd 0 mode_{mode} {ports} railfda_comp")
    measures = [f"let cc_{mode} = imag(i(vpgate_p_{mode}) + i(vngate_p_{mode}))/(2*pi*real(frequency))"
                for mode in operating]
    return "\n".join(["railfda model Miller capacitance", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", *lines,
                      ".control", "set num_threads=1", f"ac lin 1 {F_COMP:g} {F_COMP:g}", *measures,
                      "print " + " ".join(f"cc_{mode}" for mode in operating), ".endc", ".end", ""])


def beta_deck():
    return f"""railfda model feedback factor
.include {os.environ['SIGNOFF_HEADER']}
vsp sp 0 1.65
vsn sn 0 1.65
rsp sp refp 50
rsn sn refn 50
.include {BENCHES / 'gain_two.inc'}
voutp outp 0 1.9
voutn outn 0 1.4
.control
set num_threads=1
op
let beta = (v(inp)-v(inn))/(v(outn)-v(outp))
print beta
.endc
.end
"""


def stage1_copy():
    """The first stage's schematic under another name, so that its devices keep their own names."""
    text = (ROOT / "ip" / "railfda_stage1.sp").read_text()
    text, count = re.subn(r"(?m)^(\.subckt|\.ends)\s+railfda_stage1\b", r"\1 stage1_copy", text)
    if count != 2:
        raise BenchError("ip/railfda_stage1.sp: no .subckt and .ends of railfda_stage1 to copy")
    return text


def instance_line(name):
    """The instance line of a first-stage device, continuation lines joined and comment dropped."""
    lines = (ROOT / "ip" / "railfda_stage1.sp").read_text().split("\n")
    for index, line in enumerate(lines):
        if line.split()[:1] == [name]:
            text = line.split("$")[0]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                text += " " + following[1:].split("$")[0]
            return text.split()
    raise BenchError(f"ip/railfda_stage1.sp: no device {name}")


def probe_lines(name, probe):
    """One copy of a first-stage device between sources that the deck sets to its operating point.
    The drain reaches its source through 1 ohm without noise, so the drain node carries the
    device's own noise current as volts."""
    words = instance_line(probe.device)
    model = next(index for index, word in enumerate(words) if "sky130_fd_pr__" in word)
    body = f"psource_{name}" if probe.body == "source" else "0"
    return [f"vpd_{name} pdrain_{name} 0 0",
            f"rpd_{name} pdrain_{name} dn_{name} 1 noisy=0",
            f"vpg_{name} pgate_{name} 0 dc 0 ac 1",
            f"vps_{name} psource_{name} 0 0",
            f"xprobe_{name} dn_{name} pgate_{name} psource_{name} {body} {' '.join(words[model:])}"]


def noise_deck(levels):
    """The bias cell, fast, drives a copy of the first stage whose CMFB diodes and outputs are held.
    A copy of each device on a folding node is then set to its operating point alone, and its
    drain noise is read from .noise in two parts: thermal and flicker."""
    copy = "@m.xcopy.{}.msky130_fd_pr__{}[{}]"
    gms = {name: copy.format(probe.device.lower(), probe.model, "gm") for name, probe in NOISE_PROBES.items()}
    tail = copy.format("xmtail", "nfet_g5v0d10v5", "id")
    setting = []
    for name, probe in NOISE_PROBES.items():
        for terminal, node in zip(("pd", "pg", "ps"), probe.nodes):
            setting += [f"let level = {'0' if node == '0' else f'v({node})'}", f"alter v{terminal}_{name} dc = $&level"]
    reading = []
    for name, probe in NOISE_PROBES.items():
        item = f"onoise.m.xprobe_{name}.msky130_fd_pr__{probe.model}"
        reading += [f"noise v(dn_{name}) vpg_{name} lin 1 {F_NOISE:g} {F_NOISE:g} 1",
                    f'let {name}_thermal = v(\\"{item}.id\\")',
                    f'let {name}_flicker = v(\\"{item}.1overf\\")',
                    f"print {name}_thermal {name}_flicker"]
    probes = [line for name, probe in NOISE_PROBES.items() for line in probe_lines(name, probe)]
    return f"""railfda model first-stage noise
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{stage1_copy()}
vdd vdd 0 {{vdd}}
vmode mode 0 {{vdd}}
vpd pd 0 0
vcm cm 0 1.65
xbias vdd 0 pd mode nbs nbf pbs nbc pbc iabn iabp railfda_bias
viabn iabn 0 1.0
viabp iabp 0 2.0
vnbf nbf 0 0.9
vcmc cmc 0 {levels['cmc']:.9g}
vcrep crep 0 {levels['crep']:.9g}
vpgp pgp 0 {levels['pgate_p']:.9g}
vngp ngp 0 {levels['ngate_p']:.9g}
vpgn pgn 0 {levels['pgate_n']:.9g}
vngn ngn 0 {levels['ngate_n']:.9g}
xcopy vdd 0 cm cm nbs pbs nbc pbc cmc crep pgp ngp pgn ngn stage1_copy
{chr(10).join(probes)}
.control
set num_threads=1
op
{chr(10).join(f"let gm_{name} = {gm}" for name, gm in gms.items())}
let i_tail = {tail}
print {' '.join(f"gm_{name}" for name in NOISE_PROBES)} i_tail
{chr(10).join(setting)}
{chr(10).join(reading)}
.endc
.end
"""


def bench_deck(name):
    """A deck of the bench set as it stands, with this corner's header and cells."""
    lines = (BENCHES / f"{name}.sp").read_text().split("\n")
    body = [re.sub(r"(?i)^\.include\s+(\S+)", lambda match: f".include {(BENCHES / match[1]).resolve()}", line)
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", *body])


# RUNS
def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "wb") as stream:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failures = log_failures(text)
    if code != 0 or failures:
        raise BenchError(f"ngspice failed on {name}.sp (exit {code}): {'; '.join(failures[:2]) or 'see the log'}; "
                         f"see {log}")
    # The kit needs ngbehavior=hsa. signoff passes its start-up file through SPICE_USERINIT_DIR.
    if not STARTUP.search(text):
        raise BenchError(f"{log}: ngspice read no start-up file with ngbehavior=hsa "
                         f"(SPICE_USERINIT_DIR is {os.environ.get('SPICE_USERINIT_DIR', 'not set')})")
    return text


def simulate_all(folder, decks):
    with ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(simulate, folder, name, deck) for name, deck in decks.items()}
    logs, failures = {}, []
    for name, future in futures.items():
        try:
            logs[name] = future.result()
        except BenchError as error:
            failures.append(str(error))
    if failures:
        raise BenchError("\n".join(failures))
    return logs


def settle_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(BENCHES / "settle_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"settle_post failed: {done.stderr.strip() or done.stdout.strip()}")
    return printed_values(done.stdout, ["t_settle_ns"], "settle_post")["t_settle_ns"] * 1e-9


# MAIN
def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])

    # BLOCK SIMULATIONS
    # The comp and noise decks hold their nodes at the levels of the loop decks' operating points.
    logs = simulate_all(folder, {f"loop_{mode}": loop_deck(mode) for mode in MODES})
    operating = {}
    for mode in MODES:
        levels = printed_values(logs[f"loop_{mode}"], [f"op_{name}" for name in OPERATING], f"loop_{mode}.log")
        operating[mode] = {name: levels[f"op_{name}"] for name in OPERATING}
    logs |= simulate_all(folder, {
        "outstage": bench_deck("outstage"),
        "settle": bench_deck("settle"),
        "slew_low": slew_deck("low"),
        "slew_fast": slew_deck("fast"),
        "noise": noise_deck(operating["fast"]),
        "noise_bench": bench_deck("noise"),
        "comp": comp_deck(operating),
        "beta": beta_deck(),
    })

    # LOOPS
    # The slew current is the mid-swing rate of the open-loop step times Cc.
    beta = printed_values(logs["beta"], ["beta"], "beta.log")["beta"]
    cc = printed_values(logs["comp"], [f"cc_{mode}" for mode in MODES], "comp.log")
    loops, figures = {}, {}
    for mode in MODES:
        a0, fu, p2 = loop_parameters(folder / f"loop_{mode}.dat")
        capacitance = cc[f"cc_{mode}"]
        loop = Loop(A0=a0, gm1=2 * math.pi * fu * capacitance, Cc=capacitance, p2=p2, beta=beta,
                    I_slew=slew_rate(folder / f"slew_{mode}.dat") * capacitance)
        suffix = "" if mode == "fast" else "_lp"
        figures |= {f"a0_db{suffix}": 20 * math.log10(a0), f"fu_mhz{suffix}": fu / 1e6,
                    f"p2_mhz{suffix}": p2 / (2 * math.pi) / 1e6, f"cc_pf{suffix}": capacitance * 1e12,
                    f"gm1_ms{suffix}": loop.gm1 * 1e3, f"i_slew_ua{suffix}": loop.I_slew * 1e6,
                    f"gain_error{suffix}_pct": 100 * gain_error(loop)}
        loops[mode] = loop
    figures["beta"] = beta

    # SETTLING
    t_tran = settle_post(folder)
    t_model = settling_time_01(loops["fast"], settle_step(folder / "settle.dat"))
    figures |= {"settle_error_pct": 100 * abs(t_model - t_tran) / t_tran,
                "t_settle_model_ns": t_model * 1e9, "t_settle_tran_ns": t_tran * 1e9,
                "track_error_fast_pct": track_error(loops["fast"], TRACK_STEP, TRACK_FAST),
                "track_error_lp_pct": track_error(loops["low"], TRACK_STEP, TRACK_LOW_POWER)}

    # DISTORTION
    for k, ratio in outstage_harmonics(folder / "outstage.dat").items():
        figures[f"hd{k}_open_db"] = 20 * math.log10(ratio)
        figures[f"hd{k}_db"] = 20 * math.log10(closed_loop_harmonic(ratio, k, F_SIGNAL, loops["fast"]))

    # NOISE
    # Each device's thermal noise factor comes from its own .noise at its operating point,
    # and the model is set beside the .noise figure of the whole amplifier.
    names = [f"{name}_{part}" for name in NOISE_PROBES for part in ("thermal", "flicker")]
    probed = printed_values(logs["noise"], [*(f"gm_{name}" for name in NOISE_PROBES), "i_tail", *names], "noise.log")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    kt = BOLTZMANN * (temperature + 273.15)
    side = []
    for name, probe in NOISE_PROBES.items():
        gm = probed[f"gm_{name}"]
        gamma = probed[f"{name}_thermal"] ** 2 / (4 * kt * gm)
        side.append(DrainNoise(gm=probe.count * gm, gamma=gamma, flicker=probe.count * probed[f"{name}_flicker"] ** 2))
        figures |= {f"gm_{name}_ms": probe.count * gm * 1e3, f"gamma_{name}": gamma,
                    f"flicker_{name}_pa": math.sqrt(probe.count) * probed[f"{name}_flicker"] * 1e12}
    gm1 = side[0].gm
    density = input_noise(gm1, side, temperature, F_NOISE, SOURCE_RESISTANCE)
    measured = printed_values(logs["noise_bench"], ["en_nv"], "noise_bench.log")["en_nv"]
    figures |= {"noise_nv": density * 1e9, "noise_tran_nv": measured,
                "noise_error_pct": 100 * (density * 1e9 - measured) / measured,
                "i_tail_ua": probed["i_tail"] * 1e6}

    # RECORD
    # The loops and open-loop harmonics, for the model's curves that CI has no time for.
    record = {mode: {field: getattr(loops[mode], field) for field in ("A0", "gm1", "Cc", "p2", "beta", "I_slew")}
              for mode in MODES}
    record["harmonics"] = {k: figures[f"hd{k}_open_db"] for k in (2, 3)}
    record["amplitude"] = 0.5
    record["frequency"] = F_SIGNAL
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, WaveformError, SettlingError) as error:
        sys.exit(f"model_bench: {error}")
