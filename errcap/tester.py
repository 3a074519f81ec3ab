import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from errcap import timing
from errcap.trim import TrimError, best_fit, check_window, compression_factor, gain_code, offset_code, unit_from_monitor

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/electrode.sp", "benches/supplies.sp", "benches/phases.sp", "spice/column.sp", "spice/channel.sp",
           "benches/array.sp", "benches/rows.sp"]

# bench levels
EXCITATION = 0.2
VAUX = 0.6

# production targets; the neighbouring gain code is read when the verify error exceeds half the
# predicted step, beyond which a binary array's neighbour lies closer
NEIGHBOUR_SHARE = 0.5
TARGET_SENSITIVITY = 3.0e12          # V/F at the output, against Csol

# A sensing pixel reads 0.992 of the references' slope times the electrode's compression (trim bench at
# tt, slow and fast with every read after reads: 0.9917, 0.9916 and 0.9934), so the references are
# trimmed that much higher.
SENSING_GAIN = 0.992
START_TARGET = 0.30
CSOL_POINTS = (10e-15, 45e-15, 80e-15, 115e-15, 150e-15)

# column layout and codes; a read follows a read of the row before it in scan order
ROWS = 32
SENSING_ROW = 0
REFERENCE_ROWS = ((30, 7), (31, 35))  # row, unit cells
MONITOR_UNITS = 35
NOMINAL_GAIN = 6
NOMINAL_OFFSET = 5

# Cf0, the gain LSB and the offset LSB in monitor unit cells, from the pixel bench at tt (extracted core);
# Cf0 and the trim units are not built from U, so these move a little over the capacitor corners, and the
# verify reads catch a code that this puts one off
CF0_UNITS = 13.32
LSB_UNITS = 0.601
OFFSET_LSB_UNITS = 0.560

# gain of the follower, holds and buffer, for the offset step at a gain code where no reference slope
# has been read
PATH_GAIN = 0.92

# excitation of the last read of a scan: running at 10 MHz, or held high through the read, so that the
# signal hold keeps the start level, rising-edge residue included, and the output reads it
RUNNING, HELD = "running", "held"

# A held read's output lies below the level that its signal hold, like a running read's, has just before
# the falling edge, because the solution resistance goes on feeding current through Csol until the hold
# closes, 32.5 ns later. The trim aims the held output this much below the target.
START_SHIFT = 0.0127

# The read phases run from power-up, and the previous row in scan order is read once before the first
# measured read, so that every measured read follows a read, as in a running array. Against five reads
# before it, the reference slope then reads within 0.15% at tt and 0.24% at ss with the capacitors low,
# where 200 ns with the phases stopped left it 0.42% and 1.8% low; a first read of the sensing row
# reads within 0.1 mV at tt, 1.2 mV at ff and 2.7 mV at ss, and its start level 3 mV high
# (doc/notes/warm-up-reads.md). The sweep leads with a read of row 31, so that each of its points
# follows two reads.
READS_FIRST = 200e-9

# A lone held read of the sensing row at tt after 100 ns with the previous row selected and the phases
# stopped agrees with one after five reads within 0.8 mV at the output and 0.4 mV at the hold, closer
# than after one read (4 mV at the hold), so the lone reads of the sensing row at tt start there.
QUIET_FIRST = 100e-9

# largest time step; the default of the 0.5 ns print step costs a third more time points and moves a
# reading by 0.1 mV at most
TIME_STEP = 1e-9

# the trim runs at nominal supply and temperature, once for each process
TRIM_SUPPLY = 1.8
TRIM_TEMP = 27.0

# readings outside these windows mean a broken part or a bad contact; a reference reading
# carries the offset code's step, so it can be below zero
REFERENCE_WINDOW = (-0.4, 0.9)       # V, signal minus reference
START_WINDOW = (0.0, 1.2)            # V


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Conditions:
    supply: float
    temp: float


@dataclass(frozen=True)
class Read:
    reading: float       # signal minus reference at the output (V)
    signal: float        # signal hold at the output (V)
    start: float         # signal hold just before the excitation edge (V)
    probed: dict         # extra nodes just before the excitation edge (V)


