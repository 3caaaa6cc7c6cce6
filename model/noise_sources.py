"""noise sources of the ring as the noise and kick benches measure them"""

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

GROUPS = ("ring", "mirror", "tap")


class NoiseDataError(ValueError):
    """missing, garbled or inconsistent noise data"""


@dataclass
class Source:
    """one device (or resistor) and the node that its noise current enters

    isf_s_per_c: edge-time shift of the ring per charge put on the node at each
    phase, later edges positive. white_a2_hz and flicker_a2 give the one-sided
    current noise into the node at each phase: S(f) = white_a2_hz + flicker_a2 / f.
    """
    name: str
    group: str
    node: str
    isf_s_per_c: list
    white_a2_hz: list
    flicker_a2: list


@dataclass
class NoiseData:
    """sources sampled at the same phases of one ring period

    phases are fractions of the period from the rising edge of node a at half
    supply. tap_jitter_s is the rms edge jitter that the tap buffers add to
    the sampled taps, which does not accumulate.
    """
    corner: str
    coarse: int
    fine: int
    f0_hz: float
    phases: list
    sources: list = field(default_factory=list)
    tap_jitter_s: float = 0.0

    def check(self):
        if not (self.f0_hz > 0 and math.isfinite(self.f0_hz)):
            raise NoiseDataError(f"ring frequency {self.f0_hz}")
        count = len(self.phases)
        if count < 8:
            raise NoiseDataError(f"{count} phases, wanted at least 8")
        if any(not 0 <= p < 1 for p in self.phases) or sorted(self.phases) != list(self.phases):
            raise NoiseDataError("phases must rise within [0, 1)")
        if not self.sources:
            raise NoiseDataError("no sources")
        if not (self.tap_jitter_s >= 0 and math.isfinite(self.tap_jitter_s)):
            raise NoiseDataError(f"tap jitter {self.tap_jitter_s}")
        names = set()
        for source in self.sources:
            if source.name in names:
                raise NoiseDataError(f"source {source.name} twice")
            names.add(source.name)
            if source.group not in GROUPS:
                raise NoiseDataError(f"{source.name}: group {source.group}")
            for key in ("isf_s_per_c", "white_a2_hz", "flicker_a2"):
                values = getattr(source, key)
                if len(values) != count:
                    raise NoiseDataError(f"{source.name}: {len(values)} values of {key}, wanted {count}")
                if any(not math.isfinite(v) for v in values):
                    raise NoiseDataError(f"{source.name}: {key} not finite")
            if any(v < 0 for v in source.white_a2_hz) or any(v < 0 for v in source.flicker_a2):
                raise NoiseDataError(f"{source.name}: negative noise")
        return self


def save(data, path):
    data.check()
    Path(path).write_text(json.dumps(asdict(data), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseDataError(f"missing {path}")
    try:
        raw = json.loads(path.read_text())
        sources = [Source(**item) for item in raw.pop("sources")]
        data = NoiseData(sources=sources, **raw)
    except (ValueError, TypeError, KeyError) as error:
        raise NoiseDataError(f"{path}: {error}") from error
    return data.check()
