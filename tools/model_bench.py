#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py    Block runs and real-number model at one corner
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from model_figures import FigureError, figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "Vmodel_tb")

DRAWS = 100
CASE_DRAWS = 20
DRAW_PARTS = 2      # processes that share the draws of a corner
SEED = 1
HALF_PERIODS_A_DRAW = 20_000_000
UNITS = 400
PLATE_LEVELS = [round(-0.3 + 0.05 * step, 2) for step in range(29)]
INPUT_LEVELS = [0.0, 0.25, 0.5, 0.75, 1.0]
BIAS_LEVELS = [0.5, 0.25, 0.0]
TRACK_START = 20e-9
HOLD_START = TRACK_START + 2 * 714.2857e-9
LEAK_FROM = 0.2e-6
LEAK_TO = 12 * 714.2857e-9
AC_HZ = 10e6
OFFSET_RANGE_V = 4e-3
OFFSET_STEPS = 6

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
VALUE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|failed to load|"
                     r"cannot open shared library|unknown model type|no such vector|"
                     r"could not find", re.IGNORECASE)
CAP_LIBRARY = re.compile(r"^(\.lib\s+\S*cornerCAP\.lib\s+)(cap_[a-z]+)\s*$", re.IGNORECASE | re.MULTILINE)
UNIT_CAP = re.compile(r"^X\S+\s+top\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def expand(path):
    """A project deck with its $ROOT includes written in place."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                lines += expand(os.path.join(ROOT, match.group(1)))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def unit_size(netlist):
    """Width and length of the cdac's unit capacitor. The one-unit groups and
    the dummy are the square devices, which must be one size; the larger
    groups are strips."""
    sizes = set()
    inside = False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", "cdac"]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                break
            elif inside:
                match = UNIT_CAP.match(line.strip())
                if match and match.group(1) == match.group(2):
                    sizes.add(match.groups())
    if len(sizes) != 1:
        raise BenchError(f"{netlist}: expected one unit size in cdac, found {sorted(sizes)}")
    return sizes.pop()


def mismatch_header(header):
    """The corner's header with its capacitor library switched to the mismatch section."""
    with open(header) as handle:
        text = handle.read()
    text, count = CAP_LIBRARY.subn(lambda match: match.group(1) + match.group(2) + "_mismatch", text)
    if count != 1:
        raise BenchError(f"{header}: {count} capacitor library lines, expected 1")
    return text


def unit_deck(header, width, length):
    lines = ["Virtrim unit capacitor mismatch", f".include {header}", ""]
    for unit in range(UNITS):
        lines.append(f"Vunit{unit} unit{unit} 0 dc 0 ac 1")
        lines.append(f"XCunit{unit} unit{unit} 0 cap_cmim w={width} l={length}")
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              f"let omega = {2 * np.pi * AC_HZ:.10g}"]
    for unit in range(UNITS):
        lines.append(f"let unit_{unit} = -imag(i(vunit{unit}))/omega")
        lines.append(f"print unit_{unit}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parasitic_deck(header, netlist, width, length):
    biases = " ".join(f"{int(round(bias * 100)):02d}" for bias in BIAS_LEVELS)
    return f"""Virtrim top-plate parasitic of one side
.include {header}
.include {netlist}

* supplies and reference
Vdda     vdda     0        dc {{vdd}}
Vref     vr_src   0        dc {{vref}}
Rref     vr_src   vr       10

* bottom plates, stepped together by the ac source
Vbottom  bottom   0        dc {{vref}} ac 1
Rb9 bottom b9 10
Rb8 bottom b8 10
Rb7 bottom b7 10
Rb6 bottom b6 10
Rb5 bottom b5 10
Rb4 bottom b4 10
Rb3 bottom b3 10
Rb2 bottom b2 10
Rb1 bottom b1 10
Rb0 bottom b0 10
Xarray   top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vr cdac

* loads on the top plate, all off
Vin      in_src   0        dc {{vref/2}}
Rin      in_src   in       1k
Rsample  sample   0        50
Xswitch  in top sample vdda 0 bootstrap_switch
Rground  gnd_en   0        50
Xground  top gnd_en sample vr vdda 0 top_ground
Vother   other_src 0       dc 0.25
Rother   other_src other   1k
Rclk     clk      0        50
Xcmp     top other clk dec decb vdda 0 comparator
Xwire    top 0 cparasitic c=25f

* The 10 MOhm bias sets the plate's operating point and is 3 kOhm against
* 300 kOhm of the array at 10 MHz, so it barely loads the top.
Vbias    bias     0        dc 0.25
Rbias    bias     top      10meg

* top_ground's level, restore and partner have no DC path but leakage, so at
* -40 C the operating point fell to ngspice's transient fallback, which stopped
* with the top 0.16 V off its bias. A 1e15 Ohm shunt on every node gives each
* a DC path and moves the top by less than 0.1 mV against 10 MOhm.
.option rshunt=1e15

* one unit alone for its absolute value
Vunit    unit     0        dc 0 ac 1
XCunit   unit 0 cap_cmim w={width} l={length}

.control
set num_threads=1
let omega = {2 * np.pi * AC_HZ:.10g}
foreach tag {biases}
  alter vbias dc = $tag/100
  alter vother dc = $tag/100
  op
  let top_dc = v(top)
  echo top_dc_v_$tag = $&top_dc
  ac lin 1 {AC_HZ:g} {AC_HZ:g}
  let ratio = real(v(top)/v(bottom))
  let unit_cap = -imag(i(vunit))/omega
  echo ratio_$tag = $&ratio
  echo unit_cap_f = $&unit_cap
end
.endc
.end
"""


def vbeta_deck(header, netlist):
    return f"""Virtrim VBETA from the enabled ladder
.include {header}
.include {netlist}

Vref     vr_src   0        dc {{vref}}
Rref     vr_src   vr       10
Renable  en_b     0        50
Xladder  vr en_b vbeta 0 beta_ladder

.control
set num_threads=1
op
let vbeta_v = v(vbeta)
let vr_v = v(vr)
echo vbeta_v = $&vbeta_v
echo vr_v = $&vr_v
.endc
.end
"""


def leak_deck(header, netlist):
    start, stop = PLATE_LEVELS[0], PLATE_LEVELS[-1]
    step = PLATE_LEVELS[1] - PLATE_LEVELS[0]
    return f"""Virtrim hold leakage into a plate
.include {header}
.include {netlist}

Vdda     vdda     0        dc {{vdd}}

* The held plate is forced and swept. The zero-volt source reads the current
* that the switch drives into it.
Vplate   plate    0        dc 0
Vswitch_meter plate plate_switch dc 0

Vin      in_src   0        dc 0
Rin      in_src   in       1k
Rsample  sample   0        50
Xswitch  in plate_switch sample vdda 0 bootstrap_switch

.control
set num_threads=1
dc vplate {start} {stop} {step:.4g} vin {INPUT_LEVELS[0]} {INPUT_LEVELS[-1]} {INPUT_LEVELS[1] - INPUT_LEVELS[0]:.4g}
let switch_leak = -i(vswitch_meter)
let points = length(switch_leak)
echo leak_points = $&points
wrdata leak.txt switch_leak
.endc
.end
"""


def ground_leak_deck(header, netlist):
    """top_ground's gate sits below ground only after a kick at the hold edge,
    which an operating point does not show, so each plate level gets its own
    cell through one track phase and the hold that follows."""
    plates = []
    for index, level in enumerate(PLATE_LEVELS):
        plates += [f"Vplate{index:02d} plate{index:02d} 0 dc {level:.4g}",
                   f"Vmeter{index:02d} plate{index:02d} top{index:02d} dc 0",
                   f"Xground{index:02d} top{index:02d} gnd_en sample vr vdda 0 top_ground"]
    measures = []
    for index in range(len(PLATE_LEVELS)):
        measures += [f"meas tran leak{index:02d} avg i(vmeter{index:02d}) from={HOLD_START + LEAK_FROM:.4g} "
                     f"to={HOLD_START + LEAK_TO:.4g}",
                     f"let ground_leak = -leak{index:02d}",
                     f"echo ground_leak_{index:02d} = $&ground_leak"]
    lines = "\n".join(plates)
    control = "\n".join(measures)
    return f"""Virtrim top_ground leakage into a held plate
.include {header}
.include {netlist}
.option method=gear reltol=1e-4

Vdda     vdda     0        dc {{vdd}}
Vref     vr_src   0        dc {{vref}}
Rref     vr_src   vr       10

* one track phase as in a frame, then the hold
Vsample  sample_src 0 PWL(0 0 {TRACK_START:.4g} 0 {TRACK_START + 1e-9:.4g} {{vdd}} {HOLD_START - 1e-9:.4g} {{vdd}} {HOLD_START:.4g} 0)
Rsample  sample_src sample_in 50
Xsample_buffer sample sample_in vdda 0 sg13g2_buf_2
Rground  ground_in 0        50
Xground_buffer gnd_en ground_in vdda 0 sg13g2_buf_1

* every plate level has its own cell and meter
{lines}

* At -40 C the direct operating point, gmin stepping and source stepping all
* failed on the cells' floating nodes, and took 170 of the run's 200 s before
* the transient operating point found it. That one is therefore taken at once,
* with ngspice's default step and time, at every corner.
.control
set num_threads=1
optran 0 0 0 100n 10u 0
tran 2n {HOLD_START + LEAK_TO:.4g} 0 10n
{control}
.endc
.end
"""


def offset_deck(header, netlist):
    fixture = "".join(expand(os.path.join(ROOT, "benches", "comparator_fixture.spice")))
    middle = OFFSET_RANGE_V / 2
    return f"""Virtrim comparator offset against common mode
.include {header}
.include {netlist}
.option method=gear reltol=1e-4
{fixture}
.control
set num_threads=1

* Each common mode gets a binary search, one decision a transient from reset.
foreach tag 50 25 0
  alter vcm dc = $tag/100
  set low = -{middle:g}
  set high = {middle:g}
  repeat {OFFSET_STEPS}
    let middle = ($low + $high)/2
    let half = middle/2
    alter vhalfp dc = $&half
    alter vhalfn dc = $&half
    set middle = "$&middle"
    tran 0.1n 0.075u 0 0.1n
    let split = 1e9
    let difference = v(xdut.out_p) - v(xdut.out_n)
    meas tran split find difference at=0.07u > /dev/null
    if split > 1e8
      echo decision not read at tag $tag
      quit 1
    end
    if split > 0
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset = ($low + $high)/2
  echo offset_cm$tag = $&offset
end
.endc
.end
"""


def noise_deck(header, netlist):
    """The comparator noise bench at 0 V common mode alone, the level that the
    model uses, which halves its run."""
    deck = reused_deck("comparator_noise", header, netlist)
    if deck.count("foreach tag 0 05\n") != 1:
        raise BenchError("benches/comparator_noise.sp: common-mode loop not found")
    return deck.replace("foreach tag 0 05\n", "foreach tag 0\n")


def reused_deck(name, header, netlist):
    body = "".join(expand(os.path.join(ROOT, "benches", name + ".sp"))[1:])
    return f"* {name}.sp\n.include {header}\n.include {netlist}\n{body}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_values(log):
    values = {}
    with open(log) as handle:
        for line in handle:
            if FAILURE.search(line):
                raise BenchError(f"{log}: {line.strip()}")
            match = VALUE.match(line.strip())
            if match:
                values.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return values


def run_decks(decks, folder, parallel=2):
    """Runs each deck in its own folder, two at a time, and returns the values."""
    pending = list(decks.items())
    running = []
    results = {}
    while pending or running:
        while pending and len(running) < parallel:
            name, text = pending.pop(0)
            work = os.path.join(folder, name)
            os.makedirs(work, exist_ok=True)
            with open(os.path.join(work, "run.sp"), "w") as handle:
                handle.write(text)
            log = open(os.path.join(work, "run.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work,
                                       stdout=log, stderr=subprocess.STDOUT)
            running.append((name, work, log, process))
        finished = [run for run in running if run[3].poll() is not None]
        if not finished:
            time.sleep(0.2)
            continue
        running.remove(finished[0])
        name, work, log, process = finished[0]
        log.close()
        if process.returncode != 0:
            for _, _, _, other in running:
                other.kill()
            raise BenchError(f"{name}: ngspice exited with {process.returncode}, see {log.name}")
        results[name] = (work, read_values(log.name))
    return results


def single(values, name, deck, low=-np.inf, high=np.inf):
    if name not in values:
        raise BenchError(f"{deck}: no value for {name}")
    value = values[name][-1]
    if not np.isfinite(value) or not low < value < high:
        raise BenchError(f"{deck}: {name} = {value} outside {low} to {high}")
    return value


def unit_sigma(values):
    caps = []
    for unit in range(UNITS):
        caps.append(single(values, f"unit_{unit}", "unit_mismatch", 1e-16, 1e-12))
    caps = np.array(caps)
    sigma = caps.std(ddof=1) / caps.mean()

    # Independent draws: units differ and neighbours are uncorrelated. Shared
    # draws would give one value, or a correlation near 1.
    distinct = len(np.unique(caps))
    centred = caps - caps.mean()
    neighbour = np.dot(centred[:-1], centred[1:]) / np.dot(centred, centred)
    if distinct < UNITS * 0.9 or abs(neighbour) > 4 / np.sqrt(UNITS) or not 1e-4 < sigma < 0.05:
        raise BenchError(f"unit_mismatch: draws look shared ({distinct} distinct of {UNITS}, "
                         f"neighbour correlation {neighbour:.3f}, sigma {sigma:.4g})")
    return caps.mean(), sigma


def leak_tables(work, values):
    path = os.path.join(work, "leak.txt")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    rows = np.loadtxt(path, ndmin=2)
    count = len(PLATE_LEVELS) * len(INPUT_LEVELS)
    if rows.shape != (count, 2) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path}: expected {count} rows of 2 columns, got {rows.shape}")
    plate = rows[:, 0].reshape(len(INPUT_LEVELS), len(PLATE_LEVELS))
    if not np.allclose(plate, np.array(PLATE_LEVELS)[None, :], atol=1e-6):
        raise BenchError(f"{path}: plate sweep not in the expected order")
    switch = rows[:, 1].reshape(len(INPUT_LEVELS), len(PLATE_LEVELS))
    ground = np.array([single(values, f"ground_leak_{index:02d}", "ground_leak", -1.0, 1.0)
                       for index in range(len(PLATE_LEVELS))])
    # Below ground the junctions conduct, so only plates from 0 V up show
    # whether the blocks are off.
    upper = np.array(PLATE_LEVELS) >= 0
    if max(np.max(np.abs(switch[:, upper])), np.max(np.abs(ground[upper]))) > 1e-6:
        raise BenchError(f"{path}: leakage above 1 uA from a plate at 0 V or more, the blocks are not off")
    return switch, ground


def block_decks(header, netlist, folder):
    width, length = unit_size(netlist)
    mismatch = os.path.join(folder, "header_mismatch.spice")
    with open(mismatch, "w") as handle:
        handle.write(mismatch_header(header))
    return {
        "comparator_noise": noise_deck(header, netlist),
        "unit_mismatch": unit_deck(mismatch, width, length),
        "comparator_offset": offset_deck(header, netlist),
        "top_parasitic": parasitic_deck(header, netlist, width, length),
        "vbeta": vbeta_deck(header, netlist),
        "hold_leak": leak_deck(header, netlist),
        "ground_leak": ground_leak_deck(header, netlist),
    }


def block_parameters(header, netlist, folder):
    """Makes the block runs at the corner of header and returns the model's parameters."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    decks = block_decks(header, netlist, folder)
    runs = run_decks(decks, folder)

    parameters = {}
    _, sigma = unit_sigma(runs["unit_mismatch"][1])
    parameters["unit_sigma"] = [sigma]

    values = runs["top_parasitic"][1]
    unit_cap = single(values, "unit_cap_f", "top_parasitic", 1e-16, 1e-12)
    parasitic = []
    for bias in BIAS_LEVELS:
        tag = f"{int(round(bias * 100)):02d}"
        ratio = single(values, f"ratio_{tag}", "top_parasitic", 0.5, 1.0)
        single(values, f"top_dc_v_{tag}", "top_parasitic", bias - 0.1, bias + 0.1)
        parasitic.append(512 / ratio - 513)
    parameters["unit_cap_f"] = [unit_cap]
    parameters["top_parasitic_units"] = [float(np.mean(parasitic))]
    parameters["top_parasitic_by_bias_units"] = parasitic

    values = runs["vbeta"][1]
    parameters["vr_v"] = [single(values, "vr_v", "vbeta", 0.9, 1.1)]
    parameters["vbeta_v"] = [single(values, "vbeta_v", "vbeta", 0.001, 0.5)]

    values = runs["comparator_offset"][1]
    parameters["offset_cm_v"] = [0.0, 0.25, 0.5]
    edge = OFFSET_RANGE_V / 2 * (1 - 2 ** -OFFSET_STEPS)
    parameters["offset_v"] = [single(values, f"offset_cm{tag}", "comparator_offset", -edge, edge)
                              for tag in ("0", "25", "50")]

    values = runs["comparator_noise"][1]
    parameters["noise_v"] = [single(values, "noise_uv_cm0", "comparator_noise", 10, 1e4) * 1e-6]

    work, values = runs["hold_leak"]
    single(values, "leak_points", "hold_leak", len(PLATE_LEVELS) * len(INPUT_LEVELS) - 0.5,
           len(PLATE_LEVELS) * len(INPUT_LEVELS) + 0.5)
    switch, ground = leak_tables(work, runs["ground_leak"][1])
    parameters["leak_plate_v"] = PLATE_LEVELS
    parameters["leak_input_v"] = INPUT_LEVELS
    parameters["switch_leak_a"] = switch.ravel().tolist()
    parameters["ground_leak_a"] = ground.tolist()

    parameters["temp_c"] = [header_value(header, r"^\.temp\s+([-+0-9.eE]+)", ".temp")]
    parameters["vref_v"] = [header_value(header, r"^\.param\s+vref\s*=\s*([-+0-9.eE]+)", "vref")]
    return parameters


def header_value(header, pattern, name):
    with open(header) as handle:
        match = re.search(pattern, handle.read(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{header}: no {name} line")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def write_parameters(path, parameters):
    """One line a parameter for the model: name, count and values."""
    with open(path, "w") as handle:
        for name, values in parameters.items():
            handle.write(f"{name} {len(values)} " + " ".join(f"{value:.9e}" for value in values) + "\n")


def write_model_parameters(parameters, folder):
    """Writes the model's parameter file into folder and returns its path."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "parameters.txt")
    write_parameters(path, parameters)
    return path


def launch_model(path, folder, arguments, draws, first=0, log_name="model.log"):
    """Starts the model on the parameter file at path, for draws first to
    first + draws - 1, and returns its log and process."""
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"{MODEL} is missing: run make model")
    limit = HALF_PERIODS_A_DRAW * max(draws, 1)
    command = [MODEL, f"+params={path}", f"+out={folder}", f"+first_draw={first}", f"+draws={draws}",
               f"+seed={SEED}", f"+half_periods={limit}"] + arguments
    log = open(os.path.join(folder, log_name), "w")
    log.write(" ".join(command) + "\n")
    log.flush()
    return log, subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def start_model(parameters, folder, arguments, draws):
    return launch_model(write_model_parameters(parameters, folder), folder, arguments, draws)


