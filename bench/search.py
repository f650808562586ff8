"""ctrl's band search, with each 64-cycle count replaced by the ring's frequency at the preset level."""
import math
import re

from common import BenchError, compose, simulate, supply

PRESET_DECK = "bench/tb_temphold.sp"

BITS = (16, 8, 4, 2, 1)


class Search:
    """A binary search from the top bit that keeps a trial band unless it runs faster than the target. It ends on
    the last kept band or on the band above it, which is the last refused one, whichever runs nearer the target,
    and on band 0 when every trial was faster. ctrl compares counts, so it decides the same within one count
    (1.6 %) of the target."""

    def __init__(self, target):
        self.target = target
        self.band = 0
        self.step = 0
        self.found = {}

    def trial(self):
        """The band to measure next, or None once the search has ended."""
        return self.band | BITS[self.step] if self.step < len(BITS) else None

    def record(self, frequency):
        trial = self.trial()
        if trial is None:
            raise BenchError("the band search has ended and takes no more frequencies")
        if not frequency > 0:
            raise BenchError(f"band {trial} ran at {frequency} MHz in the band search")
        self.found[trial] = frequency
        if frequency <= self.target:
            self.band = trial
        self.step += 1

    def result(self):
        if self.trial() is not None:
            raise BenchError("the band search has not ended")
        above = self.band + 1
        if self.band not in self.found or above not in self.found:
            return self.band
        below_error = self.target - self.found[self.band]
        above_error = self.found[above] - self.target
        return above if above_error < below_error else self.band


def search_band(frequency, target):
    """The band that the search ends on, with frequency(band) in the unit of target."""
    search = Search(target)
    while search.trial() is not None:
        search.record(frequency(search.trial()))
    return search.result()


def search_bands(frequencies, targets):
    """The band for each key of targets, asking frequencies({key: band}) for one round of trials at a time, so that
    a bench can run each round in one simulation."""
    searches = {key: Search(target) for key, target in targets.items()}
    for _ in BITS:
        found = frequencies({key: search.trial() for key, search in searches.items()})
        for key, search in searches.items():
            search.record(found[key])
    return {key: search.result() for key, search in searches.items()}


def preset_level(name="preset"):
    """vc_top and the preset level vc_mid (V) at the corner, from pump_i's preset buffer with vctl released, in a
    run of the given name."""
    control = ["save v(vdd) v(vctl) v(probe_g)",
               "alter rhold = 50", "alter vpre dc = 0", "op",
               "let top = v(probe_g) - 0.2", 'set top = "$&top"',
               "alter rhold = 1e12", f"alter vpre dc = {supply():.6g}", "op",
               "let mid = v(vctl)", "echo preset $top $&mid"]
    log = simulate(name, compose(PRESET_DECK, "\n".join(control)))
    found = re.findall(r"(?m)^preset (\S+) (\S+)\s*$", log)
    try:
        top, mid = (float(value) for value in found[-1])
    except (IndexError, ValueError):
        raise BenchError("the preset level run printed no levels") from None
    if not (math.isfinite(top) and math.isfinite(mid) and 0 < mid < top):
        raise BenchError(f"vc_mid of {mid} V is not below vc_top of {top} V")
    return top, mid
