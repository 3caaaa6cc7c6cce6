import pytest

from model.noise_sources import NoiseData, NoiseDataError, Source, load, save


def data(count=12, **change):
    source = Source("ring_n1", "ring", "a", [1e3] * count, [1e-22] * count, [1e-15] * count)
    values = dict(corner="ss", coarse=20, fine=128, f0_hz=4e9, phases=[k / count for k in range(count)],
                  sources=[source], tap_jitter_s=1e-13)
    values.update(change)
    return NoiseData(**values)


def test_round_trip(tmp_path):
    save(data(), tmp_path / "noise.json")
    back = load(tmp_path / "noise.json")
    assert back.sources[0].isf_s_per_c == [1e3] * 12
    assert back.f0_hz == 4e9


def test_missing_and_garbled(tmp_path):
    with pytest.raises(NoiseDataError):
        load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(NoiseDataError):
        load(tmp_path / "bad.json")


@pytest.mark.parametrize("change", [dict(phases=[0.5, 0.0] + [0.9] * 10), dict(f0_hz=0.0),
                                    dict(sources=[]), dict(tap_jitter_s=-1.0)])
def test_rejects(change):
    with pytest.raises(NoiseDataError):
        data(**change).check()


def test_rejects_short_source():
    bad = data()
    bad.sources[0].white_a2_hz = [1e-22] * 11
    with pytest.raises(NoiseDataError):
        bad.check()
    bad = data()
    bad.sources[0].flicker_a2 = [-1e-15] * 12
    with pytest.raises(NoiseDataError):
        bad.check()
