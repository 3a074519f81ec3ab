import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from errcap import tester
from errcap.noise import NoiseError
from errcap.noise_post import estimate
from errcap.tester import Conditions, Read, SimulationError
from errcap.trim import TrimError
from errcap.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / "errcap_channel.sv", ROOT / "model" / "read_bench.sv"]
SLICE_SOURCES = ["benches/electrode.sp", "benches/supplies.sp", "benches/phases.sp", "benches/slice.sp",
                 "spice/channel.sp", "benches/array.sp", "benches/rows.sp"]

CODES = range(16)
PARAMETERS = ([f"cf_{code}" for code in CODES] + [f"cin_{code}" for code in CODES] + [
    "c_reference_30", "c_reference_31", "c_monitor", "loop_gain",
    "col_reset", "inj_q", "offset_q",
    "sensing_reset_q", "sensing_reset_share", "sensing_drift_q", "sensing_drift_share", "sensing_track_q",
    "reference_reset_share", "reference_drift_share", "reference_track_share",
    "settle_tau", "settle_delay", "fol_gain", "fol_offset",
    "hold_gain", "hold_ref_pedestal", "hold_sig_pedestal",
    "read_gain", "read_ref_offset", "read_sig_offset", "precharge_v",
    "hold_noise_v", "read_noise_v"])

EXCITATION = 0.2
SERIES = 5e-12                       # 10 pF plate and 10 pF double layer
WIRE_PER_ROW = 4.2e-15               # column wire estimate of spice/column.sp
ROWS = 32
DRAWN_ROWS = 3                       # rows 0, 30 and 31 of benches/slice.sp
AC_FREQUENCY = 1e6

# slice reads at the nominal codes; the quiet reads run without excitation
FIT_GAIN = tester.NOMINAL_GAIN
FIT_OFFSET = tester.NOMINAL_OFFSET
FIT_LOW = 10e-15
FIT_HIGH = 150e-15
SLICE_READS = {
    "low":       dict(row=0, previous=31, offset=FIT_OFFSET, csol=FIT_LOW, excitation=True),
    "high":      dict(row=0, previous=31, offset=FIT_OFFSET, csol=FIT_HIGH, excitation=True),
    "quiet":     dict(row=0, previous=31, offset=0, csol=FIT_LOW, excitation=False),
    "quiet_offset":  dict(row=0, previous=31, offset=FIT_OFFSET, csol=FIT_LOW, excitation=False),
    "reference": dict(row=31, previous=30, offset=FIT_OFFSET, csol=FIT_LOW, excitation=True),
}

# the lumped rows hold col low at power-up, where the full column's idle pixels lift it with the supply,
# so the first read of a slice run is not a read the tester would make; the measured read follows two
# reads of the previous row
READ_START = 400e-9

# sample times within the measured read (s); each value is taken just before its switch opens
REFERENCE_SAMPLE = 57.4e-9
BEFORE_EDGE = 79e-9
EDGE = 80e-9
SIGNAL_SAMPLE = 112.4e-9
SETTLED = 129e-9
PRECHARGED = 122.4e-9
REFERENCE_READ = 124.5e-9
SIGNAL_READ = 169.5e-9
WAVES = ["v(xchannel.col)", "v(xchannel.fol)", "v(xchannel.xhref.hold)", "v(xchannel.xhsig.hold)", "v(out)"]

# excitation of the model's monitor entry, which reads nothing
STOPPED = "stopped"

# the settling time constant is fitted where the residue lies between these shares of the step
SETTLE_FIT = (0.02, 0.5)
INVERSE_GAIN_RANGE = (1e-4, 0.5)


class FitError(Exception):
    pass


def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite: {value}")
    return value


def electrode(csol):
    return 1 / (1 / csol + 1 / SERIES)


