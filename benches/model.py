#!/usr/bin/env python3
"""Model bench"""
import cmath
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# this script's folder would hide the model package of the same name
sys.path[:] = [str(ROOT)] + [entry for entry in sys.path
                             if Path(entry or ".").resolve() != Path(__file__).resolve().parent]
from dobgain.measure import available_power_dbm, source_amplitude, tone_power  # noqa: E402
from dobgain.wrdata import read_table, read_transient  # noqa: E402
from model import chain, params  # noqa: E402
from model.__main__ import figures  # noqa: E402

F_IF = 10e6
F_LO = 2.43e9
F_USB = F_LO + F_IF
LO_PERIOD = 1 / F_LO
PIN_DBM = -30.0
# the quad's other currents into the combiner that move the buffer's sideband gain: its
# lower sideband, which the buffer mixes with 2 f_LO onto the upper, and the carriers
OTHER_TONES = (F_LO - F_IF, F_LO, 2 * F_LO)

# mismatch samples of the offsets and trim bits, and copies of the quad side for the
# direct coupling; the population of the yield
OFFSET_SAMPLES = 24
DIRECT_COPIES = 16
POPULATION = 10000
POPULATION_SEED = 1
CSV_ROWS = 400

# supplies and pins; trim code and half cell from parameters, sense released
PINS = """
vdd VDD 0 {vdd}
ven EN 0 {vdd}
vg1 G1 0 {vdd*gain1}
vg0 G0 0 {vdd*gain0}
vt7 t7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vt6 t6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vhalf half 0 {vdd*halfon}
vlow low 0 0
rhold hold low 1
rswap swap low 1
req eq low 1
rfast fast low 1
rif ifs IFIN 50
"""

# transmit path opened at the quad's sources and outputs for current meters, as the
# gain bench has it
PATH = """
xbias EN ib_ssf ib_mix ib_op ib_dac vifb vref vcas vlob ready VDD 0 bias
xifin IFIN ifg vifb fast 0 ifin
xvtoi ifg a b G1 G0 vref vcas ib_ssf ib_mix ib_op EN VDD 0 vtoi
vma a aq 0
vmb b bq 0
xquad aq bq lgp lgn outpq outnq 0 quad
vmp outpq outp 0
vmn outnq outn 0
xlobias LOP LON lgp lgn hold vlob VDD 0 lobias
xcombiner outp outn VDD combiner
xoutbuf outn RFOUT VDD 0 outbuf
rload RFOUT 0 50
xtrimdac t7 t6 t5 t4 t3 t2 t1 t0 half ib_dac a b VDD 0 trimdac
xsense a b hold swap eq sp sn VDD 0 sense
"""

# LO off, or held static with one pair on
LO_STATIC = """
vlo LOS 0 0
rlop LOS LOP 50
rlon LOS LON 50
vlohold lgp lgn dc {lohold}
"""

# LO 2.43 GHz, 0.4 V a side, 50 ohm a side
LO_RUNNING = """
vlop lops 0 dc 0 sin(0 0.4 2.43e9)
vlon lons 0 dc 0 sin(0 -0.4 2.43e9)
rlop lops LOP 50
rlon lops_n LON 50
""".replace("lops_n", "lons")

CONTROL = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]

ERROR = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|undefined parameter|unable to open",
                   re.I | re.M)
RESULT = re.compile(r"^mdl (\w+) = (\S+)\s*$", re.M)


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def code_params(code=128, half=0, step=3):
    return f".param code={code} halfon={half} gain1={step >> 1} gain0={step & 1}"


def step_lines(step):
    return [f"alterparam gain1 = {step >> 1}", f"alterparam gain0 = {step & 1}"]