def finish_model(log, process):
    process.wait()
    log.close()
    if process.returncode != 0:
        raise BenchError(f"model exited with {process.returncode}, see {log.name}")


def run_model(parameters, folder, arguments, draws):
    finish_model(*start_model(parameters, folder, arguments, draws))


def run_draws(parameters, folder, draws, parts=DRAW_PARTS):
    """Draws 0 to draws - 1 in parts processes at once, each over its own
    consecutive draws and all on one parameter file, written before the
    first starts. A draw's random numbers depend on the seed and its index
    alone, so every draw file is the same as from one process."""
    path = write_model_parameters(parameters, folder)
    bounds = [draws * part // parts for part in range(parts + 1)]
    running = [launch_model(path, folder, [], bounds[part + 1] - bounds[part], bounds[part],
                            f"model_{bounds[part]:03d}.log")
               for part in range(parts) if bounds[part + 1] > bounds[part]]
    errors = []
    for log, process in running:
        try:
            finish_model(log, process)
        except BenchError as error:
            errors.append(str(error))
    if errors:
        raise BenchError("; ".join(errors))


def dc_codes(parameters, levels, folder):
    """Codes of the model without mismatch, noise or calibration for
    differential DC levels in volts."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "levels.txt")
    with open(path, "w") as handle:
        for level in levels:
            handle.write(f"{level:.9e}\n")
    run_model(parameters, folder, ["+mode=levels", f"+levels={path}", "+mismatch=0", "+noise=0",
                                   "+calibrate=0"], 1)
    codes = []
    with open(os.path.join(folder, "codes.txt")) as handle:
        for number, line in enumerate(handle, 1):
            try:
                codes.append(int(line))
            except ValueError:
                raise BenchError(f"{folder}/codes.txt:{number}: not a code")
    if len(codes) != len(levels):
        raise BenchError(f"model returned {len(codes)} codes for {len(levels)} levels")
    return codes


# ------------------------------------------------------------------------------
# Review cases
# ------------------------------------------------------------------------------

# The 8-unit capacitor is index 4 of the array.
CASES = [
    ("nominal",              []),
    ("dr1_cap8_plus_0u01",   ["+cap_error_index=4", "+cap_error_units=0.01"]),
    ("dr2_offset_minus_8",   ["+offset_lsb=-8"]),
    ("dr2_offset_minus_3",   ["+offset_lsb=-3"]),
    ("dr2_offset_plus_3",    ["+offset_lsb=3"]),
    ("dr2_offset_plus_8",    ["+offset_lsb=8"]),
    ("dr2_vbeta_minus_3pct", ["+vbeta_scale=0.97"]),
    ("dr2_vbeta_plus_3pct",  ["+vbeta_scale=1.03"]),
    ("dr4_noise_0mv6",       ["+noise_v=0.6e-3"]),
]
CASE_COLUMNS = ["cal_failures", "windows_ok_min", "dnl_peak_lsb", "ramp_dnl_error_pp_lsb", "enob_bits"]


def run_cases(parameters, folder, table):
    """Each review case over CASE_DRAWS draws, two at a time; returns the rows."""
    pending = list(CASES)
    running = []
    rows = {}
    while pending or running:
        while pending and len(running) < 2:
            name, arguments = pending.pop(0)
            work = os.path.join(folder, name)
            os.makedirs(work, exist_ok=True)
            running.append((name, work, *start_model(parameters, work, arguments, CASE_DRAWS)))
        name, work, log, process = running.pop(0)
        try:
            finish_model(log, process)
            rows[name] = figures(work, CASE_DRAWS)
        except (BenchError, FigureError) as error:
            rows[name] = str(error)

    width = max(len(name) for name, _ in CASES)
    with open(table, "w") as handle:
        handle.write(f"Model review cases at {os.environ.get('SIGNOFF_CORNER', '?')}, "
                     f"{CASE_DRAWS} draws each, seed {SEED}\n\n")
        handle.write(f"{'case':<{width}}  " + "  ".join(f"{column:>22}" for column in CASE_COLUMNS) + "\n")
        for name, _ in CASES:
            row = rows[name]
            if isinstance(row, str):
                handle.write(f"{name:<{width}}  not computed: {row}\n")
            else:
                handle.write(f"{name:<{width}}  " + "  ".join(f"{row.get(column, np.nan):>22.4g}"
                                                              for column in CASE_COLUMNS) + "\n")
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        sys.exit(1)
    cases = os.environ.get("MODEL_CASES")

    start = time.time()
    try:
        parameters = block_parameters(header, netlist, os.path.join(folder, "blocks"))
        blocks_s = time.time() - start
        if cases:
            rows = run_cases(parameters, os.path.join(folder, "cases"), cases)
        else:
            run_draws(parameters, os.path.join(folder, "draws"), DRAWS)
            values = figures(os.path.join(folder, "draws"), DRAWS)
    except (BenchError, FigureError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"unit_sigma_pct = {parameters['unit_sigma'][0] * 100:.4g}")
    print(f"unit_cap_ff = {parameters['unit_cap_f'][0] * 1e15:.5g}")
    print(f"top_parasitic_units = {parameters['top_parasitic_units'][0]:.4g}")
    print(f"vbeta_mv = {parameters['vbeta_v'][0] * 1e3:.5g}")
    print(f"comparator_noise_uv = {parameters['noise_v'][0] * 1e6:.4g}")
    for cm, offset in zip(parameters["offset_cm_v"], parameters["offset_v"]):
        print(f"comparator_offset_cm{int(round(cm * 100))}_uv = {offset * 1e6:.4g}")
    inside = [index for index, plate in enumerate(PLATE_LEVELS) if 0 <= plate <= 1.0]
    switch = np.reshape(parameters["switch_leak_a"], (len(INPUT_LEVELS), -1))[:, inside]
    ground = np.array(parameters["ground_leak_a"])[inside]
    print(f"hold_leak_max_na = {max(np.max(np.abs(switch)), np.max(np.abs(ground))) * 1e9:.4g}")
    print(f"block_runs_s = {blocks_s:.1f}")
    print(f"model_runs_s = {time.time() - start - blocks_s:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if cases:
        failed = [name for name, row in rows.items() if isinstance(row, str)]
        for name, row in rows.items():
            if not isinstance(row, str):
                for column in CASE_COLUMNS:
                    if column in row:
                        print(f"case_{name}_{column} = {row[column]:.4g}")
        if failed:
            print(f"model_bench: no figures for cases {', '.join(failed)}", file=sys.stderr)
            sys.exit(1)
        return
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    if "ramp_dnl_error_pp_lsb" not in values:
        print("model_bench: no ramp DNL error, because a draw has no counted window", file=sys.stderr)


if __name__ == "__main__":
    main()