# block runs
def capacitance_deck():
    return "\n".join([
        ".param code=8",
        ".func bit(value, position) {floor(value / pow(2, position)) - 2 * floor(value / pow(2, position + 1))}",
        "vvdd vdd 0 {vdd}",
        "vvcn vcn 0 1.0",
        "vvcp vcp 0 {vdd - 1.3}",
        "vvbpix vbpix 0 {vdd - 1.05}",
        "vvfb vfb 0 0.87",
        "vvaux vaux 0 0.6",
        "vgp g_on 0 {vdd}",
        "",
        "* references and monitor, each from the excitation into a meter",
        "vexc exc 0 dc 0 ac 1",
        "vmeter30 in30 0 0",
        "vmeter31 in31 0 0",
        "vmeter_monitor monitor 0 0",
        "xrefcaps exc in30 in31 exc monitor refcaps",
        "",
        "* feedback capacitance (col driven) and input capacitance (in driven) at the code",
        ".subckt trimmed in col vdd vcn vcp vbpix vfb vaux",
        "rrst rst_row 0 1k",
        "rrst_b rst_row_b vdd 1k",
        "rsel sel 0 1k",
        "rsel_b sel_b vdd 1k",
        "rcon con vdd 1k",
        "rcon_b con_b 0 1k",
        *[f"vg{bit} g{bit} 0 {{vdd * bit(code, {bit})}}" for bit in range(4)],
        *[f"vgb{bit} g_b{bit} 0 {{vdd * (1 - bit(code, {bit}))}}" for bit in range(4)],
        *[f"rup{bit} up{bit} 0 1k" for bit in range(4)],
        *[f"rdn{bit} dn{bit} vdd 1k" for bit in range(4)],
        "xpix in col rst_row rst_row_b sel sel_b con con_b g0 g1 g2 g3 g_b0 g_b1 g_b2 g_b3",
        "+ up0 up1 up2 up3 dn0 dn1 dn2 dn3 vcn vcp vbpix vfb vaux vdd 0 pixel_core",
        ".ends",
        "vin_f in_f 0 dc 0.6",
        "vcol_f col_f 0 dc 0.9 ac 1",
        "xfeedback in_f col_f vdd vcn vcp vbpix vfb vaux trimmed",
        "vin_i in_i 0 dc 0.6 ac 1",
        "vcol_i col_i 0 dc 0.9",
        "xinput in_i col_i vdd vcn vcp vbpix vfb vaux trimmed",
        "",
        "* an idle pixel on the column: row off, connect gate open, input on its electrode",
        "vcol_idle col_idle 0 dc 1.0 ac 1",
        "cel_idle in_idle 0 80f",
        "rin_idle in_idle trip 1g",
        "vtrip trip 0 0.6",
        "xidle in_idle col_idle 0 vdd 0 vdd 0 vdd g_on g_on g_on g_on 0 0 0 0",
        "+ 0 0 0 0 vdd vdd vdd vdd vcn vcp vbpix vfb vaux vdd 0 pixel_core",

        "",
        ".control",
        "let index = 0",
        "while index < 16",
        "  alterparam code = $&index",
        "  reset",
        f"  ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"  let feedback = abs(imag(i(vin_f))) / (2 * pi * {AC_FREQUENCY:g})",
        f"  let input = abs(imag(i(vin_i))) / (2 * pi * {AC_FREQUENCY:g})",
        "  echo \"code $&index feedback $&feedback input $&input\"",
        "  let index = index + 1",
        "end",
        f"let reference30 = abs(imag(i(vmeter30))) / (2 * pi * {AC_FREQUENCY:g})",
        f"let reference31 = abs(imag(i(vmeter31))) / (2 * pi * {AC_FREQUENCY:g})",
        f"let monitor = abs(imag(i(vmeter_monitor))) / (2 * pi * {AC_FREQUENCY:g})",
        f"let idle = abs(imag(i(vcol_idle))) / (2 * pi * {AC_FREQUENCY:g})",

        "echo \"c_reference_30 = $&reference30\"",
        "echo \"c_reference_31 = $&reference31\"",
        "echo \"c_monitor = $&monitor\"",
        "echo \"c_idle = $&idle\"",
        ".endc",
    ])


def parse_capacitances(output):
    values = tester.Bench.measures(output, ["c_reference_30", "c_reference_31", "c_monitor", "c_idle"])
    rows = re.findall(r"^code\s+(\d+)\s+feedback\s+(\S+)\s+input\s+(\S+)", output, re.M)
    codes = sorted(int(code) for code, _, _ in rows)
    if codes != list(CODES):
        raise FitError(f"capacitance run printed codes {codes}, not 0 to 15")
    for code, feedback, total in rows:
        values[f"cf_{code}"] = finite(f"cf_{code}", feedback)
        values[f"cin_{code}"] = finite(f"input capacitance at code {code}", total) - values[f"cf_{code}"]
    for name, value in values.items():
        if not value > 0:
            raise FitError(f"{name} of {value:.4g} F is not positive")
    return values


