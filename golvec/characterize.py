"""Block figures at one corner for the channel model, run as a signoff command bench."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FS = 2.56e6
TCLK = 1 / FS
VCM = 0.6
UNITS = 16
STAGES = 16

# PVG staircase of the ring deck, differential about vcm
LEVELS_MV = [-40.0, -80 / 3, -40 / 3, 0.0, 40 / 3, 80 / 3, 40.0]
RELEASE = 0.3e-6
FIRST_STEP = 1.3e-6
HOLD = 1.0e-6
SETTLE = 0.25e-6

# DAC deck timing
TOGGLE_ON = 1.0e-6
TOGGLE_BACK = 2.0e-6
DAC_END = 2.95e-6
BEFORE = (0.4e-6, 0.01e-6)        # steady window before a toggle, as offsets back from it
CHARGE_AFTER = 0.6e-6             # end of the charge window after a toggle
STEADY_AFTER = (0.6e-6, 0.95e-6)  # steady window after a toggle
ELD_CHANGE = (1.1e-6, 2.0e-6)     # the stand-in phase of the delay chain moves between clocks

ERRORS = re.compile(r"^(.*\berror\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*"
                    r"|.*singular matrix.*|.*no such vector.*|.*could not find.*)$",
                    re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


# PARSING AND CHECKS
def parse_figures(log):
    """Every 'name = number' line of an ngspice log; a later line overrides an earlier one."""
    figures = {}
    for name, text in FIGURE.findall(log):
        try:
            figures[name] = float(text)
        except ValueError:
            continue
    return figures


def check_log(log, returncode=0, name="deck"):
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")
    found = ERRORS.search(log)
    if found:
        raise SimulationError(f"{name}: {found.group(0).strip()}")


def require(figures, names, name="deck"):
    values = []
    for key in names:
        if key not in figures:
            raise SimulationError(f"{name}: no figure {key}")
        value = figures[key]
        if not math.isfinite(value):
            raise SimulationError(f"{name}: {key} is {value}")
        values.append(value)
    return values


def read_table(path, columns=None):
    """A wrdata file written with wr_singlescale and wr_vecnames: names and columns of floats."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path.name}: a row has {len(fields)} fields for {len(names)} names")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds no data")
    table = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    for key in columns or ():
        if key not in table:
            raise SimulationError(f"{path.name} has no column {key}")
    for key, values in table.items():
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path.name}: {key} is not finite")
    return table


