"""Decks of the phase-noise estimate: the loaded ring with charge kicks, the ring frozen at points
of its cycle for .noise, the reference buffer at its trip point and the idle charge pump."""

import json
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from obeliq import measure, spice  # noqa: E402
from obeliq import noise as phase_noise  # noqa: E402
from fll import SHUNTS  # noqa: E402

import osc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BAND = (100e3, 100e6)
RING_NODES = ("ip", "in", "qp", "qn")
KICK_NODES = ("ip", "tail")
SETTLE = 6e-9
FIT_FROM = 4e-9
KICKS = 32
POINTS = 24
KICK_SPACING = 5
KICK_WIDTH = 2e-12
KICK_SHARE = 0.015
STEP = 1e-12
FREQUENCIES = "dec 5 1k 10g"
OPEN_HENRY = 1e6
SHORT_HENRY = 1e-12
SHORT_FARAD = 1.0

# the .noise runs use the default solver, because KLU breaks .noise on this machine
NOISE_OPTIONS = ".option klu=0\n"


def ring_body(band, vctrl, supply="vdd vdd 0 {vdd}"):
    """The ring with the loads of the osc bench (samplers, dividers, output buffers into BUFx4 and 5 fF)."""
    loads = "".join(f"xl{net} vss vdd {net} {net}l BUFx4_ASAP7_75t_R\ncl{net} {net} vss 5f\n"
                    for net in ("oip", "oin", "oqp", "oqn"))
    bits = "".join(f"vb{bit} b{bit}s 0 {{{(band >> bit) & 1}*vdd}}\nrb{bit} b{bit}s b{bit} 1k\n"
                   for bit in range(4))
    body = f"""
{supply}
vss vss 0 0
xring ip in qp qn vctrl b0 b1 b2 b3 en vdd vss vco
ren vdd en 1k
{bits}rc vcs vctrl 1k
vc vcs 0 {vctrl:.6f}
{osc.LOADED}{loads}"""
    return body, loads