class Bench:
    """ngspice decks of the channel, built on the corner's header and netlist."""

    def __init__(self, folder, header, netlist, quiet_start=False):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header_path = Path(header)
        self.header = Path(header).read_text()
        self.netlist = Path(netlist)
        self.runs = 0
        self.reads = {}
        self.quiet_start = quiet_start
        for pattern in (r"^\.temp\s", r"^\.param\s+vdd\s*="):
            if not re.search(pattern, self.header, re.M):
                raise SimulationError(f"header has no line matching {pattern}")
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    def deck_header(self, conditions):
        text = re.sub(r"^\.temp\s.*$", f".temp {conditions.temp:g}", self.header, flags=re.M)
        return re.sub(r"^\.param\s+vdd\s*=.*$", f".param vdd={conditions.supply:g}", text, flags=re.M)

    def run(self, name, conditions, body, sources=SOURCES):
        lines = [f"errcap tester {name}", self.deck_header(conditions), f".include {self.netlist}"]
        lines += [f".include {ROOT / source}" for source in sources]
        lines += [body, ".end", ""]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True, timeout=1800)
        log = self.folder / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        self.runs += 1
        errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
                  if re.match(r"\s*(error|.*\bfailed\b)", line, re.I)]
        if result.returncode != 0 or errors:
            raise SimulationError(f"{deck.name}: ngspice exit {result.returncode}; {'; '.join(errors[:3])}")
        return result.stdout

    @staticmethod
    def measures(output, names):
        values = {}
        for name in names:
            found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
            if len(found) != 1:
                raise SimulationError(f"measure {name} found {len(found)} times")
            value = float(found[0])
            if not math.isfinite(value):
                raise SimulationError(f"measure {name} is {value}")
            values[name] = value
        return values

    def monitor(self, conditions):
        body = "\n".join([
            "xrefcaps 0 0 0 monitor_top 0 refcaps",
            "vmeter monitor_top 0 dc 0 ac 1",
            ".control",
            "ac lin 1 1meg 1meg",
            "let capacitance = abs(imag(i(vmeter))) / (2 * pi * 1e6)",
            "print capacitance",
            ".endc",
        ])
        output = self.run("monitor", conditions, body, sources=[])
        return self.measures(output, ["capacitance"])["capacitance"]

    def read(self, name, conditions, row, gain, offset, csol=80e-15, excitation=RUNNING, probes=()):
        return self.scan(name, conditions, (row,), gain, offset, (csol,), excitation, probes)[0]

    def scan(self, name, conditions, rows, gain, offset, csols=None, excitation=RUNNING, probes=(), sweep=False):
        """Reads of consecutive rows in scan order, in one run, each sensing row on its own Csol (80 fF
        unless given); the excitation setting applies to the last read. A read is made once for each set
        of codes. With sweep, the offset code counts up by one a read from the code given."""
        csols = tuple(csols) if csols is not None else (80e-15,) * len(rows)
        if len(csols) != len(rows):
            raise SimulationError(f"{len(csols)} Csol values for {len(rows)} rows")
        keys = [(conditions, row, gain, offset + index if sweep else offset, csol,
                 excitation if index == len(rows) - 1 else RUNNING, tuple(probes))
                for index, (row, csol) in enumerate(zip(rows, csols))]
        if any(key not in self.reads for key in keys):
            reads = self.simulate(name, conditions, rows, gain, offset, csols, excitation, probes, sweep)
            for key, read in zip(keys, reads):
                self.reads[key] = read
        return [self.reads[key] for key in keys]

    def deck(self, name, conditions, body):
        lines = [f"errcap tester {name}", self.deck_header(conditions), f".include {self.netlist}"]
        lines += [f".include {ROOT / source}" for source in SOURCES]
        lines += [body, ".end", ""]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines))
        return deck

    def simulate(self, name, conditions, rows, gain, offset, csols, excitation, probes, sweep=False):
        if not rows or any((b - a) % ROWS != 1 for a, b in zip(rows, rows[1:])):
            raise SimulationError(f"rows {rows} are not consecutive in scan order")
        if excitation not in (RUNNING, HELD):
            raise SimulationError(f"excitation {excitation!r} is neither {RUNNING} nor {HELD}")

        # the reads follow power-up and the previous row's reads, or its quiet selection, in which the
        # bias settles
        first = QUIET_FIRST if self.quiet_start else READS_FIRST
        saved = ["v(out)", "v(xchannel.xhsig.hold)"]
        lines, names = [], []
        for index in range(len(rows)):
            start = first + index * timing.READ
            at_reference, at_signal = (start + at for at in timing.reading_times(0))
            before_edge = start + timing.excitation_edge(0) - 1e-9
            lines += [f"meas tran out_reference{index} find v(out) at={at_reference:.6g}",
                      f"meas tran out_signal{index} find v(out) at={at_signal:.6g}",
                      f"meas tran hold_start{index} find v(xchannel.xhsig.hold) at={before_edge:.6g}"]
            names += [f"out_reference{index}", f"out_signal{index}", f"hold_start{index}"]
            for probe, expression in probes:
                saved += re.findall(r"v\([^)]*\)", expression)
                lines += [f"let {probe}{index}_wave = {expression}",
                          f"meas tran {probe}{index} find {probe}{index}_wave at={before_edge:.6g}"]
                names.append(f"{probe}{index}")
        held = first + (len(rows) - 1) * timing.READ + timing.excitation_edge(0) if excitation == HELD else -1
        electrodes = " ".join(f"csol_row{row}={csol:.6g}" for row, csol in zip(rows, csols)
                              if row < REFERENCE_ROWS[0][0])
        if sweep and offset + len(rows) - 1 > 15:
            raise SimulationError(f"an offset sweep from code {offset} over {len(rows)} reads passes code 15")
        body = "\n".join([
            ".option klu",
            *([f".param offset_sweep=1 sweep_start={first + 10e-9:.6g}"] if sweep else []),
            f".param first_row={rows[0]} previous_row={(rows[0] - 1) % ROWS} scan_reads={len(rows)}",
            f".param row_change={first:.6g} gain_code={gain} offset_code={offset}",
            *([f".param {electrodes}"] if electrodes else []),
            f".param excitation={EXCITATION} excitation_held={held:.6g} preroll={first if self.quiet_start else 0:.6g}",
            ".control",
            "save " + " ".join(dict.fromkeys(saved)),
            f"tran 0.5n {at_signal + 1e-9:.6g} 0 {TIME_STEP:.6g} uic",
            *lines,
            ".endc",
        ])
        values = self.measures(self.run(name, conditions, body), names)
        return [Read(reading=values[f"out_signal{index}"] - values[f"out_reference{index}"],
                     signal=values[f"out_signal{index}"], start=values[f"hold_start{index}"],
                     probed={probe: values[f"{probe}{index}"] for probe, _ in probes})
                for index in range(len(rows))]


