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


def read(dut, name):
    value = getattr(dut, name).value
    if not value.is_resolvable:
        raise ModelError(f"{name} is {value} (unknown)")
    return int(value)


def drive_sample(dut, phase, frequency):
    ring, pre_early, pre_late, cnt_early, cnt_late = sample_bits(phase, frequency or STOPPED_HZ)
    dut.ring.value = ring
    dut.pre_early.value = pre_early
    dut.pre_late.value = pre_late
    dut.cnt_early.value = cnt_early
    dut.cnt_late.value = cnt_late


def n_target_column(raw, writes, name):
    """N_TARGET of each cycle from its read one edge later; a write cycle takes its neighbours'"""
    column = list(raw)
    for cycle in sorted(writes):
        before = next((raw[k] for k in range(cycle - 1, -1, -1) if k not in writes), None)
        after = next((raw[k] for k in range(cycle + 1, len(raw)) if k not in writes), None)
        known = {value for value in (before, after) if value is not None}
        if len(known) != 1:
            raise ModelError(f"scenario {name}: N_TARGET unknown around the write at cycle {cycle}")
        column[cycle] = known.pop()
    return column


async def run_scenario(dut, scenario):
    dco = Dco(scenario.table)
    supply = scenario.supply or (1.0,) * scenario.cycles
    phase = scenario.phase0 % WRAP_PERIODS
    frequency = 0.0

    # reset, with the preset inputs steady from here on
    preset = scenario.preset
    dut.rst_n.value = 0
    dut.preset_en.value = int(preset is not None)
    dut.preset_coarse.value = preset[0] if preset else 0
    dut.preset_fine.value = preset[1] if preset else 0
    dut.preset_n.value = preset[2] if preset else 0
    dut.reg_addr.value = ADDR_N_TARGET
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.dvfs_req.value = 0
    dut.dvfs_n.value = 0
    drive_sample(dut, phase, 0.0)
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    columns = {name: [] for name in FIELDS}
    raw_n_target = []
    for cycle in range(-SYNC_EDGES, scenario.cycles + 1):
        await FallingEdge(dut.clk)
        values = {name: read(dut, name) for name in OUTPUTS}
        if cycle >= 1:
            raw_n_target.append(values["reg_rdata"] & 0x1F)
        if cycle == scenario.cycles:
            break

        # sample at this edge, taken with the frequency of the cycle before it
        drive_sample(dut, phase, frequency)
        running = values["bias_en"] and not scenario.dead
        multiplier = supply[cycle] if cycle >= 0 else 1.0
        frequency = dco.frequency(values["coarse"], values["fine"]) * multiplier if running else 0.0
        phase = (phase + frequency / F_REF) % WRAP_PERIODS

        # inputs of this cycle
        address, data = scenario.writes.get(cycle, (ADDR_N_TARGET, 0))
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = int(cycle in scenario.writes)
        dut.dvfs_req.value = int(cycle in scenario.requests)
        dut.dvfs_n.value = scenario.requests.get(cycle, 0)

        if cycle >= 0:
            columns["frequency"].append(frequency)
            for name in FIELDS:
                if name not in ("frequency", "n_target"):
                    columns[name].append(values[name])

    columns["n_target"] = n_target_column(raw_n_target, scenario.writes, scenario.name)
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