def kick_pwl(times, charge, width=KICK_WIDTH):
    """Triangular current pulses of the given charge starting at each time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for start in times:
        points.append(f"{start:.5e} 0 {start + width / 2:.5e} {peak:.5e} {start + width:.5e} 0")
    return " ".join(points)


def kick_deck(folder, band, vctrl, kicks, charges, stop, gear=False):
    body, loads = ring_body(band, vctrl, supply="vdd vdd 0 pwl(0 0 100p {vdd})")
    sources = ""
    for node in KICK_NODES:
        times = [time for time, target in kicks if target == node]
        if times:
            net = "xring.tail" if node == "tail" else node
            sources += f"ikick_{node} vss {net} pwl({kick_pwl(times, charges[node])})\n"
    return ("ring with charge kicks\n" + spice.header() + (spice.GEAR if gear else "") + spice.netlist(folder, loads)
            + body + sources
            + "vclk clk 0 0\n.ic v(ip)=0.05 v(in)=0\n"
            + f".tran {STEP / 2:.3e} {stop:.5e} 0 {STEP:.3e} uic\n.control\nrun\n"
            + "wrdata kicks.txt v(ip) v(in) v(qp) v(qn) v(xring.tail)\n"
            + f"echo {spice.DONE}\n.endc\n.end\n")


def run_ring(folder, name, band, vctrl, kicks, charges, stop):
    # at ff the kicked ring stopped on its time step with the dividers' 3.5 kOhm loads, so a run that stops
    # runs again with gear; the fit's period and shifts come from one run and share its method
    spice.run_in_turn(folder, name, (False, True),
                      lambda gear: spice.run(kick_deck(folder, band, vctrl, kicks, charges, stop, gear), folder, name),
                      label=lambda gear: "gear" if gear else "trap", stops=spice.stopped_on_step)


def free_run(folder, band, vctrl, cycles=8, guess=250e-12):
    """One short unkicked run, whose last cycle gives the bias points."""
    folder = Path(folder)
    stop = SETTLE + cycles * guess
    run_ring(folder, "free", band, vctrl, [], {}, stop)
    return read_wave(folder / "kicks.txt")


def read_wave(path):
    time, (ip, inn, qp, qn, tail) = spice.wrdata(path)
    return dict(time=time, ip=ip, **{"in": inn}, qp=qp, qn=qn, tail=tail)


def kick_plan(first, period, count):
    """Kick times that step through the cycle, alternating between the kicked nodes.

    Each kick follows the last by KICK_SPACING cycles plus a fraction, so the
    kicks of one node sample the cycle at count evenly spread phases.
    """
    per_node = count // len(KICK_NODES)
    kicks = []
    for index in range(per_node * len(KICK_NODES)):
        node = KICK_NODES[index % len(KICK_NODES)]
        fraction = (index // len(KICK_NODES)) / per_node
        kicks.append((first + index * KICK_SPACING * period + fraction * period, node))
    return kicks


def run_kicks(folder, band, vctrl, period, charges, count):
    folder = Path(folder)
    kicks = kick_plan(SETTLE, period, count)
    stop = kicks[-1][0] + (KICK_SPACING + 1) * period
    run_ring(folder, "kicks", band, vctrl, kicks, charges, stop)
    return read_wave(folder / "kicks.txt"), kicks


def noise_deck(folder, band, vctrl, points, frequency, readback=False):
    """The ring held at each bias point, with the noise current into ip and into the tail.

    Every ring node is held at its point through an inductor: a short one
    shorts the node at the noise frequencies, a long one leaves it free. The
    kicked node is left free and the others are shorted, so each figure is
    the noise current that the devices on that node put into it. With
    readback, each held deck prints its operating point and inductors in
    place of its noise runs.
    """
    body, loads = ring_body(band, vctrl)
    holds = "".join(f"vh_{node} h_{node} 0 {{v_{node}}}\nlh_{node} h_{node} {node} {{l_{node}}}\n"
                    for node in RING_NODES)
    params = ".param " + " ".join(f"v_{node}=0.4 l_{node}={SHORT_HENRY}" for node in RING_NODES)
    params += f" c_tail={SHORT_FARAD}\n"
    control = []
    for index, point in enumerate(points):
        # alterparam takes one assignment a line and drops the rest of a longer line without a warning
        control += [f"alterparam v_{node}={point[node]:.6f}" for node in RING_NODES]
        for target in KICK_NODES:
            free = {node: OPEN_HENRY if node == target else SHORT_HENRY for node in RING_NODES}
            control.append(f"alterparam c_tail={SHORT_FARAD if target != 'tail' else 1e-21}")
            control += [f"alterparam l_{node}={free[node]:.3e}" for node in RING_NODES]
            control.append("reset")
            if readback:
                control += readback_lines(f"{index}_{target}")
                continue
            net = "xring.tail" if target == "tail" else target
            control.append(f"noise v({net}) iin_{target} {FREQUENCIES}")
            control.append("setplot previous")
            control.append(f"wrdata noise_{index}_{target}.txt inoise_spectrum")
            control.append(f"ac lin 1 {frequency:.5e} {frequency:.5e}")
            control.append(f"let admittance = 1 / v({net})")
            control.append(f"print imag(admittance) > admittance_{index}_{target}.txt")
    # rshunt lets the operating point converge past the shorted sampler dummies, whose
    # internal nodes are otherwise singular; its own noise is 1e-6 of the ring's
    return ("ring held at points of its cycle\n" + spice.header() + NOISE_OPTIONS + ".option rshunt=1e9\n"
            + spice.netlist(folder, loads) + params + body + holds
            + "vclk clk 0 0\n"
            + f"ctail xring.tail 0 {{c_tail}}\n"
            + "iin_ip 0 ip dc 0 ac 1\niin_tail 0 xring.tail dc 0 ac 1\n"
            + ".control\n" + "\n".join(control) + f"\necho {spice.DONE}\n.endc\n.end\n")


def readback_lines(label):
    """Control lines that print a held deck's node voltages and inductors as label_name = value."""
    lines = ["op"]
    for node in RING_NODES:
        lines += [f"let v_{label}_{node} = v({node})", f"print v_{label}_{node}",
                  f"let l_{label}_{node} = @lh_{node}[inductance]", f"print l_{label}_{node}"]
    return lines