class Session:
    """ngspice in pipe mode, for a run that the tester stops, changes and resumes."""

    def __init__(self, folder, deck, timeout=1800):
        self.log = (Path(folder) / f"{Path(deck).stem}.log").open("w")
        self.timeout = timeout
        self.marks = 0
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(f"source {Path(deck).name}")

    def send(self, *commands):
        self.marks += 1
        mark = f"session_mark_{self.marks}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {mark}\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SimulationError(f"ngspice session: {error}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SimulationError(f"ngspice session ended before {mark}; {'; '.join(lines[-3:])}")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line.rstrip())
        errors = [line for line in lines if re.match(r"\s*(ngspice \d+ -> )?(error|.*\bfailed\b)", line, re.I)]
        if errors:
            self.close()
            raise SimulationError(f"ngspice session: {'; '.join(errors[:3])}")
        return "\n".join(lines)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()


class RereadBench(Bench):
    """Held reads of one row at one gain code, where the offset code of the second read depends on the
    first: the run selects the row for two reads, stops after the first, sets the new code on the pins
    (0.2 ns edges through their 1 kOhm, 15 ns into the second read's reset) and goes on. Any other read
    is a run of its own."""

    SLOTS = 2

    def __init__(self, folder, header, netlist, quiet_start=False):
        super().__init__(folder, header, netlist, quiet_start)
        self.session = None

    def read(self, name, conditions, row, gain, offset, csol=80e-15, excitation=RUNNING, probes=()):
        key = (conditions, row, gain, offset, csol, excitation, tuple(probes))
        if key in self.reads:
            return self.reads[key]
        if excitation != HELD or probes:
            return super().read(name, conditions, row, gain, offset, csol, excitation, probes)
        state = self.session
        if state is None:
            read = self.start(name, conditions, row, gain, offset, csol)
        elif state["plan"] == (conditions, row, gain, csol) and state["slot"] < self.SLOTS:
            read = self.carry_on(offset)
        else:
            self.finish()
            return super().read(name, conditions, row, gain, offset, csol, excitation, probes)
        self.reads[key] = read
        return read

    def times(self, slot):
        start = (QUIET_FIRST if self.quiet_start else READS_FIRST) + slot * timing.READ
        at_reference, at_signal = (start + at for at in timing.reading_times(0))
        return start, at_reference, at_signal, start + timing.excitation_edge(0)

    def measure(self, slot):
        _, at_reference, at_signal, edge = self.times(slot)
        output = self.session["run"].send(
            f"meas tran out_reference{slot} find v(out) at={at_reference:.6g}",
            f"meas tran out_signal{slot} find v(out) at={at_signal:.6g}",
            f"meas tran hold_start{slot} find v(xchannel.xhsig.hold) at={edge - 1e-9:.6g}")
        values = self.measures(output, [f"out_reference{slot}", f"out_signal{slot}", f"hold_start{slot}"])
        self.session["slot"] = slot + 1
        if self.session["slot"] == self.SLOTS:
            self.finish()
        return Read(reading=values[f"out_signal{slot}"] - values[f"out_reference{slot}"],
                    signal=values[f"out_signal{slot}"], start=values[f"hold_start{slot}"], probed={})

    def start(self, name, conditions, row, gain, offset, csol):
        first = QUIET_FIRST if self.quiet_start else READS_FIRST
        _, _, at_signal, edge = self.times(0)
        electrode = f".param csol_row{row}={csol:.6g}" if row < REFERENCE_ROWS[0][0] else ""
        body = "\n".join([
            ".option klu",
            f".param first_row={row} previous_row={(row - 1) % ROWS} scan_reads=1 first_row_slots={self.SLOTS}",
            f".param row_change={first:.6g} gain_code={gain} offset_code={offset}",
            electrode,
            f".param excitation={EXCITATION} excitation_held={edge:.6g} preroll={first if self.quiet_start else 0:.6g}",
        ])
        deck = self.deck(name, conditions, body)
        run = Session(self.folder, deck)
        self.runs += 1
        self.session = {"run": run, "plan": (conditions, row, gain, csol), "slot": 0, "code": offset}
        _, _, last_signal, _ = self.times(self.SLOTS - 1)
        run.send("save v(out) v(xchannel.xhsig.hold)", f"stop when time > {at_signal + 0.5e-9:.6g}",
                 f"tran 0.5n {last_signal + 1e-9:.6g} 0 {TIME_STEP:.6g} uic")
        return self.measure(0)

    def carry_on(self, offset):
        slot = self.session["slot"]
        start, _, at_signal, edge = self.times(slot)
        commands = ["delete all"]
        for position in range(4):
            step = ((offset >> position) & 1) - ((self.session["code"] >> position) & 1)
            commands.append(f"alter @vo{position}_sweep[pulse] = [ 0 {step * float(self.header_vdd()):.6g} "
                            f"{start + 15e-9:.6g} 0.2n 0.2n 1 2 ]")
        commands += [f"alter @vexc_held[pulse] = [ 0 {EXCITATION:.6g} {edge:.6g} 1n 1n 49n 1 ]",
                     f"stop when time > {at_signal + 0.5e-9:.6g}", "resume"]
        self.session["run"].send(*commands)
        return self.measure(slot)

    def header_vdd(self):
        return re.search(r"^\.param\s+vdd\s*=\s*(\S+)", self.deck_header(self.session["plan"][0]), re.M).group(1)

    def finish(self):
        if self.session is not None:
            self.session["run"].close()
            self.session = None