# WAVEFORM ARITHMETIC
def crossings(time, values, level=0.0, start=None, stop=None, rising=None):
    """Times at which values cross level, linearly interpolated, within start..stop."""
    found = []
    for index in range(1, len(time)):
        a = values[index - 1] - level
        b = values[index] - level
        up = a < 0 <= b
        down = a >= 0 > b
        if (up and rising is not False) or (down and rising is not True):
            t = time[index - 1] + (time[index] - time[index - 1]) * a / (a - b)
            if (start is None or t >= start) and (stop is None or t <= stop):
                found.append(t)
    return found


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def integral(time, values, start, stop):
    """Trapezoidal integral over start..stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise SimulationError(f"window {start:.3e} to {stop:.3e} lies outside the run")

    def at(t):
        for index in range(1, len(time)):
            if time[index] >= t:
                span = time[index] - time[index - 1]
                share = 0.0 if span == 0 else (t - time[index - 1]) / span
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, at(stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def ring_frequency(time, stage_signals, start, stop):
    """Mean over the stages of an even number of half periods within the window."""
    estimates = []
    for values in stage_signals:
        times = crossings(time, values, 0.0, start, stop)
        halves = len(times) - 1
        halves -= halves % 2
        if halves < 2:
            raise SimulationError(f"fewer than two half periods from {start:.3e} to {stop:.3e}")
        estimates.append(halves / 2 / (times[halves] - times[0]))
    return sum(estimates) / len(estimates)


def level_windows():
    windows = []
    for index in range(len(LEVELS_MV)):
        begin = FIRST_STEP + (index - 1) * HOLD if index else 0.0
        end = FIRST_STEP + index * HOLD
        windows.append((max(begin, RELEASE) + SETTLE, end - 5e-9))
    return windows


# DECKS
def header_lines(header, netlist=None):
    lines = [f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    return lines


def phase_names():
    names = []
    for ring in ("p", "n"):
        names += [f"ph{ring}{k}" for k in range(STAGES)]
        names += [f"ph{ring}b{k}" for k in range(STAGES)]
    return names


def ring_deck(header, netlist):
    edges = []
    for index, level in enumerate(LEVELS_MV):
        if index:
            t = FIRST_STEP + (index - 1) * HOLD
            edges.append((t, LEVELS_MV[index - 1]))
            edges.append((t + 10e-9, level))
        else:
            edges.append((0.0, level))
    pwl_p = " ".join(f"{t:.4e} {VCM + mv / 1e3:.6f}" for t, mv in edges)
    pwl_n = " ".join(f"{t:.4e} {VCM - mv / 1e3:.6f}" for t, mv in edges)
    phases = phase_names()
    end = FIRST_STEP + (len(LEVELS_MV) - 1) * HOLD
    lines = ["golvec characterization: ring frequency against the PVG voltage"]
    lines += header_lines(header, netlist)
    lines += [f".include {SPICE / 'bias.spice'}", ""]
    lines += ["* SUPPLY, REFERENCE AND BIAS",
              "vdd vdd 0 {vdd}",
              "vrefs vrefr 0 0.32",
              "rref vrefr vref 10k",
              "crefpin vref 0 1p",
              "xbias vref vbp vbpc vbn vbnc ibias vdd 0 bias",
              "cwibias ibias 0 10f",
              f"vcms vcms 0 {VCM}",
              "rcm vcms vcm 10k",
              "cwvcm vcm 0 10f", ""]
    lines += ["* PVG STAIRCASE",
              "* 12 kohm is near the source impedance of the PVG itself (R_zh).",
              f"vsp sp 0 pwl({pwl_p})",
              f"vsn sn 0 pwl({pwl_n})",
              "rsp sp pvgp 12k",
              "rsn sn pvgn 12k",
              "cwpvgp pvgp 0 30f",
              "cwpvgn pvgn 0 30f", ""]
    lines += ["* RESET",
              f"vrst rstd 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 100e-12:.4e} 0)",
              "rrst rstd rst 1k", ""]
    lines += ["* CORE",
              "xdut pvgp pvgn vcm ibias rst " + " ".join(phases) + " vdd 0 vcoint", ""]
    lines += ["* QUANTIZER INPUT LOAD AND ROUTES"]
    for name in phases:
        lines.append(f"xq{name} 0 {name} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1")
        lines.append(f"cw{name} {name} 0 2f")
    for name in ("php8", "phpb8", "phn8", "phnb8"):
        lines.append(f"xg{name} 0 {name} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1")
    lines += ["", "* OPERATING POINT GUESS",
              ".nodeset v(vbp)={vdd-0.62} v(vbpc)={vdd-0.72} v(vbn)=0.46 v(vbnc)=0.48 v(ibias)=0.46",
              "", ".control",
              "save " + " ".join(phases) + " pvgp pvgn",
              f"tran 2n {end:.4e}"]
    signals = []
    for ring in ("p", "n"):
        for k in range(STAGES):
            lines.append(f"let d{ring}{k} = v(ph{ring}{k})-v(ph{ring}b{k})")
            signals.append(f"d{ring}{k}")
    lines += ["let vp = v(pvgp)", "let vn = v(pvgn)",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata ring.txt vp vn " + " ".join(signals),
              "echo \"ring_done = 1\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(header, netlist, vdd):
    def step(initial, first, second):
        low, high = ("0", "{vdd}")
        a, b = (low, high) if initial == 0 else (high, low)
        return (f"pwl(0 {a} {first:.4e} {a} {first + 100e-12:.4e} {b} "
                f"{second:.4e} {b} {second + 100e-12:.4e} {a})")

    phases = phase_names()
    lines = ["golvec characterization: DAC unit currents, switch charge and loop delay"]
    lines += header_lines(header, netlist)
    for name in ("bias", "dacunit", "xorf", "saff"):
        lines.append(f".include {SPICE / (name + '.spice')}")
    lines += ["", "* SUPPLY, REFERENCE AND BIAS",
              "vdd vdd 0 {vdd}",
              "vrefs vrefr 0 0.32",
              "rref vrefr vref 10k",
              "crefpin vref 0 1p",
              "xbias vref vbp vbpc vbn vbnc ibias vdd 0 bias", ""]
    lines += ["* PVG NODES held at the common mode, one ammeter a side and unit",
              f"vcmd cmd 0 {VCM}", ""]
    lines += ["* GUARD FORCES, inactive",
              "rfl 0 force_low 1k",
              "rfh vdd force_high_n 1k",
              "cfl force_low 0 20f",
              "cfh force_high_n 0 20f", ""]
    lines += ["* UNITS DRIVEN BY THEIR XOR CELLS",
              "* Even units start off and odd units on, and all of them swap at the first toggle and",
              "* swap back at the second, so the code stays at 8 as when the run of ones rotates."]
    for k in range(UNITS):
        initial = k % 2
        lines += [f"vqp{k} qp{k}s 0 {step(initial, TOGGLE_ON, TOGGLE_BACK)}",
                  f"vqpb{k} qpb{k}s 0 {step(1 - initial, TOGGLE_ON, TOGGLE_BACK)}",
                  f"rqp{k} qp{k}s qp{k} 10k",
                  f"rqpb{k} qpb{k}s qpb{k} 10k",
                  f"cqp{k} qp{k} 0 2f",
                  f"cqpb{k} qpb{k} 0 2f",
                  f"rqn{k} 0 qn{k} 10k",
                  f"rqnb{k} vdd qnb{k} 10k",
                  f"cqn{k} qn{k} 0 2f",
                  f"cqnb{k} qnb{k} 0 2f",
                  f"xx{k} qp{k} qpb{k} qn{k} qnb{k} force_low force_high_n d{k} vdd 0 xorf",
                  f"cd{k} d{k} 0 5f",
                  f"xu{k} d{k} pu{k} nu{k} vbp vbpc vbn vbnc vdd 0 dacunit",
                  f"vpu{k} pu{k} cmd 0",
                  f"vnu{k} nu{k} cmd 0"]
    lines += ["", "* LOOP DELAY CHAIN",
              "* The quantizer's clock buffer, one SAFF pair with its XOR cell and one more unit. Ring P's",
              "* phase stand-in moves between clock edges, ring N's stands still.",
              ".param tclk=390.625n",
              "vclk clks 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})",
              "rclk clks clk 1k",
              "xcb1n clk_n clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
              "xcb1p clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
              "xcb2n clk_i clk_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1",
              "xcb2p clk_i clk_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1",
              "cclk clk_i 0 60f",
              f"vep eps 0 pwl(0 0.79 {ELD_CHANGE[0]:.4e} 0.79 {ELD_CHANGE[0] + 10e-9:.4e} {{vdd}} "
              f"{ELD_CHANGE[1]:.4e} {{vdd}} {ELD_CHANGE[1] + 10e-9:.4e} 0.79)",
              f"vepb epbs 0 pwl(0 {{vdd}} {ELD_CHANGE[0]:.4e} {{vdd}} {ELD_CHANGE[0] + 10e-9:.4e} 0.79 "
              f"{ELD_CHANGE[1]:.4e} 0.79 {ELD_CHANGE[1] + 10e-9:.4e} {{vdd}})",
              "rep eps ep 10k",
              "repb epbs epb 10k",
              "ven ens 0 0.79",
              "venb enbs 0 {vdd}",
              "ren ens en 10k",
              "renb enbs enb 10k",
              "cep ep 0 2f",
              "cepb epb 0 2f",
              "cen en 0 2f",
              "cenb enb 0 2f",
              "xsp ep epb clk_i eqp eqpb vdd 0 saff",
              "xsn en enb clk_i eqn eqnb vdd 0 saff",
              "xxe eqp eqpb eqn eqnb force_low force_high_n de vdd 0 xorf",
              "cde de 0 5f",
              "xue de pue nue vbp vbpc vbn vbnc vdd 0 dacunit",
              "vpue pue cmd 0",
              "vnue nue cmd 0", ""]
    lines += ["* IBIAS LOAD",
              "* The core takes ibias as in the channel, held in reset with its inputs at the common mode.",
              "cwibias ibias 0 10f",
              f"vcmg vcmg 0 {VCM}",
              "rgp vcmg gmp 12k",
              "rgn vcmg gmn 12k",
              "rcm vcmg vcm 10k",
              "rrst vdd rst 1k",
              "xcore gmp gmn vcm ibias rst " + " ".join(phases) + " vdd 0 vcoint", ""]
    lines += ["* OPERATING POINT GUESS",
              ".nodeset v(vbp)={vdd-0.62} v(vbpc)={vdd-0.72} v(vbn)=0.46 v(vbnc)=0.48 "
              "v(xbias.x)=0.32 v(xbias.kick)=0", ""]
    currents = [f"vpu{k}#branch vnu{k}#branch" for k in range(UNITS)]
    lines += [".control",
              "save clk " + " ".join(currents) + " vpue#branch",
              f"tran 1n {DAC_END:.4e} 0 5n"]
    names = []
    for k in range(UNITS):
        lines += [f"let ip{k} = vpu{k}#branch", f"let in{k} = vnu{k}#branch"]
        names += [f"ip{k}", f"in{k}"]
    lines += ["let ipe = vpue#branch", "let vclk = v(clk)",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata dac.txt vclk ipe " + " ".join(names),
              "echo \"dac_done = 1\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def small_signal_deck(header):
    lines = ["golvec characterization: input network impedances and input-referred noise"]
    lines += header_lines(header)
    for name in ("pvg", "gm", "bias", "dacunit"):
        lines.append(f".include {SPICE / (name + '.spice')}")
    lines += ["", "* SUPPLY, REFERENCE AND BIAS",
              "vdd vdd 0 {vdd}",
              "vrefs vrefr 0 0.32",
              "rref vrefr vref 10k",
              "xbias vref vbp vbpc vbn vbnc ibias vdd 0 bias", ""]
    lines += ["* DIFFERENTIAL INPUT, each side through its own 100 ohm",
              f"vcm cm 0 {VCM}",
              "vdm dm 0 dc 0 ac 1",
              "ep inps cm dm 0 0.5",
              "en inns cm dm 0 -0.5",
              "rvcm cm vcmgm 10k",
              "rdl dlo 0 1k",
              "rdh vdd dhi 1k",
              "rrst rstlo 0 1k", ""]
    lines += ["* FRONT END AT CODE 8",
              "* The rings are noiseless conductances to 0.74 V, as in the noise bench, because ngspice",
              "* has no periodic noise analysis and ring phase noise is left out.",
              "vring ring 0 0.743",
              "rsp inps inp 100",
              "rsn inns inn 100",
              "xpvg inp inn pvgp pvgn rstlo vdd 0 pvg",
              "xgm pvgp pvgn vcmgm ip in ibias vdd 0 gm",
              "glp ring ip ring ip 30u",
              "gln ring in ring in 30u"]
    for k in range(UNITS):
        drive = "dlo" if k < UNITS // 2 else "dhi"
        lines.append(f"xu{k} {drive} pvgp pvgn vbp vbpc vbn vbnc vdd 0 dacunit")
    lines += ["", "* INPUT NETWORK IMPEDANCES",
              "* vinp is driven against pvgp at signal ground, which reads R_in alone. vinn is tied to",
              "* pvgn and driven against pvgp, which reads R_zf in series with C_f.",
              f"vzr zr 0 dc {VCM} ac 1",
              "vzra zr zinp 0",
              f"vzp zpvgp 0 dc {VCM} ac 0",
              f"vzn zpvgn 0 dc {VCM} ac 1",
              "vzna zpvgn zinn 0",
              "xpvgz zinp zinn zpvgp zpvgn rstlo vdd 0 pvg", ""]
    lines += ["* OPERATING POINT GUESS",
              ".nodeset v(vbp)={vdd-0.62} v(vbpc)={vdd-0.72} v(vbn)=0.46 v(vbnc)=0.48 "
              "v(xbias.x)=0.32 v(xbias.kick)=0", ""]
    lines += [".control",
              "noise v(ip,in) vdm dec 20 1 5k",
              "echo \"noise_vrms = $&inoise_total\"",
              "setplot noise1",
              "let vnoise = inoise_spectrum",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata noise.txt vnoise",
              "ac lin 1 10k 10k",
              "let yin = -i(vzr)",
              "let zf = -1/i(vzn)",
              "let r_in_ohm = 1/real(yin)",
              "let r_zf_ohm = real(zf)",
              "let c_f_farad = -1/(2*pi*real(frequency)*imag(zf))",
              "echo \"r_in_ohm = $&r_in_ohm\"",
              "echo \"r_zf_ohm = $&r_zf_ohm\"",
              "echo \"c_f_farad = $&c_f_farad\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text, cpu):
    """Run one deck in folder, check its log and return its figures; cpu collects CPU seconds."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, result.returncode, name)
    return parse_figures(log)