def run_noise(folder, band, vctrl, points, frequency):
    """Per point and node: frequencies, noise current density (A^2/Hz) and capacitance (F)."""
    folder = Path(folder)
    spice.run(noise_deck(folder, band, vctrl, points, frequency), folder, "noise")
    results = []
    for index in range(len(points)):
        entry = {}
        for target in KICK_NODES:
            data = np.loadtxt(folder / f"noise_{index}_{target}.txt", ndmin=2)
            if data.shape[0] < 4 or data.shape[1] < 2:
                raise spice.SimulationError(f"noise_{index}_{target}.txt holds no spectrum")
            admittance = _printed(folder / f"admittance_{index}_{target}.txt")
            entry[target] = dict(frequency=data[:, 0], density=data[:, 1] ** 2,
                                 capacitance=admittance / (2 * np.pi * frequency))
        results.append(entry)
    return results


def _printed(path):
    text = Path(path).read_text()
    values = [float(match) for match in re.findall(r"=\s*([-+0-9.eE]+)", text)]
    if not values:
        raise spice.SimulationError(f"{path} holds no value")
    return values[-1]


def cycle_points(wave, crossings, period, count):
    """Node voltages at count evenly spread phases of the last whole cycle of the wave."""
    start = crossings[-2]
    phases = 2 * np.pi * np.arange(count) / count
    times = start + phases / (2 * np.pi) * period
    points = [{node: float(np.interp(time, wave["time"], wave[node])) for node in RING_NODES + ("tail",)}
              for time in times]
    return phases, points


def refbuf_jitter(folder, source_edge=83e-12):
    """rms jitter of one refbuf edge (s): output noise at the trip point over the output slope there.

    The buffer is held at the input level that puts its output at half the
    supply, with the loads of the pump bench, and its slope is taken from one
    rising edge of a 50 ps (20-80%) source edge. The source resistor is
    noiseless, because the reference's own noise is left out.
    """
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    circuit = f"""
vdd vdd 0 {vdd}
rsrc src in 200 noisy=0
xbuf in out vdd 0 refbuf
cload out 0 4f
xload vss vdd out vdd vdd vdd qn DFFASRHQNx1_ASAP7_75t_R
vss vss 0 0
"""
    head = spice.header() + NOISE_OPTIONS + spice.netlist(folder, circuit)
    # the flip-flop load is left out of the dc runs, because its operating point does not
    # converge at every corner with the clock held; its input is under 1 fF against the 4 fF load
    quiet = circuit.replace("xload vss vdd out vdd vdd vdd qn DFFASRHQNx1_ASAP7_75t_R\n", "")
    figures = spice.run("refbuf trip point\n" + head + quiet + f"vin src 0 {vdd / 2}\n"
                        + f".control\ndc vin 0 {vdd} 2m\nmeas dc trip find v(in) when v(out)={vdd / 2}\n"
                        + f"print trip\necho {spice.DONE}\n.endc\n.end\n", folder, "trip")
    if "trip" not in figures:
        raise spice.SimulationError("the refbuf trip point was not measured")
    source = f"vin src 0 pulse(0 {vdd} 50p {source_edge:.4e} {source_edge:.4e} 1n 2n)\n"
    # the edge run also leaves the flip-flop out, because it does not converge at ff -40 C;
    # 1 fF more on the load stands for its input
    edge_load = quiet.replace("cload out 0 4f", "cload out 0 5f")
    spice.run("refbuf edge\n" + head + edge_load + source + f".tran 0.5p {0.15e-9 + 2 * source_edge:.4e} 0 0.5p\n"
              + f".control\nrun\nwrdata edge.txt v(out)\necho {spice.DONE}\n.endc\n.end\n", folder, "edge")
    time, (out,) = spice.wrdata(folder / "edge.txt")
    crossing = measure.edges(time, out, vdd / 2, "rise")
    if crossing.size == 0:
        raise spice.SimulationError("the refbuf output never crosses half the supply")
    slope = float(np.max(np.abs(np.gradient(out, time)[np.abs(time - crossing[0]) < 5e-12])))
    figures = spice.run("refbuf noise at its trip point\n" + head + quiet
                        + f"vin src 0 dc {figures['trip']:.6f} ac 1\n"
                        + f".nodeset v(in)={figures['trip']:.6f} v(xbuf.mid)={vdd / 2} v(out)={vdd / 2}\n"
                        + ".control\nnoise v(out) vin dec 10 1meg 1t\n"
                        + f"print onoise_total\necho {spice.DONE}\n.endc\n.end\n", folder, "noise")
    if "onoise_total" not in figures:
        raise spice.SimulationError("the refbuf output noise was not printed")
    return figures["onoise_total"] / slope, figures["onoise_total"], slope


