from bench import dco_sweep


def ring(coarse, fine, fastest=6.5e9, slowest=1.2e9):
    """a table whose period is linear in the coarse code, fine 255 about 20% above fine 0"""
    period = 1 / fastest + (1 / slowest - 1 / fastest) * coarse / 63
    return 1.2 / period / (1 + 0.2 * (1 - fine / 255))


def fake_sweep(monkeypatch, frequency):
    """dco_sweep.sweep answered from frequency(coarse, fine); returns the codes of each call, sorted"""
    calls = []

    def sweep(corner, codes, folder, jobs=3, **options):
        calls.append(sorted(codes))
        return {code: frequency(*code) for code in codes}
    monkeypatch.setattr(dco_sweep, "sweep", sweep)
    return calls