class Bench:
    """Decks of one corner, written into the run folder and run one at a time."""

    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        if ".param MC_MM_SWITCH=" not in self.header:
            raise SystemExit("model: the header sets no MC_MM_SWITCH, so no mismatch can be drawn")
        if not re.search(r"^\.option seed=\d+", self.header, re.M):
            raise SystemExit("model: the header sets no seed")

    def mismatch_header(self, seed):
        """The corner's header with mismatch on and a fixed seed of the bench's own."""
        text = re.sub(r"\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", self.header)
        return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)

    def run(self, name, body, control, header=None):
        deck = "\n".join([f"model bench: {name}", header or self.header, self.cells, body,
                          ".control", *CONTROL, *control, ".endc", ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or ERROR.search(log):
            raise SystemExit(f"model: ngspice failed on {name}, see {name}.log")
        values = {}
        for key, value in RESULT.findall(log):
            number = float(value)
            if not math.isfinite(number):
                raise SystemExit(f"model: {name} gives {key} = {value}")
            values[key] = number
        progress(f"{name} ran in {time.monotonic() - start:.0f} s")
        return values


def small_signal(bench):
    """Transconductance of each step, branch current noise, and the DC branch currents."""
    body = "\n".join([
        code_params(), ".param lohold=0.6",
        PINS, "vif ifs 0 dc 0 ac 1", LO_STATIC, PATH,
        "* differential branch current as a voltage, for .noise",
        "hna nda 0 vma 1",
        "hnd nd nda vmb -1",
    ])
    control = ["alterparam lohold = 0", "reset", "op",
               "let ia = i(vma)", "let ib = i(vmb)", "let vl = v(vlob)",
               'echo "mdl ia = $&ia"', 'echo "mdl ib = $&ib"', 'echo "mdl vlob = $&vl"',
               "destroy all",
               "alterparam lohold = 0.6"]
    for step in (3, 2, 1, 0):
        control += step_lines(step) + [
            "reset", "ac lin 1 10e6 10e6",
            "let gm = mag(i(vma) - i(vmb))",
            f'echo "mdl gm{step} = $&gm"', "destroy all"]
    control += step_lines(3) + [
        "reset", "noise v(nd) vif lin 1 10e6 10e6", "setplot noise1",
        "let sid = onoise_spectrum^2", 'echo "mdl sid = $&sid"', "destroy all"]
    return bench.run("model_ac", body, control)


def buffer_side(bench):
    """Transimpedance from each side of the combiner to RFOUT, and the combiner and
    buffer's own output noise, at 2.44 GHz."""
    body = "\n".join([
        ".param ap=1 an=0",
        "vdd VDD 0 {vdd}",
        "xcombiner outp outn VDD combiner",
        "xoutbuf outn RFOUT VDD 0 outbuf",
        "rload RFOUT 0 50",
        "* current into each side, as the quad's meters count it",
        "izp 0 outp dc 0 ac {ap}",
        "izn 0 outn dc 0 ac {an}"])
    control = []
    for side, (ap, an) in (("zp", (1, 0)), ("zn", (0, 1))):
        control += [f"alterparam ap = {ap}", f"alterparam an = {an}", "reset",
                    "ac lin 1 2.44e9 2.44e9",
                    "let zr = real(v(rfout))", "let zi = imag(v(rfout))",
                    f'echo "mdl {side}_re = $&zr"', f'echo "mdl {side}_im = $&zi"',
                    "destroy all"]
    control += ["noise v(rfout) izp lin 1 2.44e9 2.44e9", "setplot noise1",
                "let sout = onoise_spectrum^2", 'echo "mdl sout = $&sout"', "destroy all"]
    return bench.run("model_buffer", body, control)


def trim_codes():
    """(name, code, half): mid-scale, no bit, each bit alone, and the half cell moved to b."""
    return ([("mid", 128, 0), ("zero", 0, 0)] + [(f"bit{k}", 1 << k, 0) for k in range(8)]
            + [("half", 0, 1)])


def trim_deck(bench, name, header=None):
    """Branch offset at the trim codes, highest step, LO off."""
    body = "\n".join([code_params(), PINS, "vif ifs 0 0", LO_STATIC.replace("{lohold}", "0"),
                      PATH])
    control = []
    for label, code, half in trim_codes():
        control += [f"alterparam code = {code}", f"alterparam halfon = {half}", "reset", "op",
                    "let d = i(vma) - i(vmb)", f'echo "mdl {label} = $&d"', "destroy all"]
    found = bench.run(name, body, control, header)
    weights = {f"w{k}": found[f"bit{k}"] - found["zero"] for k in range(8)}
    weights["half"] = found["half"] - found["zero"]
    return found["mid"], weights


def quad_factor(bench, dc, iamp):
    """Transient of the path with the IF current put in at the branch nodes: the quad's
    sideband over its IF input current; then, with no IF, a branch offset of either sign:
    the LO of the direct coupling and the LO per ampere of branch offset."""
    body = "\n".join([
        code_params(), ".param iamp=0 ioff=0", PINS, "vif ifs 0 0", LO_RUNNING, PATH,
        "* IF current and branch offset put in at the branch nodes",
        "iia 0 a sin({ioff} {iamp} 10e6)",
        "iib 0 b sin({-ioff} {-iamp} 10e6)",
        ".save v(rfout) i(vma) i(vmb) i(vmp) i(vmn)",
    ])
    control = [
        f"alterparam iamp = {iamp:.6e}", "reset", "tran 4p 141n 38n 4p",
        "let iin = i(vma) - i(vmb)", "let iop = i(vmp)", "let ion = i(vmn)",
        "wrdata quad_in.txt iin", "wrdata quad_outp.txt iop", "wrdata quad_outn.txt ion",
        "destroy all",
        "alterparam iamp = 0"]
    for sign, name in ((1, "plus"), (-1, "minus")):
        control += [f"alterparam ioff = {sign * dc / 2:.6e}", "reset", "tran 4p 58n 38n 4p",
                    "let iin = i(vma) - i(vmb)",
                    f"wrdata offset_{name}_in.txt iin", f"wrdata offset_{name}_rfout.txt v(rfout)",
                    "destroy all"]
    bench.run("model_quad", body, control)

    # sideband into each side over the IF current; their phases against each other count,
    # since the combiner is not symmetric
    t0, length = 40e-9, 100e-9
    time_in, current_in = read_transient(bench.folder / "quad_in.txt")
    (if_tone,) = tone_power(time_in, current_in, t0, length, [F_IF], content=4 * F_LO)
    sides, carriers = [], []
    for name in ("outp", "outn"):
        time_out, current_out = read_transient(bench.folder / f"quad_{name}.txt")
        sides.append(phasor(time_out, current_out, t0, length, F_USB) / if_tone.amplitude)
        carriers.append({frequency: phasor(time_out, current_out, t0, length, frequency)
                         for frequency in OTHER_TONES})

    # LO with each offset: their mean is the direct coupling, their difference the mapping
    window = 40 * LO_PERIOD
    found = {}
    for name in ("plus", "minus"):
        time_in, current_in = read_transient(bench.folder / f"offset_{name}_in.txt")
        time_rf, rfout = read_transient(bench.folder / f"offset_{name}_rfout.txt")
        found[name] = (mean_over(time_in, current_in, t0, window),
                       phasor(time_rf, rfout, t0, window, F_LO))
    (plus_offset, plus_lo), (minus_offset, minus_lo) = found["plus"], found["minus"]
    if plus_offset - minus_offset < 0.5 * dc:
        raise SystemExit(f"model: the offsets put in moved the branch current by only "
                         f"{plus_offset - minus_offset:.3g} A")
    klo = (plus_lo - minus_lo) / (plus_offset - minus_offset)
    # the path's own offset at mid-scale, taken out
    direct = plus_lo - klo * plus_offset
    return sides, carriers, if_tone.amplitude, direct, klo


def buffer_factor(bench, values, carriers, level):
    """Sideband gain of the combiner and buffer driven with the quad's currents at the lower
    sideband, f_LO and 2 f_LO beside its upper sideband, over their AC gain: the buffer
    mixes the lower sideband with the large 2 f_LO current onto the upper."""
    def source(name, node, current, frequency):
        # a phasor X is |X| cos(wt + arg X), a sine shifted by 90 degrees
        phase = math.degrees(cmath.phase(current)) + 90
        return f"{name} 0 {node} sin(0 {abs(current):.6e} {frequency:.6e} 0 0 {phase:.4f})"

    into = [complex(values["kp_re"], values["kp_im"]) * level,
            complex(values["kn_re"], values["kn_im"]) * level]
    lines = ["vdd VDD 0 {vdd}",
             "xcombiner outp outn VDD combiner",
             "xoutbuf outn RFOUT VDD 0 outbuf",
             "rload RFOUT 0 50",
             "* the quad's currents into each side: both sidebands, f_LO and 2 f_LO"]
    for side, node in enumerate(("outp", "outn")):
        lines.append(source(f"isb{node}", node, into[side], F_USB))
        for tone, (frequency, current) in enumerate(carriers[side].items()):
            lines.append(source(f"it{tone}{node}", node, current, frequency))
    lines.append(".save v(rfout)")
    bench.run("model_buffer_tran", "\n".join(lines),
              ["tran 4p 141n 38n 4p", "wrdata buffer_rfout.txt v(rfout)"])
    time_rf, rfout = read_transient(bench.folder / "buffer_rfout.txt")
    sideband = abs(phasor(time_rf, rfout, 40e-9, 100e-9, F_USB))
    small = abs(complex(values["zp_re"], values["zp_im"]) * into[0]
                + complex(values["zn_re"], values["zn_im"]) * into[1])
    return sideband / small


def direct_spread(bench, dc_a, dc_b, vlob):
    """Mismatch spread of the LO at RFOUT from copies of the quad side with equal feeds."""
    lines = [code_params(), "vdd VDD 0 {vdd}", "vlow low 0 0", "rhold hold low 1", LO_RUNNING,
             "* the quad's gate bias at its value in the path",
             f"vvlob vlob 0 {vlob:.6f}",
             ".subckt quadside LOP LON hold vlob VDD RFOUT",
             f"iia 0 a dc {dc_a:.6e}", f"iib 0 b dc {dc_b:.6e}",
             "xquad a b lgp lgn outp outn 0 quad",
             "xlobias LOP LON lgp lgn hold vlob VDD 0 lobias",
             "xcombiner outp outn VDD combiner",
             "xoutbuf outn RFOUT VDD 0 outbuf",
             "rload RFOUT 0 50",
             ".ends quadside"]
    lines += [f"xq{k} LOP LON hold vlob VDD rf{k} quadside" for k in range(DIRECT_COPIES)]
    lines += [".save " + " ".join(f"v(rf{k})" for k in range(DIRECT_COPIES))]
    control = ["tran 4p 58n 38n 4p",
               "wrdata direct.txt " + " ".join(f"v(rf{k})" for k in range(DIRECT_COPIES))]
    bench.run("model_direct", "\n".join(lines), control, bench.mismatch_header(101))
    header, data = read_table(bench.folder / "direct.txt")
    if len(header) != DIRECT_COPIES + 1 or header[0] != "time":
        raise SystemExit(f"model: direct.txt has columns {header}")
    phasors = np.array([phasor(data[:, 0], data[:, k + 1], 40e-9, 40 * LO_PERIOD, F_LO)
                        for k in range(DIRECT_COPIES)])
    return float(np.std(phasors.real, ddof=1)), float(np.std(phasors.imag, ddof=1))


def phasor(time_points, value, start, length, frequency):
    """Complex peak amplitude of one tone, against absolute time, from a coherent window."""
    count = length * frequency
    if abs(count - round(count)) > 1e-6:
        raise SystemExit(f"model: the window holds {count:.6g} periods, not a whole number")
    points = 32 * int(round(count))
    instants = start + length * np.arange(points) / points
    if time_points[0] > instants[0] or time_points[-1] < instants[-1]:
        raise SystemExit("model: the window is not covered by the data")
    samples = np.interp(instants, time_points, value)
    return complex(2 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * instants)))


