"""ngspice runs for the benches, one folder a simulation"""

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# lines in an ngspice log that void a run
FATAL = [
    re.compile(r"timestep too small", re.I),
    re.compile(r"aborted", re.I),
    re.compile(r"^\s*error", re.I | re.M),
    re.compile(r"singular matrix", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown (sub)?circuit", re.I),
    re.compile(r"\bmeas(ure)?\b.*\bfailed", re.I),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Every run yields to the closed-loop bench, whose transient at the fast corner is the longest
# single run of the whole signoff and sets its wall time while every bench shares the cores.
BACKGROUND_NICE = 10


def workers(jobs):
    """threads for jobs runs, never more than the cores that this process may use"""
    if jobs < 1:
        raise SimError(f"{jobs} jobs")
    return min(jobs, len(os.sched_getaffinity(0)))


class SimError(RuntimeError):
    """a simulation failed, aborted or left a measure undefined"""


class DeckError(ValueError):
    """a deck whose text cannot be read"""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    params: dict = field(default_factory=dict)
    rewrite: object = None

    @classmethod
    def from_env(cls, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                               "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not env.get(k)]
        if missing:
            raise SimError("not started by signoff: " + ", ".join(missing) + " unset")
        header, netlist = Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimError(f"missing {path}")
        params = {}
        for key in ("res_scale", "cap_scale", "wire_scale"):
            value = env.get("SIGNOFF_" + key.upper())
            if value is None:
                raise SimError(f"SIGNOFF_{key.upper()} unset")
            params[key] = float(value)
        return cls(name=env["SIGNOFF_CORNER"], process=env.get("SIGNOFF_PROCESS", ""),
                   vdd=float(env["SIGNOFF_VDD"]), temp=float(env["SIGNOFF_TEMP"]),
                   header=header, netlist=netlist, folder=Path(env["SIGNOFF_DIR"]),
                   params=params)

    def includes(self):
        """the lines that put models, corner and cells into a deck"""
        return f".include {self.header}\n.include {self.netlist}\n"

    def finish(self, deck):
        """the deck as it is run, after this corner's netlist rewrite if it has one"""
        return deck if self.rewrite is None else self.rewrite(deck)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise DeckError("continuation line with nothing to continue")
            lines[-1] = lines[-1].rstrip() + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def inline(text, keep, origin="deck", depth=0):
    """(line, origin) pairs, with every include outside `keep` replaced by its lines"""
    if depth > 8:
        raise DeckError("includes nested too deep")
    result = []
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise DeckError(f"unreadable include: {line}")
            path = Path(words[1].strip("\"'"))
            if path.resolve() in keep:
                result.append((line, origin))
                continue
            if not path.is_file():
                raise DeckError(f"missing include {path}")
            result += inline(path.read_text(), keep, "library", depth + 1)
        else:
            result.append((line, origin))
    return result


def osdi_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT unset")
    path = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise SimError(f"missing {path}")
    return path


def check_log(text):
    """raise on any sign of a failed or aborted run"""
    for pattern in FATAL:
        hit = pattern.search(text)
        if hit:
            line = text[max(0, text.rfind("\n", 0, hit.start()) + 1):text.find("\n", hit.end())]
            raise SimError("ngspice: " + line.strip())


def parse_values(text, names):
    """values printed as 'name = number'; every name must be there, once defined"""
    values = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
        if not hits:
            raise SimError(f"no value for {name}")
        values[name] = float(hits[-1])
    return values


def command(name, foreground=False):
    """ngspice in batch on one deck, at background priority unless asked otherwise"""
    line = ["ngspice", "-b", f"{name}.sp"]
    return line if foreground else ["nice", "-n", str(BACKGROUND_NICE), *line]


def run(deck, folder, name="run", values=(), foreground=False):
    """run one deck in its own folder; returns the named printed values and the log"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi_path()}\n")
    (folder / f"{name}.sp").write_text(deck)
    proc = subprocess.run(command(name, foreground), cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    (folder / f"{name}.log").write_text(log)
    check_log(log)
    if proc.returncode != 0:
        raise SimError(f"ngspice exit {proc.returncode} in {folder / name}.log")
    return parse_values(log, values), log


def read_wrdata(path, count):
    """columns of an ngspice wrdata file with `count` vectors: time and each value"""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise SimError(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"unreadable {path}: {error}") from error
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise SimError(f"{path}: {data.shape[1]} columns, {data.shape[0]} rows, wanted {2 * count}")
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(count)]


def figure(name, value, digits=6):
    """print one figure for signoff"""
    print(f"{name} = {value:.{digits}g}", flush=True)


def child_cpu():
    """user and system seconds of every finished child process, ngspice and the tools"""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