def log(message):
    print(message, file=sys.stderr, flush=True)


def reference_slope(bench, conditions, unit, gain, offset, then=None):
    """Slope of the two reference rows from one scan at the codes; `then` = (Csol, excitation) adds a
    read of the sensing row, next in scan order, which is returned too."""
    rows = tuple(row for row, _ in REFERENCE_ROWS)
    csols = [80e-15] * len(rows)
    excitation = RUNNING
    if then is not None:
        rows += (SENSING_ROW,)
        csols.append(then[0])
        excitation = then[1]
    name = f"references_g{gain}_o{offset}" + ("" if then is None else f"_row{SENSING_ROW}")
    reads = bench.scan(name, conditions, rows, gain, offset, csols, excitation)
    points = []
    for (row, units), read in zip(REFERENCE_ROWS, reads):
        check_window(f"reference row {row} reading", read.reading, *REFERENCE_WINDOW)
        points.append((units * unit, read.reading))
        log(f"row {row} ({units} U): reading {read.reading * 1e3:.2f} mV")
    (c_low, r_low), (c_high, r_high) = sorted(points)
    return points, (r_high - r_low) / (c_high - c_low), (reads[-1] if then is not None else None)


def trim_gain(bench, conditions, then=None):
    """Gain code from the references, verified; returns the code, the reference slope against target,
    the slope, the monitor's unit cell and the `then` read made at that code."""
    target = TARGET_SENSITIVITY / (compression_factor() * SENSING_GAIN)

    # monitor scales the references to absolute
    unit = unit_from_monitor(bench.monitor(conditions), MONITOR_UNITS)
    log(f"monitor: unit cell {unit * 1e15:.3f} fF")

    # gain from the two references at nominal codes; the sensing row's read that follows them is
    # kept in case the nominal code is the one
    points, slope, after = reference_slope(bench, conditions, unit, NOMINAL_GAIN, NOMINAL_OFFSET, then)
    gain = gain_code(points, NOMINAL_GAIN, target, CF0_UNITS, LSB_UNITS)
    log(f"reference slope {slope * 1e-12:.4f} mV/fF, target {target * 1e-12:.4f}, gain code {gain}")

    # verify; the neighbour is read only when the error is near half a step or more,
    # because the estimate of Cf0 in unit cells can put the code one off
    if gain != NOMINAL_GAIN:
        _, slope, after = reference_slope(bench, conditions, unit, gain, NOMINAL_OFFSET, then)
    error = slope / target - 1
    if abs(error) > NEIGHBOUR_SHARE * LSB_UNITS / (CF0_UNITS + gain * LSB_UNITS):
        neighbour = gain + (1 if error > 0 else -1)
        if 0 <= neighbour <= 15:
            _, neighbour_slope, neighbour_after = reference_slope(bench, conditions, unit, neighbour, NOMINAL_OFFSET,
                                                                  then)
            if abs(neighbour_slope / target - 1) < abs(error):
                gain, slope, after = neighbour, neighbour_slope, neighbour_after
                error = slope / target - 1
    log(f"gain code {gain}: reference slope {slope * 1e-12:.4f} mV/fF ({error * 100:+.2f} %)")
    if abs(error) > 0.03:
        raise TrimError(f"gain verify: reference slope {error * 100:+.2f} % from target at code {gain}")
    return gain, error, slope, unit, after