def ring_figures(table):
    """Ring frequency tables from the staircase: each ring against its own PVG voltage."""
    time = table["time"]
    vf_p = {"v": [], "f_hz": []}
    vf_n = {"v": [], "f_hz": []}
    for start, stop in level_windows():
        for ring, vf, pvg in (("p", vf_p, "vp"), ("n", vf_n, "vn")):
            signals = [table[f"d{ring}{k}"] for k in range(STAGES)]
            vf["f_hz"].append(ring_frequency(time, signals, start, stop))
            vf["v"].append(average(time, table[pvg], start, stop))
    middle = LEVELS_MV.index(0.0)
    offset = vf_p["f_hz"][middle] - vf_n["f_hz"][middle]
    for vf in (vf_p, vf_n):
        order = sorted(range(len(vf["v"])), key=lambda index: vf["v"][index])
        vf["v"] = [vf["v"][index] for index in order]
        vf["f_hz"] = [vf["f_hz"][index] for index in order]
    return vf_p, vf_n, offset


def step_charge(time, current, at):
    """Charge beyond an ideal step at 'at' from the steady current before to the one after."""
    before = average(time, current, at - BEFORE[0], at - BEFORE[1])
    after = average(time, current, at + STEADY_AFTER[0], at + STEADY_AFTER[1])
    total = integral(time, current, at - BEFORE[1], at + CHARGE_AFTER)
    return total - before * BEFORE[1] - after * CHARGE_AFTER