def slice_deck(idle_column):
    lines = [".option klu", f".param idle_column={idle_column:.6g}",
             f".param row_change={READ_START:.6g} scan_reads=1 preroll=0", ".control",
             "save " + " ".join(WAVES)]
    for name, read in SLICE_READS.items():
        lines += [f"alterparam first_row = {read['row']}", f"alterparam previous_row = {read['previous']}",
                  f"alterparam gain_code = {FIT_GAIN}", f"alterparam offset_code = {read['offset']}",
                  f"alterparam csol_row0 = {read['csol']:.6g}",
                  f"alterparam excitation = {EXCITATION if read['excitation'] else 0}", "reset",
                  f"tran 0.5n {READ_START + tester.timing.READ_SIGNAL_END:.6g} 0 {tester.TIME_STEP:.6g} uic",
                  "set wr_singlescale", "set wr_vecnames",
                  f"wrdata slice_{name}.txt " + " ".join(WAVES), "destroy all"]
    return "\n".join(lines + [".endc"])


def noise_deck(idle_column):
    text = (ROOT / "benches" / "noise.sp").read_text()
    if "$ROOT/spice/column.sp" not in text:
        raise FitError("noise bench no longer includes the column; the slice cannot stand in for it")
    body = text.split("\n", 1)[1].replace("$ROOT/spice/column.sp", "$ROOT/benches/slice.sp")
    body = body.replace("$ROOT", str(ROOT))
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)

    # ngspice would go on to an operating point of its own after the control section, which the
    # floating electrodes of the lumped rows do not allow, so the deck quits when its runs are done
    body = re.sub(r"^\.endc\s*$", "quit\n.endc", body, flags=re.M)

    # the electrodes of the lumped rows float between their two capacitors, which the operating
    # point cannot solve; a 1 TOhm shunt on every node settles them and adds no noise in the band.
    # The inputs of the idle reference rows are held at a trip point as the bench holds row 0's.
    held = "\n".join([".option rshunt=1e12", "vtrip_idle trip_idle 0 0.6",
                      "lhold_in30 xchannel.in30 trip_idle 1g", "lhold_in31 xchannel.in31 trip_idle 1g"])
    return f".param idle_column={idle_column:.6g}\n{held}\n" + body


class BlockBench(tester.Bench):
    """The tester's decks, accepting an operating point that true gmin stepping reaches after
    dynamic gmin stepping gave up; any other failure still fails the run."""

    def run(self, name, conditions, body, sources=tester.SOURCES):
        try:
            return super().run(name, conditions, body, sources)
        except SimulationError:
            log = (self.folder / f"{name}.log").read_text()
            lines = log.splitlines()
            failures = [index for index, text in enumerate(lines)
                        if re.match(r"\s*(error|.*\bfailed\b)", text, re.I)]
            rescued = [index for index in failures if lines[index].strip() == "Warning: Dynamic gmin stepping failed"
                       and any("True gmin stepping completed" in text for text in lines[index + 1:index + 3])]
            if not failures or rescued != failures or "ngspice-" not in log:
                raise
            return log


