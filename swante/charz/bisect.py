import math


class NoChange(ValueError):
    """A bracket whose ends both pass or both fail."""


class _Search:
    def __init__(self, bracket, widenings):
        low, high = (float(end) for end in bracket)
        if not (math.isfinite(low) and math.isfinite(high)) or low == high:
            raise ValueError(f"bracket {bracket} has no width")
        self.low, self.high = min(low, high), max(low, high)
        self.widenings = widenings
        self.phase = "ends"
        self.passing = self.failing = self.probe = self.span = None
        self.steps = 0

    def trials(self) -> list:
        if self.phase == "ends":
            return [self.low, self.high]
        if self.phase == "widen":
            return [self.probe]
        if self.phase == "bisect":
            return [(self.passing + self.failing) / 2]
        return []

    def update(self, trials: list, verdicts: list, steps: int):
        if self.phase == "ends":
            self._ends(*verdicts, steps)
        elif self.phase == "widen":
            self._widen(trials[0], verdicts[0], steps)
        else:
            if verdicts[0]:
                self.passing = trials[0]
            else:
                self.failing = trials[0]
            self.steps -= 1
            if self.steps == 0:
                self.phase = "done"

    def _ends(self, low: bool, high: bool, steps: int):
        bracket = f"[{self.low:.6g}, {self.high:.6g}]"
        if low and not high:
            raise NoChange(f"{bracket} passes at its low end and fails at its high end")
        if not low and high:
            self.failing, self.passing = self.low, self.high
            self._bisect(steps)
            return
        if not self.widenings:
            raise NoChange(f"{bracket} {'passes' if low else 'fails'} at both ends")

        # move out from the end that passes or fails like the other
        self.span = 2 * (self.high - self.low)
        if low:
            self.passing, self.probe = self.low, self.low - self.span
        else:
            self.failing, self.probe = self.high, self.high + self.span
        self.widenings -= 1
        self.phase = "widen"

    def _widen(self, probe: float, verdict: bool, steps: int):
        downwards = self.passing is not None
        if verdict != downwards:
            if downwards:
                self.failing = probe
            else:
                self.passing = probe
            self._bisect(steps)
            return
        if not self.widenings:
            raise NoChange(f"no change between {self.low:.6g} and {probe:.6g}")
        self.span *= 2
        if downwards:
            self.passing, self.probe = probe, probe - self.span
        else:
            self.failing, self.probe = probe, probe + self.span
        self.widenings -= 1

    def _bisect(self, steps: int):
        self.steps = steps
        self.phase = "bisect" if steps else "done"


def search(brackets, check, steps: int, widenings: int = 0) -> list:
    """Least passing and greatest failing value of each bracket, for a pass that holds at and
    above a threshold. Every search takes one trial a round (two for its ends), and check gets
    the round's (search, value) pairs and returns one bool each. A bracket that holds no change
    is widened up to `widenings` times, doubling its reach each time, before NoChange is raised."""
    if not isinstance(steps, int) or steps < 0:
        raise ValueError(f"steps must be a whole number, not {steps!r}")
    searches = [_Search(bracket, widenings) for bracket in brackets]
    while any(s.phase != "done" for s in searches):
        trials = [(n, value) for n, s in enumerate(searches) for value in s.trials()]
        verdicts = list(check(trials))
        if len(verdicts) != len(trials) or not all(isinstance(v, bool) for v in verdicts):
            raise ValueError(f"check gave {verdicts!r} for {len(trials)} trials")

        for n, s in enumerate(searches):
            mine = [k for k, (owner, _) in enumerate(trials) if owner == n]
            if mine:
                s.update([trials[k][1] for k in mine], [verdicts[k] for k in mine], steps)
    return [(s.passing, s.failing) for s in searches]


def least_passing(low: float, high: float, check, steps: int, widenings: int = 0) -> tuple:
    """(passing, failing) of one bracket; check(value) -> bool."""
    return search([(low, high)], lambda trials: [check(value) for _, value in trials], steps,
                  widenings)[0]