def dac_figures(table):
    time = table["time"]
    source, sink, q_on, q_off = [], [], [], []
    for k in range(UNITS):
        into_p = table[f"ip{k}"]
        into_n = table[f"in{k}"]
        window = (TOGGLE_ON - BEFORE[0], TOGGLE_ON - BEFORE[1])
        current_p = average(time, into_p, *window)
        current_n = average(time, into_n, *window)
        # at d = 0 the source feeds pvgp and the sink draws from pvgn, at d = 1 the other way
        if k % 2 == 0:
            source.append(current_p)
            sink.append(-current_n)
            on, off = TOGGLE_ON, TOGGLE_BACK
        else:
            source.append(current_n)
            sink.append(-current_p)
            on, off = TOGGLE_BACK, TOGGLE_ON
        q_on.append(step_charge(time, into_p, on))
        q_off.append(step_charge(time, into_p, off))
    if min(source + sink) <= 0:
        raise SimulationError("a DAC unit carries no current")
    return source, sink, q_on, q_off


def loop_delay(table, vdd):
    """Clock edge at the clk pin to the middle of the DAC current change, mean of both directions."""
    time = table["time"]
    current = table["ipe"]
    delays = []
    for change in ELD_CHANGE:
        rising = crossings(time, table["vclk"], vdd / 2, change, change + TCLK, rising=True)
        if not rising:
            raise SimulationError(f"no clock edge after {change:.3e}")
        edge = rising[0]
        before = average(time, current, edge - 0.15e-6, edge - 0.01e-6)
        after = average(time, current, edge + 0.2e-6, edge + 0.35e-6)
        if abs(after - before) < 1e-9:
            raise SimulationError("the delay chain's unit did not switch")
        middle = crossings(time, current, (before + after) / 2, edge, edge + 0.2e-6)
        if not middle:
            raise SimulationError("the delay chain's current never crossed its middle")
        delays.append(middle[0] - edge)
    return delays


