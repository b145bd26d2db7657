#!/usr/bin/env python3
"""Purtick loop bench: the whole transistor loop at one corner, closed around the co-simulated logic."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import design, measure, waveforms  # noqa: E402
from model.vcd import bus_record, read_vcd  # noqa: E402

COSIM_LIBRARY = ROOT / "build" / "cosim" / "purtick_cosim.so"

N_INTEGER = 18.0
N_FRACTIONAL = 16.38
FRAC_BITS = 20

# Timeline of a run, seconds
SWITCH_TIME = 200e-9             # open loop: first trim code until here, second after
OPEN_LOOP_END = 450e-9
MEASURE_SPAN = 120e-9            # frequency fit before each switch
CODE_SETTLE = 100e-9
PRESET_PHASE_ERROR = 1.5e-9      # feedback late by this much at loop closure
SETTLE_TIME = 1.0e-6             # closed loop before the judged window
JUDGED_WINDOW = 2e-6
FREQ_WINDOW = 1e-6
TRIM_CODES = (256, 768)
TRIM_DEFAULT = 16
BAND_SWEEP_START = 100e-9       # band 0 also holds the ring's start
BAND_SWEEP_STEP = 60e-9
# The co-simulated logic resets on an edge of rst_n, so it starts high and pulses low.
RESET_PULSE = [(0, 1), (5e-9, 0), (60e-9, 1)]
EDGE = 60e-12                    # bench source edges


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop bench: {name} is not set; run it through signoff")
    return value


class Corner:
    def __init__(self):
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.folder = Path(env("SIGNOFF_DIR"))
        self.name = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        # signoff refuses figures unless the netlist is read: check it has every block
        text = Path(self.netlist).read_text()
        for block in ("bias", "pfd", "cp", "vtoi", "bbpd", "dac", "ring", "divider", "tap", "outbuf"):
            if f".subckt {block} " not in text:
                raise SystemExit(f"loop bench: block {block} missing from {self.netlist}")


def bits(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in reversed(range(width))]


def pwl_levels(levels, vdd):
    """PWL text for a logic level held from 0 and changed at the given times: [(time, level), ...]."""
    points = [f"0 {vdd * levels[0][1]:.4g}"]
    for when, level in levels[1:]:
        before = points[-1].split()[1]
        points.append(f"{when:.6e} {before}")
        points.append(f"{when + EDGE:.6e} {vdd * level:.4g}")
    return "PWL(" + " ".join(points) + ")"


class Stimulus:
    """Logic levels of the bench, each a list of (time, level) with the first at t = 0."""

    def __init__(self):
        self.analog = {}      # inverted bits straight into purtick_analog's drivers
        self.logic = {}       # inputs of the co-simulated logic

    def analog_bus(self, name, width, schedule):
        for position, bit in enumerate(reversed(range(width))):
            levels = [(when, 1 - bits(value, width)[position]) for when, value in schedule]
            self.analog[f"{name}_n{bit}"] = levels

    def logic_bus(self, name, width, schedule):
        for position, bit in enumerate(reversed(range(width))):
            self.logic[f"{name}{bit}"] = [(when, bits(value, width)[position]) for when, value in schedule]


def cosim_lines(stimulus, vdd):
    """The co-simulated integ and mash111, their bridges and the bench sources of their inputs."""
    inputs = (["div_clk", "late", "rst_n", "closed", "freeze", "frac_en"]
              + [f"n_int{b}" for b in reversed(range(5))]
              + [f"frac{b}" for b in reversed(range(20))]
              + [f"preset{b}" for b in reversed(range(10))]
              + [f"ki{b}" for b in reversed(range(8))])
    outputs = [f"code{b}" for b in reversed(range(10))] + [f"ratio{b}" for b in reversed(range(5))] + ["gear_high"]
    lines = ["* co-simulated logic"]
    sources = []
    analog_in = []
    for name in inputs:
        if name in ("div_clk", "late"):
            analog_in.append(name)
            continue
        levels = stimulus.logic[name]
        if len(levels) == 1:
            analog_in.append("logic_one" if levels[0][1] else "logic_zero")
        else:
            sources.append(f"Vlogic_{name} src_{name} 0 {pwl_levels(levels, vdd)}")
            analog_in.append(f"src_{name}")
    lines.append(f"Vlogic_one logic_one 0 {vdd}")
    lines.append("Vlogic_zero logic_zero 0 0")
    lines += sources
    lines.append(f"Ainbridge [{' '.join(analog_in)}] [{' '.join('d_' + n for n in inputs)}] inbridge")
    lines.append(f".model inbridge adc_bridge(in_low={vdd * 0.5:.4g} in_high={vdd * 0.5:.4g} "
                 "rise_delay=1e-12 fall_delay=1e-12)")
    lines.append(f"Alogic [{' '.join('d_' + n for n in inputs)}] [{' '.join('d_' + n for n in outputs)}] logic")
    lines.append(f'.model logic d_cosim simulation="{COSIM_LIBRARY}" delay=200e-12')
    # the drivers invert, so the bridge presents each output bit inverted
    for name in outputs[:15]:
        lines.append(f"Ainv_{name} d_{name} d_{name}_n inverter")
    lines.append(".model inverter d_inverter(rise_delay=10e-12 fall_delay=10e-12)")
    bridged = [f"d_{name}_n" for name in outputs[:15]]
    analog_out = [f"code_n{b}" for b in reversed(range(10))] + [f"ratio_n{b}" for b in reversed(range(5))]
    lines.append(f"Aoutbridge [{' '.join(bridged)}] [{' '.join(analog_out)}] outbridge")
    lines.append(f".model outbridge dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
                 "t_rise=50e-12 t_fall=50e-12)")
    return lines


def ring_hold(vdd):
    """.ic lines that hold the oscillator core's ring during its operating point.

    Without uic the operating point settles the bias filter, vref and the V-to-I at their true
    values, and the ring starts at once when n1, held against its input, is released.
    """
    return [f".ic v(xoscillator.xring.n1)=0 v(xoscillator.xring.n2)={vdd} v(xoscillator.xring.n3)=0"]


def deck(corner, title, stimulus, reference, stop, record, vcd_nodes):
    vdd = corner.vdd
    lines = [f"* Purtick loop bench: {title}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'spice' / 'purtick_analog.spice'}",
             # A shunt of 1 TOhm on every node lets gmin stepping find the operating point of the
             # whole deck in seconds. The ring is not held: it starts from its operating point.
             ".options num_threads=1 method=trap rshunt=1e12",
             "",
             "* supply and reference",
             f"Vsupply vdd 0 {vdd}",
             reference,
             "Rref ref_src ref_clk 100",
             "",
             "* the IP with its output load",
             "Xtop vdd 0 ref_clk",
             "+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0",
             "+ ratio_n4 ratio_n3 ratio_n2 ratio_n1 ratio_n0",
             "+ trim_n4 trim_n3 trim_n2 trim_n1 trim_n0",
             "+ band_n3 band_n2 band_n1 band_n0",
             "+ pfd_en_n en_n div_clk late tap_clk clk_out purtick_analog",
             "Cload clk_out 0 200f",
             "",
             "* bench stand-ins for the sequencer's outputs"]
    for node, levels in stimulus.analog.items():
        lines.append(f"V{node} {node} 0 {pwl_levels(levels, vdd)}")
    lines += [""] + cosim_lines(stimulus, vdd)
    lines += ["",
              ".control",
              "set num_threads=1",
              "set xtrtol=7",
              f"tran 20p {stop:.6e} 0 20p",
              f"wrdata {title}.dat {' '.join(record)}",
              f"eprvcd {' '.join(vcd_nodes)} > {title}.vcd",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(corner, title, text, record):
    path = corner.folder / f"{title}.sp"
    path.write_text(text)
    log = corner.folder / f"{title}.log"
    start = time.time()
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=corner.folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    print(f"cpu {title}: {usage.ru_utime:.0f} s, {time.time() - start:.0f} s wall")
    if os.waitstatus_to_exitcode(status) != 0 or not (corner.folder / f"{title}.dat").exists():
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise SystemExit(f"loop bench: ngspice failed on {title}\n{tail}")
    return waveforms.read_wrdata(corner.folder / f"{title}.dat", names=record)


def rising_edges(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def fitted_frequency(edges, t_from, t_to, least=20):
    chosen = edges[(edges >= t_from) & (edges <= t_to)]
    if len(chosen) < least:
        raise SystemExit(f"loop bench: only {len(chosen)} VCO edges between {t_from:.3g} and {t_to:.3g} s")
    slope, _ = np.polyfit(chosen - chosen[0], np.arange(len(chosen)), 1)
    return slope


def base_stimulus(band, n_int, trim_schedule, preset_schedule):
    stimulus = Stimulus()
    stimulus.analog_bus("band", 4, [(0, band)])
    stimulus.analog_bus("trim", 5, trim_schedule)
    stimulus.analog["en_n"] = [(0, 0)]
    stimulus.logic_bus("n_int", 5, [(0, n_int)])
    stimulus.logic_bus("preset", 10, preset_schedule)
    stimulus.logic["rst_n"] = RESET_PULSE
    stimulus.logic["freeze"] = [(0, 0)]
    return stimulus


RECORD = ["v(xtop.vco)", "v(ref_clk)", "v(div_clk)", "i(vsupply)"]


def open_loop(corner, title, band, n_int):
    """The same deck with the pump off: ring frequency at the two trim codes."""
    stimulus = base_stimulus(band, n_int, [(0, TRIM_DEFAULT)],
                             [(0, TRIM_CODES[0]), (SWITCH_TIME, TRIM_CODES[1])])
    stimulus.analog["pfd_en_n"] = [(0, 1)]
    stimulus.logic["closed"] = [(0, 0)]
    stimulus.logic["frac_en"] = [(0, 0)]
    stimulus.logic_bus("frac", 20, [(0, 0)])
    stimulus.logic_bus("ki", 8, [(0, 0)])
    reference = "Vref ref_src 0 0"
    data = run_ngspice(corner, title, deck(corner, title, stimulus, reference, OPEN_LOOP_END,
                                           RECORD, ["d_gear_high"]), RECORD)
    vco = rising_edges(data, "v(xtop.vco)", corner.vdd)
    div = rising_edges(data, "v(div_clk)", corner.vdd)
    first = fitted_frequency(vco, SWITCH_TIME - MEASURE_SPAN, SWITCH_TIME)
    code_edge = div[div > SWITCH_TIME][0]
    second = fitted_frequency(vco, code_edge + CODE_SETTLE, OPEN_LOOP_END)
    return first, second, div


def closed_loop(corner, title, band, n_ratio, trim, ki, preset, open_div, f_first):
    n_int = int(np.floor(n_ratio + 1e-9))
    frac = int(round((n_ratio - n_int) * (1 << FRAC_BITS)))
    f_target = n_ratio * design.F_REF

    # Predict the divider edges after the preset takes over, and place the
    # first reference edge PRESET_PHASE_ERROR ahead of one of them.
    code_edge = open_div[open_div > SWITCH_TIME][0]
    period = n_int / f_target
    predicted = code_edge + period * np.arange(1, 40)
    target_edge = predicted[predicted > code_edge + 80e-9][0]
    first_reference = target_edge - PRESET_PHASE_ERROR
    closure = first_reference - 5e-9
    stop = closure + SETTLE_TIME + JUDGED_WINDOW

    stimulus = base_stimulus(band, n_int, [(0, TRIM_DEFAULT), (SWITCH_TIME, trim)],
                             [(0, TRIM_CODES[0]), (SWITCH_TIME, preset)])
    stimulus.analog["pfd_en_n"] = [(0, 1), (closure, 0)]
    stimulus.logic["closed"] = [(0, 0), (closure, 1)]
    stimulus.logic["frac_en"] = [(0, 0), (closure, 1)] if frac else [(0, 0)]
    stimulus.logic_bus("frac", 20, [(0, frac)])
    stimulus.logic_bus("ki", 8, [(0, ki)])
    half = design.T_REF / 2
    reference = (f"Vref ref_src 0 PULSE(0 {corner.vdd} {first_reference - EDGE / 2:.6e} "
                 f"{EDGE:.3e} {EDGE:.3e} {half - EDGE:.6e} {design.T_REF:.6e})")
    code_nodes = [f"d_code{b}" for b in reversed(range(10))]
    data = run_ngspice(corner, title, deck(corner, title, stimulus, reference, stop, RECORD,
                                           code_nodes + ["d_gear_high"]), RECORD)
    signals = read_vcd(corner.folder / f"{title}.vcd")

    vco = rising_edges(data, "v(xtop.vco)", corner.vdd)
    ref = rising_edges(data, "v(ref_clk)", corner.vdd)
    div = rising_edges(data, "v(div_clk)", corner.vdd)
    code_times, codes = bus_record(signals, code_nodes)
    judged = stop - JUDGED_WINDOW

    centres, errors = measure.frequency_error_ppm(vco, f_target, FREQ_WINDOW, design.T_REF, closure, stop)
    judged_errors = errors[centres - FREQ_WINDOW / 2 >= judged - 1e-12]
    lock_time = measure.lock_time(centres, errors, FREQ_WINDOW) - closure
    initial = div[div > first_reference - design.T_REF / 2][0] - ref[ref > first_reference - EDGE][0]
    phase = measure.mean_phase_error(ref, div, judged, stop)
    drift = measure.code_drift(code_times, codes, judged, stop)

    gear = signals["d_gear_high"]
    figures = {
        "freq_error_ppm": measure.largest_magnitude(judged_errors),
        "phase_error_ps": abs(phase) * 1e12,
        "phase_error_signed_ps": phase * 1e12,
        "initial_phase_error_ps": initial * 1e12,
        "code_drift_lsb": abs(drift),
        "lock_us": lock_time * 1e6,
        "final_code": codes[-1],
        "gear_low_us": (gear[0][gear[1] == 0][-1] - closure) * 1e6 if np.any(gear[1] == 0) else -1,
    }
    window = (data["time"] >= stop - FREQ_WINDOW)
    current = -np.trapezoid(data["i(vsupply)"][window], data["time"][window]) / FREQ_WINDOW
    figures["power_mw"] = current * corner.vdd * 1e3
    np.savez_compressed(corner.folder / f"{title}_trace.npz", centres=centres, errors=errors,
                        code_times=code_times, codes=codes, closure=closure)
    return figures


def nearest_band(corner):
    """Every band at mid code on the oscillator core alone, with the divider's load in its place."""
    vdd = corner.vdd
    stimulus = Stimulus()
    starts = [0] + [BAND_SWEEP_START + band * BAND_SWEEP_STEP for band in range(1, 16)]
    stimulus.analog_bus("band", 4, list(zip(starts, range(16))))
    stimulus.analog_bus("code", 10, [(0, 512)])
    stimulus.analog["en_n"] = [(0, 0)]
    stop = BAND_SWEEP_START + 16 * BAND_SWEEP_STEP
    lines = ["* Purtick loop bench: band_sweep",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT / 'spice' / 'purtick_analog.spice'}",
             ".options num_threads=1 method=trap",
             f"Vsupply vdd 0 {vdd}",
             "Xoscillator vdd 0",
             "+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0",
             "+ band_n3 band_n2 band_n1 band_n0 en_n vp ib_cp en vco purtick_oscillator",
             "* pump reference load, as the pump's diode-connected PMOS presents it",
             "Xpump_load ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
             "* input of the divider's first cell, the tap and the output buffer",
             "Xload_p vco_load vco vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58",
             "Xload_n vco_load vco 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58",
             "Cw_vco vco 0 12f"]
    for node, levels in stimulus.analog.items():
        lines.append(f"V{node} {node} 0 {pwl_levels(levels, vdd)}")
    lines += ring_hold(vdd)
    lines += [".control", "set num_threads=1", f"tran 20p {stop:.6e} 0 20p",
              "wrdata band_sweep.dat v(vco)", "quit", ".endc", ".end"]
    data = run_ngspice(corner, "band_sweep", "\n".join(lines) + "\n", ["v(vco)"])
    vco = rising_edges(data, "v(vco)", vdd)
    ends = [BAND_SWEEP_START + (band + 1) * BAND_SWEEP_STEP for band in range(16)]
    return [fitted_frequency(vco, end - BAND_SWEEP_STEP / 2, end, least=8) for end in ends]


