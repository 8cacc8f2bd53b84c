import os
import re
import subprocess
import threading
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import measure

START = 0.1e-9                 # quiet time before the first edge
SETTLE_OHMS = 1e5              # settling time per farad of load at drive 1
SETTLE_BASE = 0.5e-9
STEP_MOST = 100e-12            # the time step control bounds the step at each edge, so this bounds it only where all is quiet
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
ABSTOL = 1e-12                 # ngspice's default current tolerance, which bounds the leakage noise
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")
FAILED = re.compile(r"(?im)^.*(\berror\b|aborted|timestep too small).*$")


class SessionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transient:
    """The related input turns over and back; other inputs hold their side levels."""
    arc: object
    slew: float
    load: float        # on the arc's own output
    drive: int
    light: float = 0.0  # on every other output
    start_level: int = 0

    def loads(self, outputs):
        return {pin: self.load if pin == self.arc.pin else self.light for pin in outputs}

    @property
    def ramp(self):
        return self.slew / (measure.SLEW_HIGH - measure.SLEW_LOW)

    @property
    def window(self):
        return self.ramp + SETTLE_BASE + SETTLE_OHMS * self.load / self.drive

    @property
    def middles(self):
        first = START + self.ramp / 2
        return first, first + self.window

    @property
    def stop(self):
        return self.middles[1] + self.window

    @property
    def step(self):
        return STEP_MOST

    def windows(self):
        """(input middle, window start, window end) of each edge."""
        first, second = self.middles
        return [(first, first - self.ramp / 2, second - self.ramp / 2), (second, second - self.ramp / 2, self.stop)]

    def levels(self, inputs, vdd):
        """{input: PWL points} for this run."""
        side = dict(self.arc.side)
        found = {}
        for pin in inputs:
            if pin != self.arc.related:
                found[pin] = [(0, side[pin] * vdd), (1, side[pin] * vdd)]
                continue
            low, high = (self.start_level, 1 - self.start_level)
            first, second = self.middles
            half = self.ramp / 2
            found[pin] = [(0, low * vdd), (first - half, low * vdd), (first + half, high * vdd),
                          (second - half, high * vdd), (second + half, low * vdd), (1, low * vdd)]
        return found