def noise_figures(table):
    frequency = table["frequency"]
    density = [value ** 2 for value in table["vnoise"]]
    if frequency[0] > 1.0 + 1e-9 or frequency[-1] < 5e3 - 1e-6:
        raise SimulationError("the noise table does not cover 1 Hz to 5 kHz")
    return frequency, density


def characterize(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER") or str(folder / "header.spice")
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(folder / "cells.spice")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} does not exist")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    write_spiceinit(folder)
    cpu = {}

    small = run_deck(folder, "small", small_signal_deck(header), cpu)
    r_in, r_zf, c_f, noise_vrms = require(
        small, ["r_in_ohm", "r_zf_ohm", "c_f_farad", "noise_vrms"], "small")
    noise_f, noise_v2 = noise_figures(read_table(folder / "noise.txt", ["frequency", "vnoise"]))

    ring = run_deck(folder, "ring", ring_deck(header, netlist), cpu)
    require(ring, ["ring_done"], "ring")
    columns = ["time", "vp", "vn"] + [f"d{r}{k}" for r in "pn" for k in range(STAGES)]
    vf_p, vf_n, ring_offset = ring_figures(read_table(folder / "ring.txt", columns))

    dac = run_deck(folder, "dac", dac_deck(header, netlist, vdd), cpu)
    require(dac, ["dac_done"], "dac")
    columns = ["time", "vclk", "ipe"] + [f"i{s}{k}" for k in range(UNITS) for s in "pn"]
    table = read_table(folder / "dac.txt", columns)
    source, sink, q_on, q_off = dac_figures(table)
    delays = loop_delay(table, vdd)

    params = {
        "corner": corner,
        "fs_hz": FS,
        "r_in_ohm": r_in,
        "r_zf_ohm": r_zf,
        "c_f_farad": c_f,
        "vcm_v": VCM,
        "vf_p": vf_p,
        "vf_n": vf_n,
        "ring_offset_hz": ring_offset,
        "i_source_a": source,
        "i_sink_a": sink,
        "q_on_c": q_on,
        "q_off_c": q_off,
        "eld_s": sum(delays) / len(delays),
        "noise_f_hz": noise_f,
        "noise_v2_hz": noise_v2,
        "noise_vrms": noise_vrms,
    }
    params["cpu_s"] = cpu
    params["eld_rise_s"], params["eld_fall_s"] = delays
    return params


