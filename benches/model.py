"""Model bench"""

import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from monlvs import model as m  # noqa: E402
from monlvs.link import settled_swing  # noqa: E402
from monlvs.waveform import MeasurementError, read_waveform  # noqa: E402

DECKS = ROOT / "benches" / "model"
OSDI = [ROOT / "build" / "model" / "slvs_tx.osdi", ROOT / "build" / "model" / "slvs_rx.osdi"]
UI = m.UI
FREQUENCY = 500e6
PAD = 0.5e-12

# transmitter block: TXD high, then low with a common-mode current, then toggling
TX_HIGH = 15e-9
TX_LOW = 15e-9
TX_TOGGLES = 8
TX_INJECT = (24e-9, 28.5e-9)
INJECT = 100e-6
EDGE_WINDOW = np.arange(-0.3e-9, 1.2e-9, 10e-12)

# receiver block: four edges of each group, as (name, bridge current, edge time)
RX_GROUPS = [("fast", 2e-3, 100e-12), ("slow", 2e-3, 800e-12), ("small", 0.6e-3, 100e-12)]
RX_SPACING = 6.25e-9
RX_SWEEP = (-1e-3, 1e-3, 2e-6)

# link: PRBS7 at 320 Mb/s, the first bits left out while the channel settles
LINK_START = 5e-9
LINK_BITS = 168
LINK_SKIP = 8

# model values that no block run sets
FIXED_TX = {"vsmooth": 0.05}
FIXED_RX = {"cctap": 2e-12, "gain_stage": 100.0, "gain": 50.0, "rout": 400.0}

# settled level at the receiver pins, the specification's amplitude window
SWING = (150.0, 250.0)
DESIGN_CURRENT = 2e-3

# DRV settings whose bridge current a run of their own gives; DRV 2 comes from the block run
DRIVE_SETTINGS = (0, 1, 3)

# records: streams and rates, and channel lengths in sections of 1.5 cm
RECORD_STREAMS = [("PRBS7, 20 periods", "prbs7", 20 * 127), ("PRBS15", "prbs15", 32767)]
RECORD_RATES = [320e6, 640e6]
RECORD_SECTIONS = [5, 10, 15, 20, 25, 30]
RECORD_SECTION_CM = 1.5
RECORD_LENGTH_BITS = 4 * 127


def log(message):
    m.log(message)


class Corner:
    def __init__(self, name, vdd, folder, header, netlist="", environment=None):
        self.name = name
        self.vdd = vdd
        self.folder = Path(folder)
        self.environment = environment
        self.values = {"header": header, "netlist": netlist, "root": ROOT,
                       "pdk_root": os.environ.get("PDK_ROOT", "/opt/pdk"), "vdd": vdd, "drive": 2, "emphasis": 0}

    def run(self, deck, name, **values):
        began = time.time()
        text = m.run_spice(DECKS / deck, self.folder, name, self.values | values,
                           environment=self.environment)
        log(f"{name} ran in {time.time() - began:.1f} s")
        return text

    def waveform(self, name, required):
        return read_waveform(self.folder / name, required=required)


def spice_parameters(values):
    return " ".join(f"{name}={value:.6g}" for name, value in values.items())


# Transmitter

