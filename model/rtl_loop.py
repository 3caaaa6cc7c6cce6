"""the control logic in Icarus under cocotb, closed around the model's DCO, samplers and count"""

import math
import pickle
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model.dco import COARSE_CODES, FINE_CODES, Dco, ModelError
from model.loop import F_REF, ki_register

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SIMULATION_ONLY = {"tileclk_cosim.sv"}
TOPLEVEL = "tileclk_ctrl"
PLANT = "model.rtl_plant"

SCENARIO_FILE = "scenarios.pickle"
RESULT_FILE = "traces.pickle"
FOLDER_VARIABLE = "TILECLK_RTL_LOOP"

N_MIN, N_MAX = 8, 16
REGISTERS = 16
ADDR_KI = 0x0
ADDR_N_TARGET = 0x1

FIELDS = ("frequency", "coarse", "fine", "n_target", "lock", "lol", "fine_limit", "cal_done",
          "cal_fail", "clk_en", "bias_en", "dvfs_ack", "dvfs_refused")
FLAGS = ("lock", "lol", "fine_limit", "cal_done", "cal_fail", "clk_en", "bias_en", "dvfs_ack",
         "dvfs_refused")


class RtlLoopError(ModelError):
    """the simulator failed, crashed or ended before every scenario was run"""


