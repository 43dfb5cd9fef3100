"""aucuba_cal around the real-number loop model, built and run in Icarus."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/aucuba_cal.sv", "rtl/aucuba_model.sv", "rtl/aucuba_model_top.sv"]
OUTPUT_FIELDS = ("vco_en", "b", "preset", "cp_en", "loop_en", "lbuf_en", "div_en", "div_run", "fsk",
                 "tx_ready", "cal_fail", "band")
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


class ModelError(Exception):
    pass


def build(folder):
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "aucuba_model_top.vvp")
    run = subprocess.run(["iverilog", "-g2012", "-s", "aucuba_model_top", "-o", vvp]
                         + [os.path.join(ROOT, source) for source in SOURCES],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise ModelError("iverilog failed:\n" + run.stdout + run.stderr)
    return vvp


def parse(text):
    """Figures and the output log of one run; a line that fits neither is ignored."""
    figures = {}
    log = []
    for line in text.splitlines():
        if line.startswith("out "):
            fields = line.split()
            if len(fields) != 2 + len(OUTPUT_FIELDS):
                raise ModelError(f"garbled output line: {line}")
            try:
                time_ns = float(fields[1])
            except ValueError:
                raise ModelError(f"garbled output time: {line}") from None
            log.append((time_ns, dict(zip(OUTPUT_FIELDS, fields[2:]))))
            continue
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"garbled figure: {line}") from None
    return figures, log


def run(vvp, params, release_ns, packet_us, stop_us, txd=0, band_ovr=None, reset_at_us=None,
        reset_ns=None, vco_phase=None, timeout=300):
    args = ["vvp", "-n", vvp, f"+params={params}", f"+release_ns={release_ns}",
            f"+packet_us={packet_us}", f"+stop_us={stop_us}", f"+txd={txd}"]
    if band_ovr is not None:
        args.append(f"+band_ovr={band_ovr}")
    if reset_at_us is not None:
        args += [f"+reset_at_us={reset_at_us}", f"+reset_ns={reset_ns}"]
    if vco_phase is not None:
        args.append(f"+vco_phase={vco_phase}")
    result = subprocess.run(args, capture_output=True, text=True, timeout=timeout)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ModelError(f"vvp failed ({result.returncode}):\n" + text[-2000:])
    return parse(text)


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError("missing from the run: " + ", ".join(missing))
    return [figures[name] for name in names]


def read_params(path):
    """Scalars and band rows of a parameter file, in file order."""
    scalars = {}
    bands = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                if fields[0] == "band":
                    if len(fields) != 5:
                        raise ValueError
                    bands[int(fields[1])] = tuple(float(value) for value in fields[2:])
                elif len(fields) == 2:
                    scalars[fields[0]] = float(fields[1])
                else:
                    raise ValueError
            except ValueError:
                raise ModelError(f"{path}:{number}: garbled line") from None
    if sorted(bands) != list(range(16)):
        raise ModelError(f"{path}: bands {sorted(bands)} instead of 0 to 15")
    return scalars, bands


def write_params(path, scalars, bands):
    with open(path, "w") as handle:
        for name, value in scalars.items():
            handle.write(f"{name} {value!r}\n")
        for band in sorted(bands):
            handle.write("band {} {!r} {!r} {!r}\n".format(band, *bands[band]))
