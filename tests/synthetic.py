"""A synthetic DAC output at mid-code against the trim code, for the trim tests."""

IDEAL_MIDCODE = 0.762


class SyntheticDac:
    def __init__(self, offset, step, rising=True, bow=0.0):
        self.offset = offset
        self.step = step if rising else -step
        self.bow = bow
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        x = code - 31.5
        return IDEAL_MIDCODE + self.offset + x * self.step + self.bow * (x * x - 31.5 * 31.5)