def _integer(value, low, high, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ModelError(f"{what} {value!r} is not an integer in {low}..{high}")
    return int(value)


@dataclass(frozen=True)
class Scenario:
    name: str
    table: dict
    cycles: int
    supply: object = None
    preset: object = None
    requests: dict = field(default_factory=dict)
    writes: dict = field(default_factory=dict)
    ki: object = None
    dead: bool = False
    phase0: float = 0.0
    reads: dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.strip():
            raise ModelError(f"scenario name {self.name!r} is not a name")
        where = f"scenario {self.name}"
        cycles = _integer(self.cycles, 1, 10**7, f"{where}: cycles")
        dco = Dco(self.table)
        for coarse in range(COARSE_CODES):
            if (coarse, 0) not in self.table or (coarse, FINE_CODES - 1) not in self.table:
                raise ModelError(f"{where}: the table lacks band {coarse} at fine 0 or "
                                 f"{FINE_CODES - 1}, and the logic may set any code")

        if self.supply is not None:
            supply = np.asarray(self.supply, dtype=float)
            if supply.shape != (cycles,):
                raise ModelError(f"{where}: supply needs {cycles} values, got shape {supply.shape}")
            if not np.all(np.isfinite(supply) & (supply > 0)):
                raise ModelError(f"{where}: supply multipliers must be positive and finite")
            object.__setattr__(self, "supply", tuple(float(value) for value in supply))

        if self.preset is not None:
            try:
                coarse, fine, n = self.preset
            except (TypeError, ValueError):
                raise ModelError(f"{where}: preset {self.preset!r} is not (coarse, fine, n)") from None
            preset = (_integer(coarse, 0, 63, f"{where}: preset coarse"),
                      _integer(fine, 0, 255, f"{where}: preset fine"),
                      _integer(n, N_MIN, N_MAX, f"{where}: preset n"))
            dco.frequency(preset[0], preset[1])
            object.__setattr__(self, "preset", preset)

        if not isinstance(self.requests, dict) or not isinstance(self.writes, dict):
            raise ModelError(f"{where}: requests and writes must be dicts keyed by cycle")
        requests = {_integer(cycle, 0, cycles - 1, f"{where}: request cycle"):
                    _integer(n, N_MIN, N_MAX, f"{where}: requested N")
                    for cycle, n in self.requests.items()}
        writes = {}
        for cycle, write in self.writes.items():
            cycle = _integer(cycle, 0, cycles - 1, f"{where}: write cycle")
            try:
                address, data = write
            except (TypeError, ValueError):
                raise ModelError(f"{where}: write {write!r} is not (address, data)") from None
            writes[cycle] = (_integer(address, 0, REGISTERS - 1, f"{where}: write address"),
                             _integer(data, 0, 0xFFFF, f"{where}: write data"))
        if self.ki is not None:
            if 0 in writes:
                raise ModelError(f"{where}: ki and a write both want cycle 0")
            writes[0] = (ADDR_KI, ki_register(self.ki))
        if not isinstance(self.reads, dict):
            raise ModelError(f"{where}: reads must be a dict of cycle to address")
        reads = {_integer(cycle, 0, cycles - 1, f"{where}: read cycle"):
                 _integer(address, 0, REGISTERS - 1, f"{where}: read address")
                 for cycle, address in self.reads.items()}
        if set(reads) & set(writes):
            raise ModelError(f"{where}: a read and a write both want cycle {min(set(reads) & set(writes))}")
        object.__setattr__(self, "requests", requests)
        object.__setattr__(self, "writes", writes)
        object.__setattr__(self, "reads", reads)

        if not isinstance(self.dead, bool):
            raise ModelError(f"{where}: dead must be True or False")
        if not (isinstance(self.phase0, (int, float)) and math.isfinite(self.phase0)):
            raise ModelError(f"{where}: phase0 {self.phase0!r} is not a finite number")


@dataclass
class RtlTrace:
    """one entry a reference cycle after reset release"""
    f_ref: float
    frequency: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    n_target: np.ndarray
    lock: np.ndarray
    lol: np.ndarray
    fine_limit: np.ndarray
    cal_done: np.ndarray
    cal_fail: np.ndarray
    clk_en: np.ndarray
    bias_en: np.ndarray
    dvfs_ack: np.ndarray
    dvfs_refused: np.ndarray
    reads: dict = field(default_factory=dict)

    @property
    def target(self):
        return self.n_target * self.f_ref

    @property
    def times(self):
        """start of every cycle in s"""
        return np.arange(self.frequency.size) / self.f_ref


def sources():
    files = sorted(path for path in RTL.glob("*.sv") if path.name not in SIMULATION_ONLY)
    if not any(path.name == f"{TOPLEVEL}.sv" for path in files):
        raise RtlLoopError(f"no {TOPLEVEL}.sv in {RTL}")
    return files


def _trace(scenario, columns):
    if not isinstance(columns, dict) or set(columns) != set(FIELDS) | {"reads"}:
        raise RtlLoopError(f"scenario {scenario.name}: the plant returned no whole trace")
    reads = columns["reads"]
    if not isinstance(reads, dict) or set(reads) != set(scenario.reads):
        raise RtlLoopError(f"scenario {scenario.name}: the plant returned other reads than asked")
    arrays = {}
    for name in FIELDS:
        values = np.asarray(columns[name], dtype=float if name == "frequency" else int)
        if values.shape != (scenario.cycles,):
            raise RtlLoopError(f"scenario {scenario.name}: {name} has {values.size} cycles, "
                               f"expected {scenario.cycles}")
        arrays[name] = values.astype(bool) if name in FLAGS else values
    return RtlTrace(F_REF, **arrays, reads=dict(reads))


def run(scenarios, folder):
    """{name: RtlTrace} of every scenario, all in one Icarus run"""
    scenarios = list(scenarios)
    if not scenarios:
        raise ModelError("no scenario to run")
    for scenario in scenarios:
        if not isinstance(scenario, Scenario):
            raise ModelError(f"{scenario!r} is not a Scenario")
    names = [scenario.name for scenario in scenarios]
    if len(set(names)) != len(names):
        raise ModelError("scenario names must be unique")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RtlLoopError(f"{tool} not found")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RtlLoopError(f"cocotb is not installed: {error}") from None

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / RESULT_FILE
    result_path.unlink(missing_ok=True)
    (folder / SCENARIO_FILE).write_bytes(pickle.dumps(scenarios))

    # the plant is imported inside Icarus with this process's sys.path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=folder / "build",
                     always=True, timescale=("1ps", "1ps"), log_file=folder / "build.log")
        runner.test(test_module=PLANT, hdl_toplevel=TOPLEVEL, build_dir=folder / "build",
                    test_dir=folder, results_xml=str(folder / "results.xml"),
                    extra_env={FOLDER_VARIABLE: str(folder)}, seed=1,
                    log_file=folder / "sim.log")
    except (SystemExit, RuntimeError) as error:
        raise RtlLoopError(f"Icarus run failed ({error}), see {folder}") from None

    return read_traces(result_path, scenarios)


def read_traces(path, scenarios):
    """the plant's traces of every scenario, whole, or the error that stopped it"""
    path = Path(path)
    if not path.is_file():
        raise RtlLoopError(f"the plant wrote no traces, see {path.parent / 'sim.log'}")
    try:
        result = pickle.loads(path.read_bytes())
    except Exception as error:
        raise RtlLoopError(f"cannot read {path}: {error}") from None
    if not isinstance(result, dict):
        raise RtlLoopError(f"{path} holds no traces")
    if result.get("error"):
        raise ModelError(result["error"])
    traces = result.get("traces")
    if not isinstance(traces, dict):
        raise RtlLoopError(f"{path} holds no traces")
    missing = [scenario.name for scenario in scenarios if scenario.name not in traces]
    if missing:
        raise RtlLoopError(f"scenarios not run: {', '.join(missing)}")
    return {scenario.name: _trace(scenario, traces[scenario.name]) for scenario in scenarios}