def offset_step(gain, slope=None, unit=None):
    """Start-level step of one offset code: the LSB's charge from vaux over Cf, through the path gain.
    With a measured reference slope (V/F) and the monitor's unit cell, the path gain and Cf are the
    part's own; otherwise they are the design's at the gain code."""
    if slope is not None and unit is not None:
        return VAUX * OFFSET_LSB_UNITS * unit * slope / EXCITATION
    return VAUX * OFFSET_LSB_UNITS * PATH_GAIN / (CF0_UNITS + gain * LSB_UNITS)


def start_level(bench, conditions, gain, offset, first=None):
    """A start-level read of the sensing row at the codes, its falling edge held, from the output."""
    read = first or bench.read(f"start_g{gain}_o{offset}", conditions, SENSING_ROW, gain, offset, excitation=HELD)
    check_window(f"start level at offset code {offset}", read.signal, *START_WINDOW)
    return read


def trim_offset(bench, conditions, gain, step, first=None):
    """Offset code from a read at the nominal code and the step, verified; returns the code, its read and
    the nominal code's read. `first` is a held read at the nominal code made already."""
    aim = START_TARGET - START_SHIFT
    nominal = start_level(bench, conditions, gain, NOMINAL_OFFSET, first)
    offset = offset_code(nominal.signal, NOMINAL_OFFSET, step, aim)
    trimmed = start_level(bench, conditions, gain, offset) if offset != NOMINAL_OFFSET else nominal
    log(f"held start {nominal.signal:.4f} V at code {NOMINAL_OFFSET} (hold {nominal.start:.4f} V before the edge), "
        f"step {step * 1e3:.2f} mV, code {offset}: {trimmed.signal:.4f} V (hold {trimmed.start:.4f} V)")

    # a verify read that misses by more than half a step gives the code again from the step that the
    # two reads measured, or from the design's step if they share a code
    if abs(trimmed.signal - aim) > 0.5 * step:
        measured = (nominal.signal - trimmed.signal) / (offset - NOMINAL_OFFSET) if offset != NOMINAL_OFFSET else step
        try:
            neighbour = offset_code(trimmed.signal, offset, measured if measured > 0 else step, aim)
        except TrimError:
            neighbour = offset
        if neighbour == offset:
            neighbour = offset + (1 if trimmed.signal > aim else -1)
        if 0 <= neighbour <= 15:
            level = start_level(bench, conditions, gain, neighbour)
            log(f"code {neighbour}: {level.signal:.4f} V (hold {level.start:.4f} V)")
            if abs(level.signal - aim) < abs(trimmed.signal - aim):
                offset, trimmed = neighbour, level
    if abs(trimmed.signal - aim) > step:
        raise TrimError(f"offset verify: held start level {trimmed.signal:.4f} V at code {offset}")
    return offset, trimmed, nominal


