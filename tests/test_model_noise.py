import re
from pathlib import Path

import numpy as np
import pytest

from bench import model as bench
from bench.loop import ki_default
from model import jitter
from model.dco import ModelError, load_table
from model.loop import preset_code
from model.noise_sources import NoiseData, NoiseDataError, Source

ROOT = Path(__file__).parent.parent
COUNT = 16


def data(tap=1e-13, sources=True):
    theta = np.arange(COUNT) / COUNT
    ring = Source("ring_n1", "ring", "a", list(1e3 * (0.3 + np.sin(2 * np.pi * theta))), [1.6e-22] * COUNT,
                  [1e-15] * COUNT)
    mirror = Source("mirror_r", "mirror", "nbias", [300.0] * COUNT, [1e-22] * COUNT, [2e-16] * COUNT)
    return NoiseData("ss", 2, 185, 4e9, list(theta), [ring, mirror] if sources else [], tap)


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture(scope="module")
def slow():
    table = load_table(ROOT / "tests" / "cases" / "dco_table_ss.csv")
    return (table, *preset_code(table, 16, 0.0))


STEPS = [jitter.CarryStep(-1e-12, -0.5e-12, 64), jitter.CarryStep(-6e-12, 5e-12, 128),
         jitter.CarryStep(-2e-12, 1.5e-12, 192)]


def test_noise_figures_print_every_part(slow, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(bench, "NOISE_CYCLES", 1 << 13)
    table, coarse, fine = slow
    bench.noise_figures(table, coarse, fine, ki_default(), data(), STEPS[::-1], tmp_path)
    output = capsys.readouterr()
    values = printed(output.out)
    placements = ["table", "carry_63", "carry_127", "carry_191"]
    for name in ("jitter_ps", "jitter_ring_ps", "jitter_mirror_ps", "jitter_quantization_ps", "flicker_corner_mhz",
                 "pn_1mhz_dbc", "jitter_count_quantization_ps", *(f"jitter_{place}_ps" for place in placements)):
        assert name in values
    assert values["carry_step_up_63_ps"] == pytest.approx(-1.0)
    assert values["carry_step_down_127_ps"] == pytest.approx(5.0)
    assert values["carry_step_up_191_ps"] == pytest.approx(-2.0)
    worst = max(placements, key=lambda place: values[f"jitter_{place}_ps"])
    assert values["jitter_ps"] == values[f"jitter_{worst}_ps"]
    assert f"jitter_ps from the {worst.replace('_', ' ')} placement" in output.err
    assert values["jitter_ring_ps"] > values["jitter_mirror_ps"] > 0
    for place in placements[1:]:
        assert values[f"carry_crossings_{place}"] > 0
        assert (tmp_path / f"closed_loop_{place}.txt").is_file()
    # the largest step sits on 127/128, so the code settled there comes out worst of the carries
    assert values["jitter_carry_127_ps"] > max(values["jitter_carry_63_ps"], values["jitter_carry_191_ps"])


def test_noise_figures_without_a_carry_fail(slow, tmp_path):
    table, coarse, fine = slow
    with pytest.raises(ModelError):
        bench.noise_figures(table, coarse, fine, ki_default(), data(), STEPS[:2], tmp_path)


def test_noise_figures_without_sources_fail(slow, tmp_path):
    table, coarse, fine = slow
    with pytest.raises(NoiseDataError):
        bench.noise_figures(table, coarse, fine, ki_default(), data(sources=False), STEPS, tmp_path)


def test_plot_needs_its_run(tmp_path):
    from bench import plot_phase_noise
    with pytest.raises((SystemExit, NoiseDataError)):
        plot_phase_noise.main(tmp_path, tmp_path / "out.png", "none")
