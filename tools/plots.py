#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from freq import MIN_CYCLES, RecordError, first_crossing, mean_level, measure, read_record, rising_crossings  # noqa: E402
from model_params import (F_REF, F_TARGET, MODEL_PACKET_US, MODEL_RELEASE_NS, MODEL_STOP_US,  # noqa: E402
                          TABLE_CYCLES, BlockError, si)
from model_sim import ModelError, parse, read_params  # noqa: E402
from phase import phase_errors  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_REF = 1 / F_REF
SIZE = (5, 3.2)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

PACKET_POINTS = 11


class PlotError(Exception):
    pass


def corner_of(run):
    """The corner named on the first line of the run's header, else the folder's name."""
    try:
        with open(os.path.join(run, "header.spice")) as handle:
            first = handle.readline().split()
        if len(first) == 2 and first[0] == "*":
            return first[1]
    except OSError:
        pass
    return os.path.basename(os.path.normpath(run))


def supply_of(run):
    vdd = deck_params(os.path.join(run, "header.spice")).get("vdd")
    if vdd is None:
        raise PlotError(f"{run}: no .param vdd in header.spice")
    return vdd


def deck_params(path):
    params = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.a-zA-Z]+)\s*$", line)
            if match:
                try:
                    params[match.group(1)] = si(match.group(2))
                except BlockError:
                    pass
    return params


def new_figure(*args, **kwargs):
    return plt.subplots(*args, figsize=SIZE, dpi=DPI, **kwargs)


