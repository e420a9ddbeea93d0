#!/usr/bin/env python3
"""Usage: model_bench.py, as the model bench's command under signoff (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set)."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VCM = 0.9
CS = 2e-12
CPAD = 3e-12
CLOAD = 2e-12

# cell names as in the configuration; their subcircuits come from SIGNOFF_NETLIST
CELLS = ["saptca_ota", "saptca_cmfb", "saptca_bias", "saptca_switches", "saptca_icmfb", "saptca_caps", "saptca_loads"]

# the kit's mim capacitors of the channel: width, length and count of each capacitor's
# plates in saptca_caps, and of each output's on-chip load in saptca_loads
MIM_PLATES = {"cf": (11.01, 22.21, 2), "ccan": (22.21, 22.21, 2), "cicm_sense": (8.51, 8.51, 1), "cicm_drive": (17.2, 17.2, 1),
              "cl": (21.2, 29.1, 4)}

# input to output pairs of the ota, and the sign each takes in the effective cf
COUPLINGS = {
    ("inp", "outn"): "c_inp_outn",
    ("inp", "outp"): "c_inp_outp",
    ("inn", "outp"): "c_inn_outp",
    ("inn", "outn"): "c_inn_outn",
}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# decks

def expand(path, seen=()):
    """The deck's lines with its includes read in, each relative to the file that names it."""
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".include":
                name = words[1].strip("'\"")
                lines += expand(os.path.normpath(os.path.join(os.path.dirname(path), name)), seen + (path,))
            else:
                lines.append(line.rstrip("\n"))
    return lines


def drop_cells(lines, cells):
    """Removes the subcircuits of the listed cells, which the netlist under test supplies."""
    kept = []
    skipping = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping is None and keyword == ".subckt" and len(words) > 1 and words[1] in cells:
            skipping = words[1]
        elif skipping is not None and keyword == ".ends":
            skipping = None
        elif skipping is None:
            kept.append(line)
    if skipping is not None:
        raise MeasureError(f"subcircuit {skipping} has no .ends")
    return kept


def kit_cells():
    """The kit's standard cells, which the benches' sequencer path instantiates by name."""
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def bench_deck(bench, header, netlist):
    lines = expand(os.path.join(ROOT, "benches", bench))
    title, body = lines[0], drop_cells(lines[1:], CELLS)
    includes = [f".include {header}", f".include {netlist}"]
    if any("sky130_fd_sc_hd__" in line for line in body if not line.lstrip().startswith("*")):
        if not os.path.isfile(kit_cells()):
            raise MeasureError(f"{kit_cells()}: no such file, and {bench} instantiates the kit's standard cells")
        includes.append(f".include {kit_cells()}")
    return "\n".join([title] + includes + body) + "\n"


def kit_deck(header):
    lines = ["saptca kit capacitors at the corner", f".include {header}"]
    for name, (width, length, count) in MIM_PLATES.items():
        lines.append(f"v{name} {name} 0 {{{count}*sw_cap_mim_ca*({width}+sw_cap_mim_dw*1e6)*({length}+sw_cap_mim_dw*1e6)}}")
        lines.append(f"r{name} {name} 0 1")
    lines += [".control", "op"]
    lines += [f"print v({name})" for name in MIM_PLATES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder} (exit {result.returncode})")
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise MeasureError(f"ngspice in {folder}: {line.strip()}")
    return log


def printed(log, name):
    """The value that an ngspice print wrote under name; exactly one is expected."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
    if len(values) != 1:
        raise MeasureError(f"{len(values)} printed values of {name}, one expected")
    return spice_number(values[0])


# the extracted ota's coupling

# the cells whose wiring couples an input to an output, with their first five ports
COUPLED_CELLS = {
    "saptca_ota": ["vdd", "vss", "inp", "inn", "outp"],
    "saptca_caps": ["vss", "inp", "inn", "outp", "outn"],
}


def coupling(netlist):
    """Wiring capacitance between the inputs and the outputs, summed by pair over the extracted
    ota and capacitor leaf. The ota must be there; a schematic capacitor leaf has no wiring."""
    found = set()
    inside = False
    caps = {name: 0.0 for name in COUPLINGS.values()}
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] in COUPLED_CELLS
            if inside:
                found.add(words[1])
                if words[2:7] != COUPLED_CELLS[words[1]]:
                    raise MeasureError(f"{words[1]}'s ports are not in the schematic's order")
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) >= 4:
            pair = (words[1], words[2])
            for key in (pair, pair[::-1]):
                if key in COUPLINGS:
                    caps[COUPLINGS[key]] += spice_number(words[3])
    if "saptca_ota" not in found:
        raise MeasureError("the netlist holds no saptca_ota")
    return caps


# parameters

def model_parameters(ota, ota_log, loop, transfer, kit_log, caps):
    """The model's parameters in SI units, from the block benches' figures."""
    x = printed(ota_log, "x_mv") / 1e3
    y = printed(ota_log, "y_mv") / 1e3
    parameters = {
        "gain": 10 ** (ota["dc_gain_db"] / 20),
        "vex": measure.VEX,
        "cs": CS,
        "cpad": CPAD,
        "cin": ota["cin_ff"] * 1e-15,
        "crossover": loop["loop_ugf_mhz"] * 1e6,
        "tail_current": printed(ota_log, "itail_ua") * 1e-6,
        # the mean of the two runs' signed shifts, which is what the end-point slope sees
        "icm_shift": transfer["icm_shift_mean_mv"] / 1e3,
        # a cascode's drain at its source: outn down to x, outp up to y
        "output_range": 2 * min(y - VCM, VCM - x),
    }
    for name in MIM_PLATES:
        parameters[name] = printed(kit_log, f"v({name})")
    parameters["cload"] = CLOAD + parameters["cl"]
    parameters.update(caps)
    for name in ("gain", "cin", "crossover", "tail_current", "output_range", "cf"):
        if parameters[name] <= 0:
            raise MeasureError(f"model parameter {name} is {parameters[name]:g}, not positive")
    return parameters


def same_cf(cf, path):
    """The kit deck's cf must be the one that the transfer bench judges against."""
    bench = measure.read_table(path, ["time", "v(cfkit)"])["v(cfkit)"][-1]
    if abs(bench / cf - 1) > 1e-6:
        raise MeasureError(f"the kit's cf is {cf:g} here and {bench:g} in the transfer bench")


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