@dataclass
class Session:
    """One ngspice process for one cell at one corner."""
    cell: object
    corner: object
    netlist: Path
    folder: Path
    options: str
    transients: list = field(default_factory=list)
    states: list = field(default_factory=list)   # input vectors for leakage

    def node(self, port):
        return port.lower()

    def circuit(self, pdk_root=None):
        """The deck's lines up to its control block."""
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise SessionError("PDK_ROOT is not set")
        # The fixed transient options come last, as in signoff's own runs, so a configured one would be lost.
        fixed = {word.split("=")[0].lower() for word in OPTIONS.split()}
        if clash := sorted(fixed & {word.split("=")[0].lower() for word in self.options.split()}):
            raise SessionError(f"[spice] options set {', '.join(clash)}, which the characteriser fixes")
        models = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        cell, vdd = self.cell, self.corner.vdd
        lines = [f"* {cell.name} at {self.corner.name}",
                 f'.lib "{models}" {self.corner.process}',
                 f".option {self.options}",
                 f".temp {self.corner.temp}",
                 f'.include "{self.netlist}"',
                 f"xdut {' '.join(map(self.node, cell.ports))} {cell.name}",
                 *(f"v{self.node(port)} {self.node(port)} 0 {vdd}" for port in cell.supplies), "vvss vss 0 0"]
        lines += [f"v{self.node(pin)} {self.node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
        lines += [f".param load_{self.node(pin)}=1f" for pin in cell.outputs]
        lines += [f"c{self.node(pin)} {self.node(pin)} 0 {{load_{self.node(pin)}}}" for pin in cell.outputs]
        return lines + self.initial_lines() + [f".option noinit {OPTIONS}"]

    def initial_lines(self):
        return []

    def load_lines(self, loads):
        # A new load resets the circuit, which drops earlier alters, so the sources are altered after it.
        return [f"alterparam load_{self.node(pin)}={load:.6g}" for pin, load in loads.items()] + ["reset"]

    def transient_lines(self, run, name):
        """Alter the sources to the run's waveforms, simulate and write the probes to name."""
        lines = []
        for pin, points in run.levels(self.cell.inputs, self.corner.vdd).items():
            pairs = " ".join(f"{time:.10g} {volts:.6g}" for time, volts in points)
            lines.append(f"alter @v{self.node(pin)}[pwl] = [ {pairs} ]")
        # ngspice counts accepted time points from the last reset, so the count is read on each side of the run.
        return lines + ["rusage accept", f"tran {run.step / 10:.4g} {run.stop:.10g} 0 {run.step:.4g}", "rusage accept",
                        f"wrdata {name} {' '.join(self.probes())}", "destroy all"]

    def deck(self, pdk_root=None):
        cell, vdd = self.cell, self.corner.vdd
        lines = self.circuit(pdk_root) + [".control", "set wr_singlescale", "save " + " ".join(self.probes())]

        # TRANSIENTS
        loads = None
        for index, run in enumerate(self.transients):
            if run.loads(cell.outputs) != loads:
                loads = run.loads(cell.outputs)
                lines += self.load_lines(loads)
            lines += self.transient_lines(run, f"t{index}.txt")

        # LEAKAGE
        for index, state in enumerate(self.states):
            for pin in cell.inputs:
                volts = state[pin] * vdd
                lines.append(f"alter @v{self.node(pin)}[pwl] = [ 0 {volts:.6g} 1 {volts:.6g} ]")
            lines.append("op")
            for name, text in self.leakage_terms(index, state).items():
                lines += [f"let {name} = {text}", f"print {name}"]
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    @property
    def supply(self):
        """The current probes of the supplies, whose sum is the energy drawn."""
        return tuple(f"i(v{self.node(port)})" for port in self.cell.supplies)

    def probes(self):
        cell = self.cell
        return ([f"v({self.node(pin)})" for pin in cell.inputs + cell.outputs]
                + list(self.supply) + [f"i(v{self.node(pin)})" for pin in cell.inputs])

    def leakage_terms(self, index, state):
        """Power drawn from every source, and each output's level."""
        vdd = self.corner.vdd
        power = " - ".join(f"{vdd} * {probe}" for probe in self.supply)
        power = f"-{power}" + "".join(f" - {state[pin] * vdd} * i(v{self.node(pin)})" for pin in self.cell.inputs)
        return {f"leak{index}": power} | {f"out{index}_{self.node(pin)}": f"v({self.node(pin)})" for pin in self.cell.outputs}

    def run(self, ngspice="ngspice", minutes=30):
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in self.folder.glob("t*.txt"):
            stale.unlink()
        if not self.netlist.exists():
            raise SessionError(f"{self.cell.name}: no netlist {self.netlist}")
        (self.folder / "session.sp").write_text(self.deck())
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        log = self.folder / "session.log"
        environment = os.environ | {"SPICE_USERINIT_DIR": str(self.folder.resolve())}
        try:
            done = subprocess.run([ngspice, "-b", "session.sp"], cwd=self.folder, env=environment,
                                  capture_output=True, text=True, timeout=minutes * 60)
        except FileNotFoundError:
            raise SessionError(f"{ngspice} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SessionError(f"{self.cell.name} at {self.corner.name}: ngspice ran past {minutes} minutes") from None
        log.write_text(done.stdout + done.stderr)
        return self.read(done.returncode, done.stdout + done.stderr)

    def read(self, code, text):
        """{"edges": [[Edge, Edge] per transient], "leakage": [watts per state], "points": {kind: (runs, time points)}}.

        An edge's energy is internal: the CV2 of every output that rose is taken off.
        """
        where = f"{self.cell.name} at {self.corner.name}"
        if code != 0:
            raise SessionError(f"{where}: ngspice exited with {code}; see {self.folder / 'session.log'}")
        if failed := FAILED.search(text):
            raise SessionError(f"{where}: ngspice says {failed[0].strip()!r}; see {self.folder / 'session.log'}")
        cell, vdd, probes = self.cell, self.corner.vdd, self.probes()
        edges = []
        try:
            points = sum(measure.time_points(text, len(self.transients)))
            for index, run in enumerate(self.transients):
                waves = measure.read_waves(self.folder / f"t{index}.txt", probes, run.stop)
                source = f"i(v{self.node(run.arc.related)})"
                pair = []
                for number, window in enumerate(run.windows()):
                    edge = measure.edge(waves, f"v({self.node(run.arc.pin)})", source, self.supply, vdd, *window)
                    rising_input = (number == 0) != bool(run.start_level)
                    if (edge.input_charge > 0) != rising_input:
                        raise measure.MeasureError(f"{run.arc.related} took {edge.input_charge:.3g} C on its "
                                                   f"{'rising' if rising_input else 'falling'} edge")
                    risen = [load for pin, load in run.loads(cell.outputs).items()
                             if measure.rose(waves, f"v({self.node(pin)})", vdd, *window[1:])]
                    pair.append(replace(edge, energy=edge.energy - sum(risen) * vdd ** 2))
                edges.append(pair)
            leakage = []
            for index, state in enumerate(self.states):
                names = list(self.leakage_terms(index, state))
                values = measure.read_prints(text, names)
                for pin in cell.outputs:
                    level = values[f"out{index}_{self.node(pin)}"]
                    if abs(level - cell.value(pin, state) * vdd) > measure.SETTLED * vdd:
                        raise measure.MeasureError(f"{pin} is at {level:.3g} V with inputs {state}")
                watts = values[f"leak{index}"]
                if watts < -ABSTOL * vdd:
                    raise measure.MeasureError(f"the cell gives {watts:.3g} W back with inputs {state}")
                # Within the solver's tolerance a figure is noise, which is written as no leakage.
                leakage.append(max(watts, 0.0))
        except measure.MeasureError as error:
            raise SessionError(f"{where}: {error}") from None
        return {"edges": edges, "leakage": leakage, "points": {"delay": (len(self.transients), points)} if self.transients else {}}


class Pipe:
    """An ngspice process that takes its commands on stdin, for searches that need each answer before the next run.

    Every command and answer is kept in session.log, and the commands alone in session.commands, which
    ngspice -p replays.
    """

    def __init__(self, folder, ngspice="ngspice", minutes=30, where=""):
        self.folder, self.ngspice, self.minutes, self.where = Path(folder), ngspice, minutes, where
        self.process, self.timer, self.count = None, None, 0

    def open(self, deck):
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in [*self.folder.glob("*.txt"), self.folder / "session.log", self.folder / "session.commands"]:
            stale.unlink(missing_ok=True)
        (self.folder / "session.sp").write_text(deck)
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environment = os.environ | {"SPICE_USERINIT_DIR": str(self.folder.resolve())}
        try:
            self.process = subprocess.Popen([self.ngspice, "-p"], cwd=self.folder, env=environment, text=True, bufsize=1,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SessionError(f"{self.ngspice} is not on PATH") from None
        # A hung ngspice is killed, which ends the read below.
        self.timer = threading.Timer(self.minutes * 60, self.process.kill)
        self.timer.daemon = True
        self.timer.start()
        return self.send(["set noaskquit", "source session.sp", "set wr_singlescale"])

    def send(self, lines):
        """ngspice's answer to the lines; any error stops the session."""
        self.count += 1
        mark = f"@@ answer {self.count} @@"
        text = "\n".join(lines) + f"\necho {mark}\n"
        with open(self.folder / "session.commands", "a") as commands:
            commands.write("\n".join(lines) + "\n")
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SessionError(f"{self.where}: ngspice stopped; see {self.folder / 'session.log'}") from None
        answer = []
        while (line := self.process.stdout.readline()) and line.strip() != mark:
            answer.append(line)
        answer = "".join(answer)
        with open(self.folder / "session.log", "a") as log:
            log.write(answer + (f"{mark}\n" if line else ""))
        if not line:
            killed = not self.timer.is_alive()
            raise SessionError(f"{self.where}: ngspice " + (f"ran past {self.minutes} minutes" if killed else "stopped")
                               + f"; see {self.folder / 'session.log'}")
        if failed := FAILED.search(answer):
            raise SessionError(f"{self.where}: ngspice says {failed[0].strip()!r}; see {self.folder / 'session.log'}")
        return answer

    def close(self):
        if self.process is None:
            return
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
        except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        finally:
            self.timer.cancel()
            for stream in (self.process.stdin, self.process.stdout):
                if not stream.closed:
                    stream.close()
            self.process = None