def judge_target(corner, label, n_ratio, table):
    f_target = n_ratio * design.F_REF
    band = int(np.argmin([abs(f - f_target) for f in table]))
    f_first, f_second, open_div = open_loop(corner, f"{label}_open", band, int(np.floor(n_ratio + 1e-9)))
    k_dac = design.dac_gain(f_first, f_second, *TRIM_CODES)
    preset = int(round(design.preset_code(f_target, f_first, TRIM_CODES[0], k_dac)))
    if not 64 <= preset <= 959:
        raise SystemExit(f"loop bench: {label} preset code {preset} outside 64...959 in band {band}")
    trim = int(round(design.pump_trim(n_ratio, k_dac)))
    ki = int(round(design.integral_step(n_ratio, k_dac)))
    if not design.TRIM_MIN <= trim <= design.TRIM_MAX or not 1 <= ki <= 255:
        raise SystemExit(f"loop bench: {label} trim {trim} or k_I {ki} out of range (K_dac {k_dac:.4g} Hz/LSB)")
    print(f"{label}: band {band}, K_dac {k_dac / 1e6:.4f} MHz/LSB, preset {preset}, trim {trim}, k_I {ki}")
    figures = closed_loop(corner, f"{label}_closed", band, n_ratio, trim, ki, preset, open_div, f_first)
    figures.update({"band": band, "kdac_mhz_per_lsb": k_dac / 1e6, "preset_code": preset,
                    "cp_trim": trim, "ki": ki})
    return figures


def main():
    corner = Corner()
    table = nearest_band(corner)
    for band, frequency in enumerate(table):
        print(f"band {band:2d} at mid code: {frequency / 1e9:.4f} GHz")

    cases = [("int", N_INTEGER)]
    if corner.name == "tt":
        cases.append(("frac", N_FRACTIONAL))
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        results = dict(zip([label for label, _ in cases],
                           pool.map(lambda case: judge_target(corner, case[0], case[1], table), cases)))

    for label, figures in results.items():
        for name, value in figures.items():
            if name == "power_mw" and label != "int":
                continue
            key = name if name == "power_mw" else f"{label}_{name}"
            if name == "phase_error_ps" and figures["code_drift_lsb"] >= 1:
                print(f"{label} phase error void: the accumulator moved {figures['code_drift_lsb']:.2f} LSB")
                continue
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