def trim(bench):
    """Production trim at nominal supply and temperature; returns the codes and the untrimmed start
    level, the hold before the edge at the trimmed gain and the nominal offset code."""
    trimming = Conditions(TRIM_SUPPLY, TRIM_TEMP)
    gain, _, slope, unit, first = trim_gain(bench, trimming, then=(80e-15, HELD))
    offset, _, nominal = trim_offset(bench, trimming, gain, offset_step(gain, slope, unit), first)
    return gain, offset, nominal.start


def sweep(bench, conditions, gain, offset):
    """The five Csol points as one scan of consecutive sensing rows, each on its own Csol."""
    rows = tuple(SENSING_ROW + index for index in range(len(CSOL_POINTS)))
    reference = ("reference", "v(xchannel.xhref.hold)")
    leading = (SENSING_ROW - 1) % ROWS
    reads = bench.scan("sweep", conditions, (leading,) + rows, gain, offset, (80e-15,) + CSOL_POINTS,
                       probes=[reference])[1:]
    readings, starts, references = [], [], []
    for csol, read in zip(CSOL_POINTS, reads):
        readings.append(read.reading)
        starts.append(read.start)
        references.append(read.probed["reference"])
        log(f"Csol {csol * 1e15:.0f} fF: reading {read.reading * 1e3:.2f} mV, start {read.start:.4f} V, "
            f"reference hold {read.probed['reference']:.4f} V")
    slope, _, inl = best_fit(CSOL_POINTS, readings)
    return slope, inl, max(starts, key=lambda start: abs(start - START_TARGET)), min(references)


def environment(quiet_start=False, kind=Bench):
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    corner = Conditions(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    bench = kind(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], quiet_start)
    return bench, corner


def main_trim():
    bench, corner = environment()
    gain, offset, untrimmed = trim(bench)

    # the codes are frozen; the part now runs at the corner's own supply and temperature
    slope, inl, start, reference = sweep(bench, corner, gain, offset)
    print(f"sens_mv_per_ff = {slope * 1e-12:.4f}")
    print(f"inl_pct_fs = {inl:.4f}")
    print(f"start_v = {start:.4f}")
    print(f"reference_v = {reference:.4f}")
    print(f"start_untrimmed_v = {untrimmed:.4f}")
    print(f"gain_code = {gain}")
    print(f"offset_code = {offset}")
    print(f"simulations = {bench.runs}")


def main_mismatch():
    bench, corner = environment()
    trimming = Conditions(TRIM_SUPPLY, TRIM_TEMP)

    # end-point slope of the sensing pixel at the frozen codes; where the corner is the trim's own
    # conditions, its 10 fF read is the one that follows the verified references in their scan
    low, high = CSOL_POINTS[0], CSOL_POINTS[-1]
    gain, error, _, _, after = trim_gain(bench, trimming, then=(low, RUNNING) if corner == trimming else None)
    if after is None:
        after = bench.read("sensing_low", corner, SENSING_ROW, gain, NOMINAL_OFFSET, csol=low)

    # the lone read at tt starts after the quiet selection of the row before it
    lone = Bench(bench.folder / "lone", bench.header_path, bench.netlist, quiet_start=corner_process() == "tt")
    last = lone.read("sensing_high", corner, SENSING_ROW, gain, NOMINAL_OFFSET, csol=high)
    bench.runs += lone.runs
    slope = (last.reading - after.reading) / (high - low)
    print(f"sens_mv_per_ff = {slope * 1e-12:.4f}")
    print(f"reference_error_pct = {error * 100:.3f}")
    print(f"gain_code = {gain}")
    print(f"simulations = {bench.runs}")