def mean_over(time_points, value, start, length):
    instants = start + length * (np.arange(1000) + 0.5) / 1000
    if time_points[0] > start or time_points[-1] < start + length:
        raise SystemExit("model: the window is not covered by the data")
    return float(np.mean(np.interp(instants, time_points, value)))


def transistor_gain(bench):
    """Conversion gain of the whole path on transistors at the highest step, as the gain
    bench measures it: IF at -30 dBm available, window 300 to 400 ns."""
    vif = float(source_amplitude(PIN_DBM))
    body = "\n".join([
        code_params(),
        "* IF started 4.55 deg early: the phase lead of the input coupling at 10 MHz",
        f"vif ifs 0 dc 0 sin(0 {vif:.6e} 10e6 0 0 -4.55)",
        PINS, LO_RUNNING, PATH, ".save v(rfout)"])
    control = ["tran 4p 402n 195n 4p", "wrdata gain_rfout.txt v(rfout)"]
    bench.run("model_gain", body, control)
    time_rf, rfout = read_transient(bench.folder / "gain_rfout.txt")
    (sideband,) = tone_power(time_rf, rfout, 300e-9, 100e-9, [F_USB])
    return sideband.power_dbm - float(available_power_dbm(vif))


def main():
    bench = Bench()
    start = time.monotonic()
    values = {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}

    progress("small signal: transconductance, noise, transimpedance")
    found = small_signal(bench)
    for key in ("gm3", "gm2", "gm1", "gm0", "sid"):
        values[key] = found[key]
    progress("combiner and buffer")
    values.update(buffer_side(bench))

    progress("trim bits, no mismatch")
    _, weights = trim_deck(bench, "model_trim")
    progress(f"offsets and trim bits, {OFFSET_SAMPLES} mismatch samples")
    offsets, drawn = [], []
    for sample in range(OFFSET_SAMPLES):
        offset, sample_weights = trim_deck(bench, f"model_mc{sample}",
                                           bench.mismatch_header(1 + sample))
        offsets.append(offset)
        drawn.append(sample_weights)
    values["offset_mean"] = float(np.mean(offsets))
    values["offset_sigma"] = float(np.std(offsets, ddof=1))
    # the reference moves every bit alike: a common gain, and each bit's own spread about it
    full = sum(weights[f"w{k}"] for k in range(8))
    gains = [sum(sample[f"w{k}"] for k in range(8)) / full - 1 for sample in drawn]
    values["trim_gain_sigma"] = float(np.std(gains, ddof=1))
    for key, nominal in weights.items():
        values[key] = nominal
        own = [sample[key] - nominal * (1 + gain) for sample, gain in zip(drawn, gains)]
        values[f"{key}_sigma"] = float(np.std(own, ddof=1))

    # the IF current of the gain bench's drive, half a side
    iamp = values["gm3"] * float(source_amplitude(PIN_DBM)) / 2
    progress("quad switching factor and LO mapping")
    (into_p, into_n), carriers, level, direct, klo = quad_factor(bench, 20e-6, iamp)
    values.update(kp_re=into_p.real, kp_im=into_p.imag, kn_re=into_n.real, kn_im=into_n.imag,
                  vd_re=direct.real, vd_im=direct.imag, klo_re=klo.real, klo_im=klo.imag)
    progress("combiner and buffer with the quad's carrier currents")
    values["buffer_factor"] = buffer_factor(bench, values, carriers, level)
    progress(f"direct coupling, {DIRECT_COPIES} mismatch copies")
    values["vd_sigma_re"], values["vd_sigma_im"] = direct_spread(bench, found["ia"], found["ib"],
                                                                found["vlob"])

    path = bench.folder / "model_params.txt"
    params.write(path, values)
    p = params.read(path)

    progress("whole path on transistors, highest step")
    measured = transistor_gain(bench)
    lines = figures(p, POPULATION, POPULATION_SEED, bench.folder / "model_population.csv",
                    CSV_ROWS)
    modelled = chain.conversion_gain_db(p, 3)
    for line in lines:
        print(line)
    print(f"transistor_cg_db = {measured:.4f}")
    print(f"cg_error_db = {abs(modelled - measured):.4f}")
    print(f"offset_sigma_mv = {1e3 * p['offset_sigma'] / p['gm3']:.4f}")
    print(f"kq = {chain.switching_factor(p):.4f}")
    print(f"zt_ohm = {abs(chain.quad_to_output(p)) / chain.switching_factor(p):.2f}")
    print(f"buffer_factor_db = {20 * math.log10(p['buffer_factor']):.3f}")
    print(f"lo_phase_deg = {math.degrees(cmath.phase(klo) - cmath.phase(direct)):.1f}")
    progress(f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