def block_runs(folder, header, netlist, conditions):
    """Runs the block decks at the conditions in their own folder; returns the measured values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = BlockBench(folder, header, netlist)

    capacitances = parse_capacitances(bench.run("capacitance", conditions, capacitance_deck(), sources=[]))
    idle_column = (ROWS - DRAWN_ROWS) * capacitances["c_idle"] + ROWS * WIRE_PER_ROW
    bench.run("slice", conditions, slice_deck(idle_column), sources=SLICE_SOURCES)
    bench.run("noise", conditions, noise_deck(idle_column), sources=[])

    waves = {name: read_wrdata(folder / f"slice_{name}.txt", WAVES) for name in SLICE_READS}
    noise = estimate(folder, conditions.temp)
    return capacitances, waves, noise, bench.runs


# fit
def sample(wave, name, at):
    time = wave["time"]
    at = READ_START + at
    if not time[0] <= at <= time[-1]:
        raise FitError(f"{name} at {at:.4g} s is outside the slice run")
    return float(np.interp(at, time, wave[name]))


def settling(low, high):
    """Time constant and delay of the column after the excitation edge, from the two Csol reads."""
    time = high["time"]
    window = (time > READ_START + EDGE) & (time < READ_START + SIGNAL_SAMPLE)
    step = sample(high, WAVES[0], SETTLED) - sample(low, WAVES[0], SETTLED)
    before = sample(high, WAVES[0], BEFORE_EDGE) - sample(low, WAVES[0], BEFORE_EDGE)
    moved = high[WAVES[0]][window] - np.interp(time[window], low["time"], low[WAVES[0]])
    if not abs(step - before) > 1e-3:
        raise FitError(f"column step of {(step - before) * 1e3:.3f} mV between the two Csol reads is too small to fit")
    residue = 1 - (moved - before) / (step - before)
    used = (residue > SETTLE_FIT[0]) & (residue < SETTLE_FIT[1])
    if np.count_nonzero(used) < 3:
        raise FitError(f"only {np.count_nonzero(used)} points of the column step to fit its settling")
    slope, intercept = np.polyfit(time[window][used] - READ_START - EDGE, np.log(residue[used]), 1)
    if not slope < 0:
        raise FitError(f"column step does not settle (log slope {slope:.4g})")
    tau = -1 / slope
    return tau, intercept * tau


def solve(name, function, low, high):
    """Root of function between low and high by bisection."""
    f_low, f_high = function(low), function(high)
    if f_low * f_high > 0:
        raise FitError(f"{name}: no root between {low:.4g} and {high:.4g}")
    for _ in range(200):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


def line(name, x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or np.ptp(x) == 0:
        raise FitError(f"{name}: the points do not span a line")
    gain, offset = np.polyfit(x, y, 1)
    return float(gain), float(offset)


def fit(capacitances, waves, noise):
    if set(waves) != set(SLICE_READS):
        raise FitError(f"slice reads {sorted(waves)} are not {sorted(SLICE_READS)}")
    parameters = {name: capacitances[name] for name in PARAMETERS if name in capacitances}
    cf, cin = capacitances[f"cf_{FIT_GAIN}"], capacitances[f"cin_{FIT_GAIN}"]
    col = {name: {at: sample(wave, WAVES[0], at) for at in (REFERENCE_SAMPLE, BEFORE_EDGE, SIGNAL_SAMPLE)}
           for name, wave in waves.items()}
    source = {name: (capacitances["c_reference_31"] if read["row"] >= 30 else electrode(read["csol"]))
              for name, read in SLICE_READS.items()}
    low, high, reference = source["low"], source["high"], source["reference"]

    # settling after the excitation edge
    tau, delay = settling(waves["low"], waves["high"])
    settled = 1 - math.exp(-(SIGNAL_SAMPLE - EDGE - delay) / tau)

    # integrator gain from the two sensing steps; a constant charge (the solution resistance) rides on both
    steps = {name: col[name][SIGNAL_SAMPLE] - col[name][BEFORE_EDGE] for name in ("low", "high")}

    def effective(capacitance, inverse_gain):
        return cf + (cf + cin + capacitance) * inverse_gain

    def track_charge(inverse_gain):
        return steps["low"] * effective(low, inverse_gain) / settled - EXCITATION * low

    def mismatch(inverse_gain):
        charge = EXCITATION * high + track_charge(inverse_gain)
        return steps["high"] - settled * charge / effective(high, inverse_gain)

    inverse_gain = solve("integrator loop gain", mismatch, *INVERSE_GAIN_RANGE)
    cf_low, cf_high, cf_reference = (effective(c, inverse_gain) for c in (low, high, reference))
    cf_quiet = effective(source["quiet"], inverse_gain)

    # reset level and offset charges from the quiet reads
    col_reset = col["quiet"][REFERENCE_SAMPLE]
    inj_q = -(col["quiet"][BEFORE_EDGE] - col["quiet"][REFERENCE_SAMPLE]) * cf_quiet
    offset_q = (-(col["quiet_offset"][BEFORE_EDGE] - col["quiet_offset"][REFERENCE_SAMPLE]) * cf_quiet - inj_q) / FIT_OFFSET
    offset_charge = inj_q + FIT_OFFSET * offset_q

    # residue of the excitation edge in reset, and the drift up to the signal sample, for both kinds of row
    def constant_and_share(low_charge, high_charge):
        share = (high_charge - low_charge) / (EXCITATION * (high - low))
        return low_charge - share * EXCITATION * low, share

    reset_q, reset_share = constant_and_share(
        (col["low"][REFERENCE_SAMPLE] - col_reset) * cf_low,
        (col["high"][REFERENCE_SAMPLE] - col_reset) * cf_high)
    drift_q, drift_share = constant_and_share(
        (col["low"][BEFORE_EDGE] - col["low"][REFERENCE_SAMPLE]) * cf_low + offset_charge,
        (col["high"][BEFORE_EDGE] - col["high"][REFERENCE_SAMPLE]) * cf_high + offset_charge)
    reference_charge = EXCITATION * reference
    parameters.update(
        loop_gain=1 / inverse_gain, col_reset=col_reset, inj_q=inj_q, offset_q=offset_q,
        sensing_reset_q=reset_q, sensing_reset_share=reset_share,
        sensing_drift_q=drift_q, sensing_drift_share=drift_share, sensing_track_q=track_charge(inverse_gain),
        reference_reset_share=(col["reference"][REFERENCE_SAMPLE] - col_reset) * cf_reference / reference_charge,
        reference_drift_share=((col["reference"][BEFORE_EDGE] - col["reference"][REFERENCE_SAMPLE]) * cf_reference
                               + offset_charge) / reference_charge,
        reference_track_share=(col["reference"][SIGNAL_SAMPLE] - col["reference"][BEFORE_EDGE]) * cf_reference
                              / (settled * reference_charge) - 1,
        settle_tau=tau, settle_delay=delay)

    # follower, holds and buffer, each from its own nodes over the five reads
    names = list(SLICE_READS)

    # the follower is taken where it has settled; just before the edge it still carries the charge
    # that the signal hold shared with it when its switch closed
    parameters["fol_gain"], parameters["fol_offset"] = line(
        "follower", [col[name][at] for name in names for at in (REFERENCE_SAMPLE, SIGNAL_SAMPLE)],
        [sample(waves[name], WAVES[1], at) for name in names for at in (REFERENCE_SAMPLE, SIGNAL_SAMPLE)])
    fol_reference = [sample(waves[name], WAVES[1], REFERENCE_SAMPLE) for name in names]
    fol_signal = [sample(waves[name], WAVES[1], SIGNAL_SAMPLE) for name in names]
    hold_reference = [sample(waves[name], WAVES[2], REFERENCE_READ) for name in names]
    hold_signal = [sample(waves[name], WAVES[3], SIGNAL_READ) for name in names]

    # both holds are the same cell; the signal hold spans the range, so it sets the gain of both
    hold_gain, parameters["hold_sig_pedestal"] = line("signal hold", fol_signal, hold_signal)
    parameters["hold_gain"] = hold_gain
    parameters["hold_ref_pedestal"] = float(np.mean(np.array(hold_reference) - hold_gain * np.array(fol_reference)))

    # one buffer gain, an offset for each hold it reads
    out_reference = [sample(waves[name], WAVES[4], tester.timing.READ_REFERENCE_END - tester.timing.SETTLE_MARGIN)
                     for name in names]
    out_signal = [sample(waves[name], WAVES[4], tester.timing.READ_SIGNAL_END - tester.timing.SETTLE_MARGIN)
                  for name in names]
    design = np.zeros((2 * len(names), 3))
    design[:, 0] = hold_reference + hold_signal
    design[:len(names), 1] = 1
    design[len(names):, 2] = 1
    (read_gain, read_ref, read_sig), *_ = np.linalg.lstsq(design, np.array(out_reference + out_signal), rcond=None)
    parameters.update(read_gain=float(read_gain), read_ref_offset=float(read_ref), read_sig_offset=float(read_sig),
                      precharge_v=float(np.mean([sample(waves[name], WAVES[4], PRECHARGED) for name in names])))

    # noise: the correlated double sample over two samples of each path, plus each sample's kT/C
    parameters["hold_noise_v"] = math.sqrt(noise["track_cds"] ** 2 / 2 + noise["hold_ktc"] ** 2)
    parameters["read_noise_v"] = math.sqrt(noise["buffer_cds"] ** 2 / 2 + noise["precharge_ktc"] ** 2)

    for name in PARAMETERS:
        finite(name, parameters.get(name))
    return parameters


def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    Path(path).write_text("".join(f"{name} {parameters[name]:.9e}\n" for name in PARAMETERS))


def read_parameters(path):
    parameters = {}
    for number, text in enumerate(Path(path).read_text().splitlines(), start=1):
        if not text.strip():
            continue
        fields = text.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: expected 'name value', got '{text}'")
        name, value = fields
        if name not in PARAMETERS:
            raise FitError(f"{path}:{number}: unknown parameter {name}")
        if name in parameters:
            raise FitError(f"{path}:{number}: {name} given twice")
        parameters[name] = finite(name, value)
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"{path}: parameters missing: {', '.join(missing)}")
    return parameters


# the model in Icarus, behind the tester's bench methods
class ModelBench:
    def __init__(self, folder, parameter_files, seed=1):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameter_files = parameter_files
        self.seed = seed
        self.runs = 0
        self.reads = {}
        self.program = self.folder / "read_bench.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-o", str(self.program), *map(str, MODEL_SOURCES)],
                                capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or result.stderr.strip():
            raise SimulationError(f"iverilog: exit {result.returncode}; {result.stderr.strip()[:500]}")

    def parameters(self, conditions):
        if conditions not in self.parameter_files:
            raise SimulationError(f"no model parameters at {conditions.supply:g} V and {conditions.temp:g} C")
        return self.parameter_files[conditions]

    def batch(self, name, conditions, entries):
        """Runs (first row, Csol of each row read, gain, offset, excitation) entries; returns the monitor
        and the reads."""
        excitations = {STOPPED: 0, tester.RUNNING: 1, tester.HELD: 2}
        lines = []
        for row, csols, gain, offset, excitation in entries:
            if excitation not in excitations:
                raise SimulationError(f"{name}: excitation {excitation!r} is unknown to the model")
            lines.append(f"{row} {len(csols)} {gain} {offset} {excitations[excitation]} "
                         + " ".join(f"{csol:.6e}" for csol in csols) + "\n")
        listing = self.folder / f"{name}.reads"
        listing.write_text("".join(lines))
        self.runs += 1
        command = ["vvp", "-n", str(self.program), f"+params={self.parameters(conditions)}",
                   f"+reads={listing}", f"+seed={self.seed + self.runs}"]
        result = subprocess.run(command, capture_output=True, text=True, timeout=600, cwd=self.folder)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"\b(error|fatal)\b", result.stdout + result.stderr, re.I):
            raise SimulationError(f"{name}: vvp exit {result.returncode}; {(result.stdout + result.stderr)[-500:]}")
        monitor = re.findall(r"^monitor\s+(\S+)$", result.stdout, re.M)
        if len(monitor) != 1:
            raise SimulationError(f"{name}: monitor printed {len(monitor)} times")
        reads = [[None] * len(csols) for _, csols, *_ in entries]
        pattern = (r"^read (\d+) (\d+) reference (\S+) signal (\S+) start (\S+) reference_hold (\S+)$")
        for entry, index, reference, signal, start, held in re.findall(pattern, result.stdout, re.M):
            values = [float(value) for value in (reference, signal, start, held)]
            if not all(math.isfinite(value) for value in values):
                raise SimulationError(f"{name}: read {entry} {index} is not finite")
            reads[int(entry)][int(index)] = Read(reading=values[1] - values[0], signal=values[1], start=values[2],
                                                 probed={"reference": values[3]})
        if any(read is None for entry in reads for read in entry):
            raise SimulationError(f"{name}: the model printed fewer reads than it was given")
        return float(monitor[0]), reads

    def monitor(self, conditions):
        capacitance, _ = self.batch("monitor", conditions, [(30, (80e-15,), tester.NOMINAL_GAIN,
                                                             tester.NOMINAL_OFFSET, STOPPED)])
        return capacitance

    def read(self, name, conditions, row, gain, offset, csol=80e-15, excitation=tester.RUNNING, probes=()):
        return self.scan(name, conditions, (row,), gain, offset, (csol,), excitation, probes)[0]

    def scan(self, name, conditions, rows, gain, offset, csols=None, excitation=tester.RUNNING, probes=()):
        csols = tuple(csols) if csols is not None else (80e-15,) * len(rows)
        if not rows or len(csols) != len(rows) or any((b - a) % ROWS != 1 for a, b in zip(rows, rows[1:])):
            raise SimulationError(f"rows {rows} with Csol {csols} are not consecutive rows in scan order")
        for probe, expression in probes:
            if probe != "reference" or "xhref.hold" not in expression:
                raise SimulationError(f"the model has no probe {probe} ({expression})")
        key = (conditions, tuple(rows), gain, offset, csols, excitation)
        if key not in self.reads:
            _, reads = self.batch(name, conditions, [(rows[0], csols, gain, offset, excitation)])
            self.reads[key] = reads[0]
        return self.reads[key]


def end_point_scan(bench, conditions, gain, offset):
    """The lowest and highest Csol on two consecutive sensing rows, one scan; at a corner every
    sensing pixel is the same."""
    rows = (tester.SENSING_ROW, tester.SENSING_ROW + 1)
    return bench.scan("end_points", conditions, rows, gain, offset, (tester.CSOL_POINTS[0], tester.CSOL_POINTS[-1]))


def end_point_slope(read_low, read_high):
    return (read_high.reading - read_low.reading) / (tester.CSOL_POINTS[-1] - tester.CSOL_POINTS[0])


def label(conditions):
    return f"{conditions.supply:.2f}V_{conditions.temp:g}C"


def fit_at(folder, header, netlist, conditions, path):
    capacitances, waves, noise, runs = block_runs(folder / f"blocks_{label(conditions)}", header, netlist, conditions)
    parameters = fit(capacitances, waves, noise)
    write_parameters(path, parameters)
    tester.log(f"fitted at {conditions.supply:g} V, {conditions.temp:g} C: Cf {parameters[f'cf_{FIT_GAIN}'] * 1e15:.2f} fF "
               f"at code {FIT_GAIN}, loop gain {parameters['loop_gain']:.1f}, tau {parameters['settle_tau'] * 1e9:.2f} ns")
    return parameters, runs


def fit_corner():
    """Block runs and fit at the corner's own conditions and at the trim's; returns the parameter files."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = Conditions(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    trimming = Conditions(tester.TRIM_SUPPLY, tester.TRIM_TEMP)
    files = {corner: folder / "model_params.txt"}
    runs = 0
    _, count = fit_at(folder, header, netlist, corner, files[corner])
    runs += count
    if trimming != corner:
        files[trimming] = folder / "model_params_trim.txt"
        _, count = fit_at(folder, header, netlist, trimming, files[trimming])
        runs += count
    return folder, corner, files, runs


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    folder, corner, files, block_simulations = fit_corner()

    # the tester's own trim and sweep, on the model
    model = ModelBench(folder / "model", files)
    gain, offset, _ = tester.trim(model)
    slope, inl, start, _ = tester.sweep(model, corner, gain, offset)
    model_slope = end_point_slope(*end_point_scan(model, corner, gain, offset))

    # transistors at the model's codes, the same scan
    (folder / "transistors").mkdir(exist_ok=True)
    transistors = tester.Bench(folder / "transistors", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    transistor_slope = end_point_slope(*end_point_scan(transistors, corner, gain, offset))
    error = abs(model_slope - transistor_slope) / abs(transistor_slope) * 100

    print(f"sens_mv_per_ff = {slope * 1e-12:.4f}")
    print(f"inl_pct_fs = {inl:.4f}")
    print(f"start_v = {start:.4f}")
    print(f"gain_code = {gain}")
    print(f"offset_code = {offset}")
    print(f"model_end_point_mv_per_ff = {model_slope * 1e-12:.4f}")
    print(f"transistor_end_point_mv_per_ff = {transistor_slope * 1e-12:.4f}")
    print(f"sens_err_pct = {error:.3f}")
    print(f"model_reads = {model.runs}")
    print(f"simulations = {block_simulations + transistors.runs}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError, FitError, WaveformError, NoiseError, OSError,
            subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