def pump_noise(folder, vctrl):
    """Noise current (A^2/Hz) of the idle charge pump into vctrl and C1, armed in the locked zone.

    Both outputs are held at vctrl through noiseless resistors and the
    bias unit comes from a noiseless resistor, so the figure is the pump's own.
    """
    folder = Path(folder)
    vdd = spice.corner_value("vdd")
    circuit = f"""
vdd vdd 0 {vdd}
vss vss 0 0
vup up 0 0
vdn dn 0 0
ven en 0 {vdd}
vdz dz 0 {vdd}
xcp up dn en dz en 0 0 en en en en out boost upq dnq vdd 0 bn cp
vhold hold 0 {vctrl:.5f}
rout out hold 1k noisy=0
rboost boost hold 1k noisy=0
cupq upq 0 1f
cdnq dnq 0 1f
rbn vdd bn {{(vdd - 0.3) / 10u}} noisy=0
nbn bn bn 0 0 nmos_lvt nfin=4
iin_out 0 out dc 0 ac 1
iin_boost 0 boost dc 0 ac 1
"""
    control = []
    for node in ("out", "boost"):
        control += [f"noise v({node}) iin_{node} {FREQUENCIES}", "setplot previous",
                    f"wrdata pump_{node}.txt inoise_spectrum"]
    # the zone replicas' flip-flops leave stack nodes that only gate tunnelling drives at -40 C, and the
    # operating point needs the pump bench's static shunt there
    spice.run("idle charge pump noise\n" + spice.header() + NOISE_OPTIONS + f".option rshunt={SHUNTS[0][0]:g}\n"
              + spice.netlist(folder, circuit)
              + circuit + ".control\n" + "\n".join(control) + f"\necho {spice.DONE}\n.endc\n.end\n",
              folder, "pump")
    spectra = []
    for node in ("out", "boost"):
        data = np.loadtxt(folder / f"pump_{node}.txt", ndmin=2)
        if data.shape[0] < 4 or data.shape[1] < 2:
            raise spice.SimulationError(f"pump_{node}.txt holds no spectrum")
        spectra.append((data[:, 0], data[:, 1] ** 2))
    return spectra[0][0], spectra[0][1] + spectra[1][1]


def rising(wave, after=FIT_FROM):
    crossings = measure.edges(wave["time"], wave["ip"] - wave["in"], 0.0, "rise")
    crossings = crossings[crossings > after]
    if crossings.size < 4:
        raise spice.SimulationError("the ring does not oscillate")
    return crossings