def corner_process():
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise SimulationError("not run by signoff: SIGNOFF_PROCESS unset")
    return process


def main_offset():
    # the offset bench reads only the sensing row, alone, at tt
    process = corner_process()
    if process != "tt":
        raise SimulationError(f"the offset bench starts its reads after a quiet 100 ns, which holds at tt only, "
                              f"not at process {process}")
    bench, corner = environment(quiet_start=True, kind=RereadBench)
    offset, trimmed, nominal = trim_offset(bench, corner, NOMINAL_GAIN, offset_step(NOMINAL_GAIN))

    # the row judges the hold just before the excitation edge, which a held read shares with a running one
    bench.finish()
    print(f"start_v = {trimmed.start:.4f}")
    print(f"start_untrimmed_v = {nominal.start:.4f}")
    print(f"offset_code = {offset}")
    print(f"simulations = {bench.runs}")


def main_offset_sweep():
    """Start level over every offset code at the corner, nominal gain code: sixteen consecutive rows in one
    scan, the code counting up by one a read, each level the signal hold just before its falling edge."""
    bench, corner = environment()
    reads = bench.scan("offset_sweep", corner, tuple(range(16)), NOMINAL_GAIN, 0, sweep=True)
    levels = [read.start for read in reads]
    steps = [high - low for high, low in zip(levels, levels[1:])]
    mean = (levels[0] - levels[-1]) / 15
    if not mean > 0:
        raise SimulationError(f"start level rises over the offset codes ({levels[0]:.4f} to {levels[-1]:.4f} V)")
    for code, level in enumerate(levels):
        print(f"start_code{code}_v = {level:.5f}")
    for bit in range(4):
        print(f"bit{bit}_mv = {(levels[0] - levels[2 ** bit]) * 1e3:.3f}")
    print(f"step_mv = {mean * 1e3:.3f}")
    print(f"step_min_mv = {min(steps) * 1e3:.3f}")
    print(f"step_max_mv = {max(steps) * 1e3:.3f}")
    print(f"dnl_lsb = {max(abs(step / mean - 1) for step in steps):.4f}")


def main_offset_step():
    bench, corner = environment()
    unit = unit_from_monitor(bench.monitor(corner), MONITOR_UNITS)
    _, slope, _ = reference_slope(bench, corner, unit, NOMINAL_GAIN, NOMINAL_OFFSET)
    at_zero = start_level(bench, corner, NOMINAL_GAIN, 0).signal
    plate = ("plate", "v(xchannel.xcolumn.xpix0.xoffset_q2) - v(vaux)")
    probe = 6
    read = bench.read("start_plate", corner, SENSING_ROW, NOMINAL_GAIN, probe, excitation=HELD, probes=[plate])
    moved = at_zero - read.signal

    # the code's unit cells lifted by vaux, through the same Cf and path gain as the excitation
    expected = probe * offset_step(NOMINAL_GAIN, slope, unit)
    print(f"offset_code{probe}_mv = {moved * 1e3:.3f}")
    print(f"offset_expected_mv = {expected * 1e3:.3f}")
    print(f"step_error_pct = {(moved / expected - 1) * 100:.3f}")
    print(f"plate_error_mv = {abs(read.probed['plate']) * 1e3:.4f}")


if __name__ == "__main__":
    commands = {"trim": main_trim, "mismatch": main_mismatch, "offset": main_offset, "offset_step": main_offset_step,
                "offset_sweep": main_offset_sweep}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        raise SystemExit(f"usage: python3 -m errcap.tester {{{'|'.join(commands)}}}")
    try:
        commands[sys.argv[1]]()
    except (SimulationError, TrimError, OSError, subprocess.SubprocessError) as error:
        print(f"tester: {error}", file=sys.stderr)
        sys.exit(1)
