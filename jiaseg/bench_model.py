"""The model bench: block runs, the fit of jiaseg_pa, and its P1dB against the transistors."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import envelope, rf
from .bench_rf import SMALL_SIGNAL_CYCLES, by_input, part, step_table
from .waves import MeasurementError, read_spliced, read_wrdata

MODEL_OSDI = "build/jiaseg_pa.osdi"
MODEL_STEP = 0.5e-3          # volts of input amplitude between points of the model sweep
MODEL_TOP = 3.15             # volts, 13.95 dBm available, inside the driver run's top step of 14 dBm
TRIM_TEMP_C = 27
HELD_CODE = "held_code.txt"   # written by benches/model_macro.sp when its trim ends
# The macro's sweep is the longest run of the bench, so the two block runs beside it yield to it
# when the cores are short.
BLOCK_NICENESS = 10
TRIM_TEMP_TOLERANCE_C = 0.5
SPICE_TROUBLE = re.compile(r"\berror\b|cannot open|failed to load|no such file|timestep too small|aborted"
                           r"|is not available|not a valid", re.IGNORECASE)


class Run:
    """One run folder of the bench with the corner's header and cell netlist."""

    def __init__(self, directory, header, netlist, root):
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise MeasurementError(f"missing {path}")
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.root = root

    def fill(self, text):
        for name, value in (("$SIGNOFF_HEADER", self.header), ("$SIGNOFF_NETLIST", self.netlist),
                            ("$SIGNOFF_DIR", self.directory), ("$ROOT", self.root)):
            text = text.replace(name, value)
        return text

    def copy_filled(self, bench_file):
        """A copy of a bench file in the run folder, with its paths filled in."""
        with open(os.path.join(self.root, bench_file)) as handle:
            text = self.fill(handle.read())
        target = os.path.join(self.directory, os.path.basename(bench_file))
        with open(target, "w") as handle:
            handle.write(text)
        return target

    def spiceinit(self):
        """Kit and model OSDI libraries for the runs; the kit's come from the header's library."""
        with open(self.header) as handle:
            header = handle.read()
        found = re.search(r"^\.lib\s+(\S+)/models/\S+", header, re.MULTILINE)
        if found is None:
            raise MeasurementError(f"{self.header}: no .lib line of the kit")
        osdi_folder = os.path.join(found.group(1), "osdi")
        model = os.path.join(self.root, MODEL_OSDI)
        libraries = [os.path.join(osdi_folder, name)
                     for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        for path in libraries + [model]:
            if not os.path.isfile(path):
                raise MeasurementError(f"missing {path}")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {path}" for path in libraries + [model]]
        with open(os.path.join(self.directory, ".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def start(self, name, deck_text, niceness=0):
        """Starts a deck in the run folder. Its Spice.wait() ends it and checks its log."""
        deck = os.path.join(self.directory, f"{name}.sp")
        log = os.path.join(self.directory, f"{name}.log")
        with open(deck, "w") as handle:
            handle.write(deck_text)
        handle = open(log, "w")
        command = ["ngspice", "-b", deck]
        if niceness:
            command = ["nice", "-n", str(niceness)] + command
        process = subprocess.Popen(command, cwd=self.directory, stdout=handle, stderr=subprocess.STDOUT)
        return Spice(name, process, handle, log)

    def ngspice(self, name, deck_text, niceness=0):
        """Runs a deck in the run folder and fails on a non-zero exit or an error line."""
        return self.start(name, deck_text, niceness).wait()


class Spice:
    """One ngspice run in progress."""

    def __init__(self, name, process, handle, log):
        self.name = name
        self.process = process
        self.handle = handle
        self.log = log

    def wait(self):
        status = self.process.wait()
        self.handle.close()
        with open(self.log) as handle:
            trouble = [line.strip() for line in handle if SPICE_TROUBLE.search(line)]
        if status != 0 or trouble:
            detail = trouble[0] if trouble else f"exit status {status}"
            raise MeasurementError(f"ngspice run {self.name} failed ({self.log}): {detail}")
        return self.log

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.handle.close()


# BLOCK RUNS

def segments_include(setting, path):
    """Enable sources of the stage for one, two or four segments, in mission mode."""
    lines = []
    for segment in range(4):
        on = segment < setting
        lines.append(f"vs{segment} s{segment} 0 {'{vdd}' if on else 0}")
        lines.append(f"vs{segment}b s{segment}b 0 {0 if on else '{vdd}'}")
    lines.append("vsenseb sense_enb 0 {vdd}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def bias_include(code, path):
    """The bias block with a held code on the level-shifted bit lines, sense on the stage's."""
    if not 0 <= code <= 255:
        raise MeasurementError(f"trim code {code} lies outside 0 to 255")
    lines = []
    for bit in range(8):
        on = (code >> bit) & 1
        lines.append(f"vd{bit} d{bit} 0 {'{vdd}' if on else 0}")
        lines.append(f"vd{bit}b d{bit}b 0 {0 if on else '{vdd}'}")
    bits = " ".join(f"d{bit}" for bit in range(8))
    complements = " ".join(f"d{bit}b" for bit in range(8))
    lines.append(f"xbiasblock vdd 0 {bits} {complements} vg vdrv sense ref jiaseg_bias")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def trim_code(log):
    """The code of the macro's trim and the temperature read during it, from its run log. The trim
    must have finished cleanly at 27 C."""
    with open(log) as handle:
        text = handle.read()
    figures = {}
    for name in ("trim_temp_c", "trim_code", "trim_done_flag", "trim_fault_flag"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{log}: {len(found)} lines of {name}, expected one")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"{log}: {name} reads {found[0]}") from error
    if abs(figures["trim_temp_c"] - TRIM_TEMP_C) > TRIM_TEMP_TOLERANCE_C:
        raise MeasurementError(f"{log}: the trim ran at {figures['trim_temp_c']} C, not {TRIM_TEMP_C} C")
    if figures["trim_done_flag"] != 1 or figures["trim_fault_flag"] != 0:
        raise MeasurementError(f"{log}: the trim did not finish cleanly")
    if figures["trim_code"] != int(figures["trim_code"]):
        raise MeasurementError(f"{log}: trim code {figures['trim_code']} is not whole")
    return int(figures["trim_code"]), figures["trim_temp_c"]


def block_run(run, block, setting, code):
    """Table of one block run (see envelope.block_steps) for a setting and held code."""
    name = f"{block}_{setting}"
    folder = os.path.join(run.directory, name)
    os.makedirs(folder, exist_ok=True)
    segments_include(setting, os.path.join(folder, "segments.inc"))
    bias_include(code, os.path.join(folder, "bias.inc"))
    inner = Run(folder, run.header, run.netlist, run.root)
    inner.spiceinit()
    with open(os.path.join(run.root, f"benches/model_{block}.sp")) as handle:
        inner.ngspice(name, inner.fill(handle.read()), niceness=BLOCK_NICENESS)
    sweep = os.path.join(folder, "block_sweep.txt")
    small = os.path.join(folder, "block_small.txt")
    if block == "driver":
        waves = read_spliced(sweep, small, ["drive", "out", "current"])
        waves["reference"] = waves["drive"]
    else:
        waves = read_spliced(sweep, small, ["drive", "reference", "out", "current"])
    return envelope.block_steps(waves)


def fit(run, setting, code):
    """Fitted parameters of a setting and the largest AM-AM error of the fits in dB. The driver
    and stage runs are independent, so they run side by side."""
    with ThreadPoolExecutor(2) as pool:
        driver_run = pool.submit(block_run, run, "driver", setting, code)
        stage_run = pool.submit(block_run, run, "stage", setting, code)
        driver, stage = driver_run.result(), stage_run.result()
    np.savetxt(os.path.join(run.directory, f"driver_{setting}.txt"), driver,
               header="source peak V, bus peak V, bus phase deg, driver current A")
    np.savetxt(os.path.join(run.directory, f"stage_{setting}.txt"), stage,
               header="bus peak V, output peak V, output phase deg, stage current A")
    return envelope.fit_setting(driver, stage)


# MODEL RUN

def model_sweep(run, fits, setting):
    """Input amplitude, output amplitude, phase and supply current of the compiled model."""
    card = envelope.model_card("pa", fits)
    start = envelope.source_peak(envelope.SMALL_SIGNAL_DBM)
    deck = (f"jiaseg model bench: envelope model, {setting} segments\n\n{card}"
            f"vin ain 0 dc 0\nvsup vsup 0 dc 2.5\n"
            f"npa ain aout phase vsup 0 pa segments={setting}\n"
            "raout aout 0 1g\nrphase phase 0 1g\n\n"
            f".control\ndc vin {start:.9g} {MODEL_TOP} {MODEL_STEP}\n"
            "let isupply = -i(vsup)\n"
            "wrdata model_sweep.txt v(aout) v(phase) isupply\nquit 0\n.endc\n.end\n")
    run.spiceinit()
    run.ngspice(f"model_{setting}", deck)
    waves = read_wrdata(os.path.join(run.directory, "model_sweep.txt"), ["out", "phase", "current"])
    return waves["time"], waves["out"], waves["phase"], waves["current"]


# TRANSISTOR SWEEP

def start_macro(run):
    """Starts the macro's run: the trim at 27 C, then the four-segment sweep with the held code."""
    # tester.inc names the logic's co-simulation library under $ROOT, which only signoff fills in
    # for its own decks, so the macro deck takes a filled copy from the run folder.
    run.copy_filled("benches/tester.inc")
    with open(os.path.join(run.root, "benches/model_macro.sp")) as handle:
        text = handle.read().replace("$ROOT/benches/tester.inc", "$SIGNOFF_DIR/tester.inc")
    for name in (HELD_CODE, "macro_sweep.txt", "macro_small.txt", "macro_marks.txt"):
        if os.path.exists(os.path.join(run.directory, name)):
            os.remove(os.path.join(run.directory, name))
    run.spiceinit()
    return run.start("macro", run.fill(text))


def held_code(run, macro):
    """The code and temperature of the macro's trim, read from the file that the macro writes when
    its trim ends. Waits for its four lines while the macro runs."""
    path = os.path.join(run.directory, HELD_CODE)
    while True:
        ended = macro.process.poll() is not None
        if os.path.isfile(path):
            with open(path) as handle:
                text = handle.read()
            if text.endswith("\n") and len(text.splitlines()) == 4:
                return trim_code(path)
        if ended:
            macro.wait()
            raise MeasurementError(f"the macro run ended without writing {HELD_CODE}")
        time.sleep(1)


def transistor_p1db(run, macro):
    """Four-segment output P1dB of the macro with the held code, once its run has ended, the code
    and the trim's temperature from its log."""
    log = macro.wait()
    waves = read_spliced(os.path.join(run.directory, "macro_sweep.txt"),
                         os.path.join(run.directory, "macro_small.txt"), ["out", "psupply", "source"])
    try:
        with open(os.path.join(run.directory, "macro_marks.txt")) as handle:
            start, small_end, sweep_end = [float(word) for word in handle.read().split()]
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the marks of the macro run: {error}") from error
    small = step_table(part(waves, start, small_end), cycles=SMALL_SIGNAL_CYCLES)
    sweep = step_table(part(waves, small_end, sweep_end))
    if len(small) != 1 or len(sweep) < 3:
        raise MeasurementError(f"{len(small)} small-signal and {len(sweep)} sweep steps found")
    sweep = by_input(sweep)
    code, trim_temp = trim_code(log)
    return rf.p1db(sweep[:, 0], sweep[:, 1], small[0, 1] - small[0, 0])[1], code, trim_temp


def figures(run):
    """Fitted model and transistor P1dB of four segments, as (name, value) pairs. The block runs
    hold the code of the macro's trim, so they start when its trim has ended and run beside its
    sweep."""
    macro = start_macro(run)
    try:
        code, _ = held_code(run, macro)
        fits = {}
        fits[4], fit_error = fit(run, 4, code)
    except BaseException:
        macro.stop()
        raise
    transistor, logged_code, trim_temp = transistor_p1db(run, macro)
    if logged_code != code:
        raise MeasurementError(f"the macro's log holds code {logged_code} and {HELD_CODE} {code}")
    with open(os.path.join(run.directory, "jiaseg_pa.model"), "w") as handle:
        handle.write(envelope.model_card("pa", fits))
    amplitude_in, amplitude_out, _, _ = model_sweep(run, fits, 4)
    model = envelope.model_p1db(amplitude_in, amplitude_out)
    return [
        ("model_p1db_dbm", model),
        ("transistor_p1db_dbm", transistor),
        ("p1db_error_db", envelope.p1db_error(model, transistor)),
        ("fit_error_db", fit_error),
        ("held_code", code),
        ("trim_temp_c", trim_temp),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        directory = argv[0] if argv else os.environ["SIGNOFF_DIR"]
        run = Run(os.path.abspath(directory), os.environ.get("SIGNOFF_HEADER", ""),
                  os.environ.get("SIGNOFF_NETLIST", ""), os.getcwd())
        results = figures(run)
    except (KeyError, OSError, MeasurementError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