def ring_estimate(folder, band, vctrl, offsets, target=None, kvco=None, log=print):
    """L(f) of the loaded ring at band and vctrl, by node kind, with its ISF and noise figures.

    The four ring nodes are alike but for their phase (ip and in half a cycle
    apart, q a quarter cycle from i), so ip is kicked and measured and its
    term counted four times. The tail node is shared and counted once. Every
    Gamma is referred to q_max of a ring node.
    """
    folder = Path(folder)
    start = clock.time()
    wave = free_run(folder / "free", band, vctrl)
    crossings = rising(wave)
    period = float(np.mean(np.diff(crossings)))
    if target and kvco and abs(target * period - 1) > 0.005:
        log(f"ring runs at {1 / period / 1e9:.4f} GHz at vctrl {vctrl:.4f} V, moved by one step of K_VCO")
        vctrl += (target - 1 / period) / kvco
        wave = free_run(folder / "free", band, vctrl)
        crossings = rising(wave)
        period = float(np.mean(np.diff(crossings)))
    phases, points = cycle_points(wave, crossings, period, POINTS)
    held = run_noise(folder / "held", band, vctrl, points, 1 / period)
    last = wave["time"] > crossings[-2]
    swing = float(wave["ip"][last].max() - wave["ip"][last].min())
    capacitance = float(np.mean([entry["ip"]["capacitance"] for entry in held]))
    q_max = capacitance * swing
    charges = {node: KICK_SHARE * q_max for node in KICK_NODES}
    log(f"ring: band {band}, vctrl {vctrl:.4f} V, {1 / period / 1e9:.4f} GHz, ip swing {swing * 1e3:.0f} mV "
        f"peak to peak, {capacitance * 1e15:.1f} fF at ip, q_max {q_max * 1e15:.2f} fC, kicks of "
        f"{KICK_SHARE * 100:.1f}% of q_max")

    kicked, kicks = run_kicks(folder / "kicks", band, vctrl, period, charges, KICKS)
    crossings = rising(kicked)
    times = np.array([time for time, _ in kicks])
    fitted_period, shifts = phase_noise.crossing_fit(crossings, times)
    result = dict(period=fitted_period, vctrl=vctrl, q_max=q_max, swing=swing, capacitance=capacitance, phases=phases,
                  nodes={}, spectra={})
    for node, count in (("ip", 4), ("tail", 1)):
        chosen = np.array([target == node for _, target in kicks])
        kick_phase = phase_noise.kick_phases(crossings, times[chosen], fitted_period)
        samples = phase_noise.isf_samples(shifts[chosen], fitted_period, charges[node], q_max)
        isf = phase_noise.Isf(kick_phase, samples)
        residual = float(np.sqrt(np.mean((isf(kick_phase) - samples) ** 2)))
        gamma = isf(phases)
        white, flicker = zip(*(phase_noise.flicker_fit(entry[node]["frequency"], entry[node]["density"])
                               for entry in held))
        white, flicker = np.array(white), np.array(flicker)
        spectrum = phase_noise.oscillator_noise(gamma, white, flicker, q_max, offsets, nodes=count)
        corner = phase_noise.flicker_corner(gamma, white, flicker)
        result["nodes"][node] = dict(isf=isf, samples=(kick_phase, samples), residual=residual, white=white,
                                     flicker=flicker, corner=corner)
        result["spectra"][node] = spectrum
        log(f"ring node {node} (x{count}): Gamma_rms {isf.rms:.3f}, Gamma_dc {isf.dc:+.3f}, fit residual "
            f"{residual:.3f}, white noise {white.min():.3g} to {white.max():.3g} A^2/Hz, 1/f^3 corner "
            f"{corner / 1e3:.0f} kHz")
    log(f"ring noise estimate took {clock.time() - start:.0f} s")
    return result


def hold_capacitance():
    """One hold capacitor of the sampler (F) at the corner, read from its subcircuit."""
    text = (ROOT / "circuits/sampler.sp").read_text()
    match = re.search(r"^c\S*\s+hp\s+vss\s+\{([0-9.]+)f\*cfactor\}", text, re.I | re.M)
    if match is None:
        raise spice.SimulationError("no hold capacitor on hp in circuits/sampler.sp")
    return float(match.group(1)) * 1e-15 * spice.corner_value("cfactor")


def device_noise(folder, band, vctrl, f_out, kvco, log=print):
    """The transistor runs of the estimate: the ring's L(f) by node kind, one refbuf edge's jitter and the
    idle pump's noise current, with the ring at band and vctrl and moved to f_out."""
    folder = Path(folder)
    start = clock.time()
    offsets = phase_noise.log_grid(BAND[0], BAND[1], 121)
    ring = ring_estimate(folder / "ring", band, vctrl, offsets, target=f_out, kvco=kvco, log=log)
    sigma, v_noise, slope = refbuf_jitter(folder / "refbuf")
    log(f"refbuf: {v_noise * 1e3:.1f} mV rms at its trip point over {slope / 1e9:.1f} mV/ps, "
        f"{sigma * 1e15:.0f} fs an edge")
    frequency, current = pump_noise(folder / "pump", ring["vctrl"])
    return dict(offsets=offsets, ring=ring, refbuf_sigma=sigma, pump=(frequency, current), start=start)