def figures(params):
    """Flat 'name = number' figures of a parameter set, in the units of the table."""
    lines = {
        "r_in_kohm": params["r_in_ohm"] / 1e3,
        "r_zf_kohm": params["r_zf_ohm"] / 1e3,
        "c_f_pf": params["c_f_farad"] / 1e-12,
        "ring_offset_khz": params["ring_offset_hz"] / 1e3,
        "eld_ns": params["eld_s"] / 1e-9,
        "eld_rise_ns": params["eld_rise_s"] / 1e-9,
        "eld_fall_ns": params["eld_fall_s"] / 1e-9,
        "noise_uvrms": params["noise_vrms"] / 1e-6,
    }
    for ring in ("p", "n"):
        vf = params[f"vf_{ring}"]
        for index, (v, f) in enumerate(zip(vf["v"], vf["f_hz"])):
            lines[f"vf_{ring}{index}_mv"] = v / 1e-3
            lines[f"vf_{ring}{index}_mhz"] = f / 1e6
        slope = (vf["f_hz"][-1] - vf["f_hz"][0]) / (vf["v"][-1] - vf["v"][0])
        lines[f"ks_{ring}_mhz_v"] = slope / 1e6
    for k in range(UNITS):
        lines[f"i_source{k}_na"] = params["i_source_a"][k] / 1e-9
        lines[f"i_sink{k}_na"] = params["i_sink_a"][k] / 1e-9
        lines[f"q_on{k}_fc"] = params["q_on_c"][k] / 1e-15
        lines[f"q_off{k}_fc"] = params["q_off_c"][k] / 1e-15
    for name, seconds in params.get("cpu_s", {}).items():
        lines[f"cpu_{name}_s"] = seconds
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        params = characterize(folder)
    except SimulationError as error:
        print(f"characterization failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures(params).items():
        print(f"{name} = {value:.6g}")
    (Path(folder) / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