def transmitter_parameters(corner):
    bits = [1] * round(TX_HIGH / UI) + [0] * round(TX_LOW / UI) + [1, 0] * (TX_TOGGLES // 2)
    points = m.pwl_points(bits, UI, 0.0, corner.vdd)
    stop = len(bits) * UI
    high_end = round(TX_HIGH / UI) * UI
    toggles = high_end + round(TX_LOW / UI) * UI
    on, off = TX_INJECT
    text = corner.run("tx_block.sp", "tx_block", txd=m.pwl_text(points), stop=stop,
                      inject_on=on, inject_ramp=on + 100e-12, inject_off=off,
                      inject_fall=off + 100e-12, inject=INJECT, frequency=FREQUENCY,
                      waveforms="tx_block.txt")
    admittance = m.echoed(text, ["tx_conductance", "tx_susceptance"], "tx_block.log")
    wave = corner.waveform("tx_block.txt", ["txd", "txp", "txn"])
    vod = wave["txp"] - wave["txn"]

    # Read levels, edges and delay
    settle = 2e-9
    levels = m.transmitter_levels(wave.time, wave["txp"], wave["txn"],
                                  (high_end - settle, high_end), (on - settle, on),
                                  (off - settle, off), INJECT)
    edges = m.edge_times(wave.time, vod, levels["vod_low"], levels["vod_high"], toggles, stop)
    rise, fall = m.delays(wave.time, wave["txd"], corner.vdd / 2, vod, 0.0, toggles, stop, 2e-9)
    cout = 2 * m.capacitance(admittance["tx_susceptance"], FREQUENCY) - PAD
    if not cout > 0:
        raise MeasurementError(f"tx_block: an output capacitance of {cout:.4g} F is not positive")
    parameters = {"current2": levels["current"], "vcm": levels["vcm"], "rcm": levels["rcm"], "cout": cout}
    figures = {"edge": float(np.mean(edges)), "delay": float(np.mean(np.concatenate((rise, fall))))}
    log(f"transmitter {levels['current'] * 1e3:.4g} mA, common mode {levels['vcm']:.4g} V"
        f" through {levels['rcm']:.4g} ohm, {cout * 1e15:.4g} fF a pin at {FREQUENCY / 1e6:.0f} MHz,"
        f" edge {figures['edge'] * 1e12:.4g} ps, delay {figures['delay'] * 1e12:.4g} ps")

    # Fit the poles to the waveform at the pins, aligned on the zero crossings
    txd = m.pwl_text(list(zip(wave.time, wave["txd"])))
    zeros = m.crossings(wave.time, vod, 0.0)
    zeros = zeros[zeros > toggles]
    grid = np.concatenate([zero + EDGE_WINDOW for zero in zeros])
    target = np.interp(grid, wave.time, vod)

    # The pins' own RC sets most of the edge, so the poles may shrink towards nothing; keep 2 ps.
    def shaped(x):
        return {"tau_edge": 2e-12 + math.exp(x[0])}

    def mismatch(x):
        values = parameters | FIXED_TX | shaped(x)
        corner.run("tx_model.sp", "tx_model", txd=txd, stop=stop,
                   tx_parameters=spice_parameters(values), waveforms="tx_model.txt")
        model = corner.waveform("tx_model.txt", ["txd", "txp", "txn"])
        model_vod = model["txp"] - model["txn"]
        found = m.crossings(model.time, model_vod, 0.0)
        found = found[found > toggles]
        if found.size != zeros.size:
            raise MeasurementError(f"tx_model: {found.size} zero crossings against {zeros.size}")
        shift = float(np.mean(zeros - found))
        return (np.interp(grid - shift, model.time, model_vod) - target) * 1e3

    fitted, residual = m.least_squares(mismatch, [math.log(figures["edge"] / 4)])
    parameters |= shaped(fitted)
    figures["fit_rms"] = float(np.sqrt(np.mean(residual ** 2))) * 1e-3
    log(f"transmitter edge fitted with two poles of {parameters['tau_edge'] * 1e12:.4g} ps,"
        f" {figures['fit_rms'] * 1e3:.3g} mV rms off")
    return parameters | FIXED_TX, figures


def drive_currents(corner):
    """Bridge current at DRV 0, 1 and 3 from the levels into 100 ohm, TXD high and then low."""
    currents = {}
    stop = TX_HIGH + TX_LOW
    for drive in DRIVE_SETTINGS:
        name = f"tx_level_drv{drive}"
        corner.run("tx_level.sp", name, drive=drive, high_end=TX_HIGH, fall_end=TX_HIGH + 50e-12,
                   stop=stop, waveforms=f"{name}.txt")
        wave = corner.waveform(f"{name}.txt", ["txd", "txp", "txn"])
        settle = 2e-9
        vod = wave["txp"] - wave["txn"]
        vod_high = m.window_mean(wave.time, vod, TX_HIGH - settle, TX_HIGH)
        vod_low = m.window_mean(wave.time, vod, stop - settle, stop)
        if not vod_high > 0 > vod_low:
            raise MeasurementError(f"{name}: the pins do not follow TXD ({vod_high * 1e3:.4g} mV high,"
                                   f" {vod_low * 1e3:.4g} mV low)")
        currents[f"current{drive}"] = (vod_high - vod_low) / 2 / 100
        log(f"transmitter at DRV {drive}: {currents[f'current{drive}'] * 1e3:.4g} mA")
    return currents


# Receiver

def termination(corner):
    text = corner.run("term_block.sp", "term_block")
    values = m.echoed(text, ["term_forward", "term_reverse"], "term_block.log")
    rterm = (values["term_forward"] + values["term_reverse"]) / 2
    if not 10 < rterm < 1000:
        raise MeasurementError(f"term_block: a termination of {rterm:.4g} ohm is not plausible")
    log(f"termination {rterm:.4g} ohm")
    return rterm


def receiver_stimulus():
    """Bridge current with four edges in each group, and each group's window."""
    points = [(0.0, RX_GROUPS[0][1])]
    moment = 10e-9
    level = RX_GROUPS[0][1]
    windows = []
    for _, current, edge in RX_GROUPS:
        begin = moment - 1e-9
        for sign in (-1, 1, -1, 1):
            points += [(moment, level), (moment + edge, sign * current)]
            level = sign * current
            moment += RX_SPACING
        windows.append((begin, moment - 1e-9))
    points.append((moment, level))
    return points, moment, windows


def receiver_parameters(corner, rterm):
    points, stop, windows = receiver_stimulus()
    low, high, step = RX_SWEEP
    text = corner.run("rx_block.sp", "rx_block", drive=m.pwl_text(points), drive_dc=RX_GROUPS[0][1],
                      frequency=FREQUENCY, sweep_low=low, sweep_high=high, sweep_step=step,
                      sweep="rx_sweep.txt", stop=stop, waveforms="rx_block.txt")
    admittance = m.echoed(text, ["rx_conductance", "rx_susceptance"], "rx_block.log")

    # Take the offset from the DC sweep and the capacitance from the AC run
    sweep = m.read_table(corner.folder / "rx_sweep.txt", "i-sweep", ["rxp", "rxn", "rxd"])
    offset = m.single_crossing(sweep["rxp"] - sweep["rxn"], sweep["rxd"], corner.vdd / 2)
    cin = 2 * m.capacitance(admittance["rx_susceptance"], FREQUENCY)
    if not cin > 0:
        raise MeasurementError(f"rx_block: an input capacitance of {cin:.4g} F is not positive")

    # Measure delays from the pins
    wave = corner.waveform("rx_block.txt", ["rxp", "rxn", "rxd"])
    targets, edge = m.group_delays(wave, windows, corner.vdd)
    figures = {"delays": targets, "rxd_edge": edge}
    log(f"receiver offset {offset * 1e3:.4g} mV, {cin * 1e15:.4g} fF a pin, delays "
        + " ".join(f"{value * 1e12:.0f}" for value in targets) + f" ps, RXD edge {edge * 1e12:.3g} ps")

    # Fit the comparator and buffer in the same fixture
    parameters = {"rterm": rterm, "cin": cin, "offset": offset} | FIXED_RX

    def shaped(x):
        return {"tau_stage": math.exp(x[0]), "vlinear": math.exp(x[1]),
                "trip": 0.8 * math.tanh(x[2]), "tau_limit": math.exp(x[3])}

    def mismatch(x):
        values = parameters | shaped(x)
        corner.run("rx_model.sp", "rx_model", drive=m.pwl_text(points), stop=stop,
                   rx_parameters=spice_parameters(values), waveforms="rx_model.txt")
        model = corner.waveform("rx_model.txt", ["rxp", "rxn", "rxd"])
        found, found_edge = m.group_delays(model, windows, corner.vdd)
        return np.append(found - targets, found_edge - edge) * 1e12

    start = [math.log(0.5 * targets[0]), math.log(0.06), 0.0, math.log(20e-12)]
    fitted, residual = m.least_squares(mismatch, start)
    parameters |= shaped(fitted)
    figures["fit_rms"] = float(np.sqrt(np.mean(residual ** 2))) * 1e-12
    log(f"receiver fit: tau_stage {parameters['tau_stage'] * 1e12:.4g} ps, vlinear"
        f" {parameters['vlinear'] * 1e3:.4g} mV, trip {parameters['trip']:.3g}, tau_limit"
        f" {parameters['tau_limit'] * 1e12:.4g} ps, residuals "
        + " ".join(f"{value:.0f}" for value in residual) + " ps")
    return parameters, figures


# Links

def link_eye(corner, deck, name, bits, ui, start, stop, columns=("txd", "rxd", "rxp", "rxn"),
             **values):
    points = m.pwl_points(bits, ui, start, corner.vdd)
    corner.run(deck, name, txd=m.pwl_text(points), stop=stop, waveforms=f"{name}.txt",
               columns=" ".join(f"v({column})" for column in columns), **values)
    wave = corner.waveform(f"{name}.txt", list(columns))
    eye = m.measure_eye(wave, bits, start, ui, corner.vdd, LINK_SKIP)
    log(f"{name}: eye {eye.width_ui:.4f} UI over {eye.crossings} crossings, {eye.bits} bits"
        f" compared at a latency of {eye.latency_bits}, sampled {eye.phase_ui:.3f} UI after each edge")
    return eye, wave


def signoff_corner():
    try:
        name = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as missing:
        raise MeasurementError(f"the bench runs under signoff, which sets {missing}") from None
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
    return Corner(name, vdd, folder, header, netlist)


def bench():
    corner = signoff_corner()
    log(f"corner {corner.name}, vdd {corner.vdd:g} V, runs in {corner.folder}")

    # Take the model's parameters from the blocks
    tx, tx_figures = transmitter_parameters(corner)
    tx |= drive_currents(corner)
    rterm = termination(corner)
    rx, rx_figures = receiver_parameters(corner, rterm)
    (corner.folder / "model_parameters.json").write_text(
        json.dumps({"corner": corner.name, "vdd": corner.vdd, "tx": tx, "rx": rx}, indent=2) + "\n")

    # Run the same stream through both pairs
    bits = m.prbs7(LINK_BITS)
    stop = LINK_START + (LINK_BITS + 2) * UI
    model, _ = link_eye(corner, "link_model.sp", "link_model", bits, UI, LINK_START, stop,
                        tx_parameters=spice_parameters(tx), rx_parameters=spice_parameters(rx))
    transistor, _ = link_eye(corner, "link_transistor.sp", "link_transistor", bits, UI,
                             LINK_START, stop)
    delta = m.eye_delta(model.width_ui, transistor.width_ui)

    print(f"eye_model_ui = {model.width_ui:.6f}")
    print(f"eye_transistor_ui = {transistor.width_ui:.6f}")
    print(f"eye_delta_ui = {delta:.6f}")
    print(f"model_tx_current_ma = {tx['current2'] * 1e3:.6f}")
    for drive in range(4):
        print(f"model_tx_current_drv{drive}_ma = {tx[f'current{drive}'] * 1e3:.6f}")
    print(f"model_tx_vcm_v = {tx['vcm']:.6f}")
    print(f"model_tx_rcm_ohm = {tx['rcm']:.6f}")
    print(f"model_tx_cout_ff = {tx['cout'] * 1e15:.6f}")
    print(f"model_tx_edge_ps = {tx_figures['edge'] * 1e12:.6f}")
    print(f"model_rx_rterm_ohm = {rx['rterm']:.6f}")
    print(f"model_rx_cin_ff = {rx['cin'] * 1e15:.6f}")
    print(f"model_rx_offset_mv = {rx['offset'] * 1e3:.6f}")
    print(f"model_rx_delay_ps = {np.mean(rx_figures['delays'][:2]) * 1e12:.6f}")
    print(f"model_rx_tau_stage_ps = {rx['tau_stage'] * 1e12:.6f}")
    print(f"model_rx_vlinear_mv = {rx['vlinear'] * 1e3:.6f}")
    print(f"model_rx_fit_rms_ps = {rx_figures['fit_rms'] * 1e12:.6f}")


# Own runs outside signoff

def own_corner(folder, vdd=1.2, temperature=27):
    """A typical corner with the kit's passives and the compiled model, and no MOS models."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    needed = [pdk / "osdi" / "r3_cmc.osdi", *OSDI]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise MeasurementError(f"missing {', '.join(missing)} (run make model)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Load the models from a start-up file of this folder. Fifteen digits keep the time
    # steps of a 100 us run apart in wrdata, where ten give repeated times.
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=15\n"
        + "".join(f"osdi '{path}'\n" for path in needed))
    header = folder / "header.spice"
    header.write_text(f".lib {pdk}/models/cornerRES.lib res_typ\n.lib {pdk}/models/cornerCAP.lib cap_typ\n"
                      f".temp {temperature}\n.param vdd={vdd}\n")
    return Corner("tt", vdd, folder, header, environment={"SPICE_USERINIT_DIR": str(folder)})


def swing_check(folder):
    """Settled level at the receiver pins of the model link, with the termination of its block run."""
    corner = own_corner(folder)

    # Take the drawn termination, extracted by make extracted
    drawn = ROOT / "build" / "folded" / "slvs_rx_term.spice"
    if not drawn.is_file():
        raise MeasurementError(f"{drawn.relative_to(ROOT)} is missing; run make layout extracted first")
    corner.values["netlist"] = drawn
    rterm = termination(corner)

    # Run the model link with the design's bridge current
    bits = m.prbs7(LINK_BITS)
    stop = LINK_START + (LINK_BITS + 2) * UI
    eye, wave = link_eye(corner, "link_record.sp", "link_swing", bits, UI, LINK_START, stop,
                         channel=m.channel_netlist((ROOT / "benches" / "channel.sp").read_text()),
                         tx_parameters=spice_parameters({"current2": DESIGN_CURRENT}),
                         rx_parameters=spice_parameters({"rterm": rterm}))
    swing = settled_swing(wave.time, wave["rxp"] - wave["rxn"], UI,
                          LINK_START + LINK_SKIP * UI, stop)
    levels = [level * 1e3 for level in swing]
    for level in levels:
        print(f"model_rx_swing_mv = {level:.3f}")
    low, high = SWING
    outside = [level for level in levels if not low <= level <= high]
    if outside:
        raise MeasurementError(
            f"the model link's settled level at the receiver pins is {outside[0]:.1f} mV with a"
            f" {rterm:.1f} ohm termination, outside the specification's {low:.0f} to {high:.0f} mV")
    log(f"settled level at the receiver pins {levels[0]:.1f} and {levels[1]:.1f} mV with a"
        f" {rterm:.1f} ohm termination, within {low:.0f} to {high:.0f} mV")


# Records

def typical_parameters(config, folder):
    """The model's parameters from a fresh run of the bench at tt through signoff."""
    out = Path(folder) / "signoff"
    command = ["signoff", "sim", str(config), "model", "--corner", "tt", "--out", str(out)]
    log(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "signoff.log").write_text(done.stdout + done.stderr)
    summary = [line for line in done.stdout.splitlines() if line.startswith(("model tt", "row "))]
    files = sorted(out.glob("**/model/tt/model_parameters.json"))
    if done.returncode or len(files) != 1:
        raise MeasurementError(f"the bench at tt failed through signoff ({'; '.join(summary) or 'no summary'})")
    try:
        parameters = json.loads(files[0].read_text())
        return parameters["tx"], parameters["rx"], summary
    except (ValueError, KeyError) as error:
        raise MeasurementError(f"{files[0]}: cannot be read ({error})") from None


def record_run(corner, name, bits, rate, tx, rx, sections):
    """Eye of the model link for one stream, rate and channel length, or the reason it failed."""
    ui = 1 / rate
    channel = m.channel_netlist((ROOT / "benches" / "channel.sp").read_text(), sections)
    began = time.time()
    try:
        eye, _ = link_eye(corner, "link_record.sp", name, bits, ui, LINK_START,
                          LINK_START + (len(bits) + 4) * ui, ("txd", "rxd"), channel=channel,
                          tx_parameters=spice_parameters(tx), rx_parameters=spice_parameters(rx))
        result = {"eye": f"{eye.width_ui:.4f}", "bits": str(eye.bits), "latency": str(eye.latency_bits),
                  "result": "measured"}
    except MeasurementError as failure:
        log(f"{name}: {failure}")
        result = {"eye": "", "bits": "", "latency": "", "result": f"failed: {failure}"}
    (corner.folder / f"{name}.txt").unlink(missing_ok=True)
    result["seconds"] = f"{time.time() - began:.0f}"
    return result


def records(config, folder, document):
    corner = own_corner(folder)
    try:
        tx, rx, summary = typical_parameters(config, folder)
    except MeasurementError as failure:
        write_records(document, config, None, None, [f"The parameter run failed: {failure}"], [], [])
        raise

    # Run each stream at each rate through the 15 cm channel
    streams = []
    for title, kind, count in RECORD_STREAMS:
        bits = m.prbs7(count) if kind == "prbs7" else m.prbs15(count)
        for rate in RECORD_RATES:
            name = f"record_{kind}_{rate / 1e6:.0f}"
            streams.append((title, f"{rate / 1e6:.0f}", record_run(corner, name, bits, rate, tx, rx, 10)))

    # Sweep the channel length at 320 Mb/s
    lengths = []
    bits = m.prbs7(RECORD_LENGTH_BITS)
    for sections in RECORD_SECTIONS:
        name = f"record_sections_{sections}"
        lengths.append((sections, record_run(corner, name, bits, RECORD_RATES[0], tx, rx, sections)))
    write_records(document, config, tx, rx, summary, streams, lengths)
    failed = [row for *_, row in streams + lengths if row["result"] != "measured"]
    if failed:
        raise MeasurementError(f"{len(failed)} record run(s) failed, see {document}")


def write_records(document, config, tx, rx, summary, streams, lengths):
    def table(header, rows):
        widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
        rule = "  ".join("=" * width for width in widths)
        body = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
        body += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
        return body + [rule, ""]

    text = ["Model records", "=============", "",
            ".. Generated by benches/model.py records, do not edit.", "",
            f"Generated by ``make model-records`` (``python3 benches/model.py records --config {config}``)."
            " Each run is the model pair alone through the channel of benches/channel.sp, with TXD from a"
            " 50 ps PWL source through 50 ohm and RXD loaded by 23 fF. The parameters come from a fresh run"
            " of the model bench at tt through signoff.", ""]
    text += ["Parameters at tt", "----------------", ""]
    if tx is None:
        text += [line for line in summary] + [""]
    else:
        text += [f"The bench at tt printed: ``{'; '.join(summary)}``", ""]
        rows = [("slvs_tx", name, f"{value:.6g}") for name, value in tx.items()]
        rows += [("slvs_rx", name, f"{value:.6g}") for name, value in rx.items()]
        text += table(("Module", "Parameter", "Value"), rows)
    if streams:
        text += ["Long streams", "------------", "",
                 "Through the 15 cm channel (10 sections).", ""]
        text += table(("Stream", "Mb/s", "Eye (UI)", "Bits compared", "Latency (bits)", "Run (s)", "Result"),
                      [(title, rate, row["eye"], row["bits"], row["latency"], row["seconds"], row["result"])
                       for title, rate, row in streams])
    if lengths:
        text += ["Channel length", "--------------", "",
                 f"PRBS7, {RECORD_LENGTH_BITS} bits at 320 Mb/s.", ""]
        text += table(("Sections", "Trace (cm)", "Eye (UI)", "Bits compared", "Latency (bits)", "Run (s)", "Result"),
                      [(sections, f"{sections * RECORD_SECTION_CM:g}", row["eye"], row["bits"], row["latency"],
                        row["seconds"], row["result"]) for sections, row in lengths])
    Path(document).write_text("\n".join(text).rstrip() + "\n")
    log(f"wrote {document}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench, its fault check and its records.")
    parser.add_argument("mode", nargs="?", default="bench", choices=["bench", "swing", "records"],
                        help="bench under signoff (default), the swing check, or the long records")
    parser.add_argument("--out", default="build/model/check", help="run folder of swing and records")
    parser.add_argument("--config", default="signoff/monlvs.toml", help="configuration for records")
    parser.add_argument("--doc", default="doc/model-records.rst", help="document that records write")
    args = parser.parse_args(argv)
    try:
        if args.mode == "bench":
            bench()
        elif args.mode == "swing":
            swing_check(args.out)
        else:
            records(args.config, args.out, args.doc)
    except MeasurementError as failure:
        log(f"FAIL: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