def save(figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# tuning curves

def level_point(folder, cycles=MIN_CYCLES):
    """(VCTRL, MHz) of a one-level VCO run of the model bench."""
    deck = os.path.join(folder, "model_vco.sp")
    params = deck_params(deck)
    try:
        vctrl, start, length = params["vctrl1"], params["tstart"], params["trecord"]
    except KeyError as error:
        raise PlotError(f"{deck}: no .param {error.args[0]}") from None
    freq = measure(os.path.join(folder, "tank.txt"), start, start + length, min_cycles=cycles, correct=True)
    return vctrl, freq["freq_hz"] / 1e6


def tuning_plot(runs, out):
    figure, axes = new_figure()
    for run in runs:
        corner = corner_of(run)
        colour = CORNER_COLOURS.get(corner, "black")
        table = [level_point(os.path.join(run, f"band{band:02d}"), TABLE_CYCLES) for band in range(16)]
        axes.plot(*zip(*table), "o", color=colour, markersize=3, label=corner)
        slopes = sorted(name for name in os.listdir(run) if re.fullmatch(r"slope_band\d\d", name))
        if not slopes:
            raise PlotError(f"{run}: no slope runs")
        for name in slopes:
            band = int(name[-2:])
            points = sorted([level_point(os.path.join(run, name, level)) for level in ("low", "high")] + [table[band]])
            axes.plot(*zip(*points), "-", color=colour, linewidth=0.9, marker=".", markersize=3)
    axes.axhline(F_TARGET / 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("carrier (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out, "tuning.png")


# lock transient

def lock_plot(run, out):
    loop = os.path.join(run, "loop")
    times, vctrl = read_record(os.path.join(loop, "vctrl.txt"))
    level = supply_of(run) / 2
    ref = rising_crossings(*read_record(os.path.join(loop, "ref.txt")), level)
    div = rising_crossings(*read_record(os.path.join(loop, "div.txt")), level)
    cp_en = read_record(os.path.join(loop, "cp_en.txt"))
    close = first_crossing(*cp_en, level, rising=True)
    opened = first_crossing(*cp_en, level, rising=False, after=close) if close is not None else None
    if opened is None:
        raise PlotError(f"{loop}: CP_EN never rose and fell")
    errors = [(t, e) for t, e in phase_errors(ref, div, T_REF) if close <= t <= opened]

    # supply current of both pins while locking; the bench prints the others
    supply = read_record(os.path.join(loop, "supply.txt"), close, opened)
    print(f"lock_ma = {mean_level(*supply) * 1e3:.4f} ({close * 1e6:.3f} to {opened * 1e6:.3f} us)")

    figure, (upper, lower) = new_figure(2, 1, sharex=True)
    upper.plot([t * 1e6 for t in times], vctrl, linewidth=0.4)
    upper.set_ylabel("VCTRL (V)")
    lower.plot([t * 1e6 for t, _ in errors], [e * 1e12 for _, e in errors], ".", markersize=2)
    for limit in (-50, 50):
        lower.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylim(-300, 300)
    lower.set_ylabel("DIV - REF (ps)")
    lower.set_xlabel("time (us)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        for edge in (close, opened):
            axes.axvline(edge * 1e6, color="grey", linestyle=":", linewidth=0.8)
    save(figure, out, f"lock_{corner_of(run)}.png")


# held VCTRL

DROPPED = re.compile(r"\.(lib|include)\s", re.I)


def hold_deck(run):
    """benches/hold.sp on the run's header and cells, with VCTRL written out."""
    with open(os.path.join(ROOT, "benches", "hold.sp")) as handle:
        lines = handle.read().splitlines()
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    includes = [os.path.join(run, "header.spice"), os.path.join(run, "cells.spice"),
                f"{pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                os.path.join(ROOT, "benches", "fixtures.spice"), os.path.join(ROOT, "cells", "aucuba_analog.spice")]
    body = [line for line in lines[1:] if not DROPPED.match(line) and line.strip().lower() != ".end"]
    control = [".control", "run", "wrdata vctrl.txt v(vctrl)", "quit", ".endc", ".end"]
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + body + control) + "\n"


def hold_run(run, work):
    os.makedirs(work, exist_ok=True)
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    osdi = os.path.join(pdk, "libs.tech", "ngspice", "osdi")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        # as signoff starts ngspice for a deck, so the figures match its runs
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for name in sorted(os.listdir(osdi)):
            handle.write(f"osdi {os.path.join(osdi, name)}\n")
    with open(os.path.join(work, "hold.sp"), "w") as handle:
        handle.write(hold_deck(run))
    result = subprocess.run(["nice", "-n", "10", "ngspice", "-b", "hold.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(work, "hold.sp.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?m)^\s*error|Timestep too small|Unable to open", log, re.I):
        raise PlotError(f"the hold run failed, see {work}/hold.sp.log")
    figures = dict(re.findall(r"(?m)^(droop_mv|end_mv|vlocked)\s*=\s*(\S+)", log))
    print("hold: " + ", ".join(f"{name} = {value}" for name, value in figures.items()))
    return os.path.join(work, "vctrl.txt")


def hold_plot(run, work, out):
    record = hold_run(run, work)
    params = deck_params(os.path.join(ROOT, "benches", "hold.sp"))
    opened = params["topen"] + params["tstep"]
    times, vctrl = read_record(record)
    locked = min(zip(times, vctrl), key=lambda point: abs(point[0] - opened))[1]
    held = [(t, v) for t, v in zip(times, vctrl) if t >= opened]

    figure, axes = new_figure()
    axes.plot([(t - opened) * 1e6 for t, _ in held], [(v - locked) * 1e3 for _, v in held], linewidth=0.8)
    for level in (-1, 1):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(-1.2, 1.2)
    axes.set_xlabel("time after LOOP_EN falls (us)")
    axes.set_ylabel("VCTRL - locked (mV)")
    axes.grid(True, linewidth=0.3)
    save(figure, out, f"hold_{corner_of(run)}.png")


# carrier over a packet

def packet_run(vvp, params, packet_us, txd):
    args = ["nice", "-n", "10", "vvp", "-n", vvp, f"+params={params}", f"+release_ns={MODEL_RELEASE_NS}",
            f"+packet_us={packet_us}", f"+stop_us={MODEL_STOP_US}", f"+txd={txd}"]
    result = subprocess.run(args, capture_output=True, text=True)
    figures, _ = parse(result.stdout + result.stderr)
    if result.returncode != 0 or "drift_khz" not in figures or "ready_offset_khz" not in figures:
        raise PlotError(f"the model run of {params} at {packet_us} us gave no drift")
    return figures["ready_offset_khz"] + figures["drift_khz"]


def packet_plot(run, out):
    """The model's carrier against 2450 MHz through a packet of each tone.

    The model prints its carrier only at TX_READY and at the end of the packet, so the
    packet is run again for each point; the model is deterministic, so the runs share
    their search and lock."""
    folder = os.path.join(run, "model")
    vvp, params = os.path.join(folder, "aucuba_model_top.vvp"), os.path.join(folder, "model.par")
    read_params(params)
    points = [MODEL_PACKET_US * i / (PACKET_POINTS - 1) for i in range(PACKET_POINTS)]

    figure, axes = new_figure()
    for txd, style in ((0, "o-"), (1, "s-")):
        offsets = [packet_run(vvp, params, t, txd) for t in points]
        axes.plot(points, offsets, style, markersize=3, linewidth=0.9, label=f"TXD = {txd}")
    axes.set_xlabel("time after TX_READY (us)")
    axes.set_ylabel("carrier - 2450 MHz (kHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="center right")
    save(figure, out, f"packet_{corner_of(run)}.png")


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from the benches' run folders")
    parser.add_argument("--model", action="append", default=[], metavar="RUN",
                        help="a model bench folder of one corner (spec/model/CORNER), once for each corner")
    parser.add_argument("--loop", metavar="RUN", help="a loop bench folder of one corner (spec/loop/CORNER)")
    parser.add_argument("--hold", metavar="RUN",
                        help="a fast corner's folder whose header.spice and cells.spice the hold deck runs on")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "plots"), help="folder of the hold run")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv[1:])
    if not (args.model or args.loop or args.hold):
        parser.error("no run folder given")
    os.makedirs(args.out, exist_ok=True)

    try:
        if args.model:
            tuning_plot(args.model, args.out)
            fast = [run for run in args.model if corner_of(run) == "fast"]
            packet_plot(fast[0] if fast else args.model[0], args.out)
        if args.loop:
            lock_plot(args.loop, args.out)
        if args.hold:
            if corner_of(args.hold) != "fast":
                raise PlotError(f"{args.hold} is not a fast corner's folder")
            hold_plot(args.hold, os.path.join(args.work, "hold"), args.out)
    except (PlotError, RecordError, ModelError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