# the model

def build_model(folder):
    sources = [os.path.join(ROOT, "model", name) for name in ("saptca_model_tb.sv", "saptca_model.sv")]
    command = ["verilator", "--binary", "--timing", "-O2", "--build-jobs", "1", "--Mdir", os.path.join(folder, "obj"),
               "--top-module", "saptca_model_tb", "-o", "saptca_model_tb"] + sources
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "verilator.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"verilator failed, see {folder}/verilator.log")
    return os.path.join(folder, "obj", "saptca_model_tb")


def run_model(binary, parameters_path):
    result = subprocess.run([binary, f"+params={parameters_path}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise MeasureError(f"the model stopped (exit {result.returncode}): {output.strip()[-400:]}")
    return output


def model_figures(output):
    figures = {}
    for name in ("model_error_pct", "model_vod_pos_mv", "model_vod_neg_mv", "model_beta", "model_cf_eff_ff", "model_tau_ns", "model_slew_v_per_us", "model_period"):
        figures[name] = printed(output, name)
    return figures


def extracted_cells(netlist):
    """The listed cells whose subcircuits the netlist marks as Magic's extraction."""
    marked = set(re.findall(r"^\*\s*(\S+), extracted by Magic", netlist, re.MULTILINE))
    return [name for name in CELLS if name in marked]


def agreement(model_error, transistor_error):
    return abs(model_error - transistor_error)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("model_bench.py: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        with open(netlist) as handle:
            text = handle.read()
        caps = coupling(text)
        extracted = extracted_cells(text)

        # block benches and the channel's transfer at this corner
        ota_log = run_ngspice(os.path.join(folder, "ota_ac"), bench_deck("ota_ac.sp", header, netlist))
        ota = measure.ota_ac(os.path.join(folder, "ota_ac"))
        run_ngspice(os.path.join(folder, "loop"), bench_deck("loop.sp", header, netlist))
        loop = measure.loop(os.path.join(folder, "loop"))
        run_ngspice(os.path.join(folder, "transfer"), bench_deck("transfer.sp", header, netlist))
        transfer = measure.transfer(os.path.join(folder, "transfer"))
        kit_log = run_ngspice(os.path.join(folder, "kit"), kit_deck(header))

        parameters = model_parameters(ota, ota_log, loop, transfer, kit_log, caps)
        same_cf(parameters["cf"], os.path.join(folder, "transfer", "transfer_pos.dat"))
        parameters_path = os.path.join(folder, "model.params")
        write_parameters(parameters_path, parameters)

        binary = build_model(folder)
        model = model_figures(run_model(binary, parameters_path))
    except (MeasureError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    transistor_error = transfer["error_signed_pct"]
    print("note: model_* figures come from the real-number model (model/saptca_model.sv under Verilator), its parameters from the block benches below")
    schematic = [name for name in CELLS if name not in extracted]
    print(f"note: transistor_error_pct and the parameter figures come from ngspice on the channel, extracted: {', '.join(extracted) or 'none'}; schematic: {', '.join(schematic) or 'none'}")
    print("note: agreement_pp is the model's signed transfer error less the transistors', in absolute value")
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    print(f"transistor_error_pct = {transistor_error:.6g}")
    print(f"agreement_pp = {agreement(model['model_error_pct'], transistor_error):.6g}")
    print(f"gain_db = {ota['dc_gain_db']:.6g}")
    print(f"cin_ff = {ota['cin_ff']:.6g}")
    print(f"itail_ua = {parameters['tail_current'] * 1e6:.6g}")
    print(f"crossover_mhz = {loop['loop_ugf_mhz']:.6g}")
    print(f"icm_shift_mean_mv = {transfer['icm_shift_mean_mv']:.6g}")
    print(f"output_range_v = {parameters['output_range']:.6g}")
    print(f"cf_kit_ff = {parameters['cf'] * 1e15:.6g}")
    print(f"coupling_net_af = {(caps['c_inp_outn'] + caps['c_inn_outp'] - caps['c_inp_outp'] - caps['c_inn_outn']) * 1e18 / 2:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
