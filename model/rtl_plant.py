"""cocotb test that closes tileclk_ctrl around the model's DCO; model/rtl_loop.py starts it"""

import os
import pickle
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from model.dco import Dco
from model.loop import F_REF, WRAP_PERIODS
from model.rtl_loop import (ADDR_N_TARGET, FIELDS, FOLDER_VARIABLE, RESULT_FILE, SCENARIO_FILE,
                            ModelError)
from model.sampling import sample_bits

RESET_CYCLES = 4

# tileclk_reset_sync holds the logic for two more edges after rst_n rises,
# so cycle 0 begins at the third rising edge
SYNC_EDGES = 2

# a stopped ring is sampled with its counter settled
STOPPED_HZ = 1.0

OUTPUTS = ("coarse", "fine", "lock", "lol", "fine_limit", "cal_done", "cal_fail", "clk_en",
           "bias_en", "dvfs_ack", "dvfs_refused", "reg_rdata")


class Inputs:
    """input ports of the logic, each written only when its value changes"""

    def __init__(self, dut):
        self.dut = dut
        self.values = {}

    def __setitem__(self, name, value):
        if self.values.get(name) != value:
            getattr(self.dut, name).value = value
            self.values[name] = value


def read(dut, name):
    value = getattr(dut, name).value
    if not value.is_resolvable:
        raise ModelError(f"{name} is {value} (unknown)")
    return int(value)


def drive_sample(inputs, phase, frequency):
    bits = sample_bits(phase, frequency or STOPPED_HZ)
    for name, value in zip(("ring", "pre_early", "pre_late", "cnt_early", "cnt_late"), bits):
        inputs[name] = value


def n_target_column(raw, busy, name):
    """N_TARGET of each cycle from its read one edge later; a cycle whose register port is
    busy takes its neighbours' value, which must agree"""
    column = list(raw)
    for cycle in sorted(busy):
        before = next((raw[k] for k in range(cycle - 1, -1, -1) if k not in busy), None)
        after = next((raw[k] for k in range(cycle + 1, len(raw)) if k not in busy), None)
        known = {value for value in (before, after) if value is not None}
        if len(known) != 1:
            raise ModelError(f"scenario {name}: N_TARGET unknown around the register access "
                             f"at cycle {cycle}")
        column[cycle] = known.pop()
    return column


async def run_scenario(dut, scenario):
    dco = Dco(scenario.table)
    supply = scenario.supply or (1.0,) * scenario.cycles
    phase = scenario.phase0 % WRAP_PERIODS
    frequency = 0.0

    # reset, with the preset inputs steady from here on
    preset = scenario.preset
    inputs = Inputs(dut)
    inputs["rst_n"] = 0
    inputs["preset_en"] = int(preset is not None)
    inputs["preset_coarse"] = preset[0] if preset else 0
    inputs["preset_fine"] = preset[1] if preset else 0
    inputs["preset_n"] = preset[2] if preset else 0
    inputs["reg_addr"] = ADDR_N_TARGET
    inputs["reg_wdata"] = 0
    inputs["reg_we"] = 0
    inputs["dvfs_req"] = 0
    inputs["dvfs_n"] = 0
    drive_sample(inputs, phase, 0.0)
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    inputs["rst_n"] = 1

    columns = {name: [] for name in FIELDS}
    raw_n_target = []
    reads = {}
    for cycle in range(-SYNC_EDGES, scenario.cycles + 1):
        await FallingEdge(dut.clk)
        values = {name: read(dut, name) for name in OUTPUTS}
        if cycle >= 1:
            raw_n_target.append(values["reg_rdata"] & 0x1F)
            if cycle - 1 in scenario.reads:
                reads[cycle - 1] = values["reg_rdata"]
        if cycle == scenario.cycles:
            break

        # sample at this edge, taken with the frequency of the cycle before it
        drive_sample(inputs, phase, frequency)
        running = values["bias_en"] and not scenario.dead
        multiplier = supply[cycle] if cycle >= 0 else 1.0
        frequency = dco.frequency(values["coarse"], values["fine"]) * multiplier if running else 0.0
        phase = (phase + frequency / F_REF) % WRAP_PERIODS

        # inputs of this cycle
        address, data = scenario.writes.get(cycle, (scenario.reads.get(cycle, ADDR_N_TARGET), 0))
        inputs["reg_addr"] = address
        inputs["reg_wdata"] = data
        inputs["reg_we"] = int(cycle in scenario.writes)
        inputs["dvfs_req"] = int(cycle in scenario.requests)
        inputs["dvfs_n"] = scenario.requests.get(cycle, 0)

        if cycle >= 0:
            columns["frequency"].append(frequency)
            for name in FIELDS:
                if name not in ("frequency", "n_target"):
                    columns[name].append(values[name])

    columns["n_target"] = n_target_column(raw_n_target, set(scenario.writes) | set(scenario.reads),
                                          scenario.name)
    columns["reads"] = reads
    return columns


@cocotb.test()
async def closed_loop(dut):
    folder = Path(os.environ[FOLDER_VARIABLE])
    scenarios = pickle.loads((folder / SCENARIO_FILE).read_bytes())
    period_ps = round(1e12 / F_REF)
    Clock(dut.clk, period_ps, unit="ps").start(start_high=False)

    traces = {}
    name = None
    try:
        for scenario in scenarios:
            name = scenario.name
            traces[name] = await run_scenario(dut, scenario)
    except Exception as error:
        (folder / RESULT_FILE).write_bytes(pickle.dumps({"error": f"scenario {name}: {error}"}))
        raise
    (folder / RESULT_FILE).write_bytes(pickle.dumps({"traces": traces}))
