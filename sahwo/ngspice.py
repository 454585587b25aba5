import os
import re
import resource
import subprocess
from pathlib import Path

from .frequency import frequency
from .waveform import STOP_TOLERANCE, WaveformError, differential, load

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "bench" / "harness.sp"
MARK = "@@sahwo-done@@"
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|no such command|"
                   r"is not a valid|undefined parameter|unable to open|cannot open|too (few|many) parameters|"
                   r"could not find|unknown subckt", re.I)

# FREQUENCY POINTS
SETTLE = 1e-9
STEP = 0.5e-12
POINT_STOP = 2e-9
LO = ["v(lop)", "v(lon)"]


class SpiceError(RuntimeError):
    pass


def write_deck(folder, title, vt, wide, code, kick="8m"):
    """Deck of the harness with the corner's header and cells from signoff, VTUNE held and EN on."""
    folder = Path(folder)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SpiceError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    deck = folder / "bench.sp"
    deck.write_text("\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param vt={vt} wide={wide} code={code} kick={kick}",
        f".include {HARNESS}",
        "VENB enb 0 0",
        ".end",
    ]) + "\n")
    return deck


class Session:
    """One ngspice process in pipe mode, so that a mismatch sample holds across every point of a run."""

    def __init__(self, deck, folder, transcript="session.log"):
        self.folder = Path(folder)
        self.log = open(self.folder / transcript, "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"):
            self.command(line)

    def command(self, text):
        self.log.write(f"> {text}\n")
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SpiceError(f"ngspice ended during '{text}' (see {self.log.name})")
            if line.strip() == MARK:
                break
            self.log.write(line)
            lines.append(line.rstrip())
        self.log.flush()
        bad = [line for line in lines if ERROR.search(line)]
        if bad:
            raise SpiceError(f"'{text}': {bad[0].strip()} (see {self.log.name})")
        return lines

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        code = self.process.wait()
        self.log.close()
        return code

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        code = self.close()
        if kind is None and code != 0:
            raise SpiceError(f"ngspice exited with {code}")

    def point(self, name, stop, vectors, **params):
        """Transient from the operating point with the parameters changed, written to name in the folder."""
        for key, value in params.items():
            self.command(f"alterparam {key}={value}")
        self.command("reset")
        self.command("delete all")
        self.command("save " + " ".join(vectors))
        self.command(f"tran {STEP:g} {stop:g} 0 {STEP:g}")
        path = self.folder / name
        self.command(f"wrdata {name} " + " ".join(vectors))
        wave = load(path)
        end = float(wave["time"][-1])
        if abs(end - stop) > STOP_TOLERANCE * stop:
            raise WaveformError(f"{path}: waveform ends at {end:.9g} s, the transient stops at {stop:.9g} s")
        return wave

    def frequency(self, name, stop, vectors=LO, **params):
        wave = self.point(name, stop, vectors, **params)
        return frequency(wave["time"], differential(wave, "v(lop)", "v(lon)"), SETTLE, stop), wave


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def probe(session, vt=1.1):
    """Frequency at one band code from a short point with only the LO saved, for the band search."""
    def measure(code):
        hertz, _ = session.frequency(f"probe_{code}", POINT_STOP, code=code, vt=vt)
        return hertz
    return measure