def estimate(folder, params, band, vctrl, log=print, devices=None):
    """Output phase noise and jitter at params.n with the ring at band and vctrl, by source.

    devices, from device_noise at the same point, saves its runs.
    """
    from model import noise as loop_noise

    folder = Path(folder)
    f_out, f_ref = params.f_out, params.f_ref_hz
    temperature = spice.corner_value("temp")
    if devices is None:
        devices = device_noise(folder, band, vctrl, f_out, params.kvco_hz_per_v, log=log)
    offsets, ring, sigma, start = devices["offsets"], devices["ring"], devices["refbuf_sigma"], devices["start"]
    frequency, current = devices["pump"]
    hold = hold_capacitance()
    inputs = {
        "sampler kT/C": loop_noise.sampler_ktc(hold, params.kpd_v, temperature, f_ref, offsets),
        "gm stage": loop_noise.gm_thermal(params.gm_s, params.tp_s, params.kpd_v, temperature, f_ref, offsets),
        "refbuf": loop_noise.edge_jitter(sigma, f_out, f_ref, offsets),
        "charge pump": loop_noise.filter_current(frequency, current, params.charge_gain, offsets),
    }
    shaped, total = loop_noise.output(params, offsets, {"ring nodes": ring["spectra"]["ip"],
                                                        "ring tail": ring["spectra"]["tail"]}, inputs)
    jitters = {name: phase_noise.jitter(offsets, spectrum, f_out) for name, spectrum in shaped.items()}
    jitter = phase_noise.jitter(offsets, total, f_out)
    at_1mhz = float(np.interp(6.0, np.log10(offsets), phase_noise.dbc(total)))
    free_1mhz = float(np.interp(6.0, np.log10(offsets), phase_noise.dbc(ring["spectra"]["ip"]
                                                                          + ring["spectra"]["tail"])))
    log(f"free-running ring {free_1mhz:.1f} dBc/Hz at 1 MHz; sampler hold {hold * 1e15:.2f} fF, "
        f"detector {params.kpd_v * 1e3:.0f} mV/rad, gm {params.gm_s * 1e6:.1f} uS over {params.tp_s * 1e12:.0f} ps")
    for name, spectrum in shaped.items():
        log(f"jitter source {name}: {jitters[name] * 1e15:.0f} fs rms, "
            f"{np.interp(6.0, np.log10(offsets), phase_noise.dbc(spectrum)):.1f} dBc/Hz at 1 MHz")
    log(f"phase noise at 1 MHz {at_1mhz:.1f} dBc/Hz, integrated jitter {jitter * 1e12:.3f} ps rms from "
        f"{BAND[0] / 1e3:.0f} kHz to {BAND[1] / 1e6:.0f} MHz at {f_out / 1e9:.1f} GHz")
    log("the jitter is an estimate: ngspice has no periodic noise analysis, the kit's model cards leave "
        "the noise parameters at BSIM-CMG defaults, and the reference's own noise is left out")
    log(f"noise estimate took {clock.time() - start:.0f} s")
    record = dict(generator="benches/noise.py", corner=spice.corner_name(), f_out_hz=f_out,
                  jitter_ps=jitter * 1e12, offsets_hz=list(offsets),
                  free_ring=list(ring["spectra"]["ip"] + ring["spectra"]["tail"]),
                  sources={name: list(spectrum) for name, spectrum in shaped.items()}, total=list(total))
    (folder / "spectra.json").write_text(json.dumps(record))
    return dict(jitter_ps=jitter * 1e12, l_1mhz_dbc=at_1mhz, offsets=offsets, shaped=shaped, total=total,
                jitters=jitters, ring=ring)
