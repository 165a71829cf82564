"""Binary search of a slicer's 6-bit sign-magnitude offset trim, MSB first."""

FULL_SCALE = 31
MAGNITUDE_BITS = 5


class TrimError(ValueError):
    pass


def code_bits(code):
    """Signed trim code to the DAC bits [b5, b4, ..., b0], b5 set for a negative code."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TrimError(f"trim code must be an integer, got {code!r}")
    if abs(code) > FULL_SCALE:
        raise TrimError(f"trim code {code} outside +-{FULL_SCALE}")
    magnitude = abs(code)
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS - 1, -1, -1)]


def bits_code(bits):
    if len(bits) != MAGNITUDE_BITS + 1 or any(b not in (0, 1) for b in bits):
        raise TrimError(f"expected six bits, got {bits!r}")
    magnitude = 0
    for b in bits[1:]:
        magnitude = 2 * magnitude + b
    return -magnitude if bits[0] else magnitude


class TrimSearch:
    """One slicer's search, stepped from outside so that several slicers share each simulation.

    A ones density above one half means the input sits above the threshold, so the
    threshold must rise, which a positive code does.
    """

    def __init__(self, count):
        if isinstance(count, bool) or not isinstance(count, int) or count <= 0:
            raise TrimError(f"decision count must be a positive integer, got {count!r}")
        self.count = count
        self.trials = []
        self.sign = None
        self.magnitude = 0
        self.bit = MAGNITUDE_BITS - 1
        self.done = False
        self.failed = False
        self.code = None

    def side(self, ones):
        if isinstance(ones, bool) or not isinstance(ones, int):
            raise TrimError(f"ones count must be an integer, got {ones!r}")
        if not 0 <= ones <= self.count:
            raise TrimError(f"ones count {ones} outside 0..{self.count}")
        return (2 * ones > self.count) - (2 * ones < self.count)

    def next_code(self):
        if self.done:
            raise TrimError("search already finished")
        if self.sign is None:
            return 0
        return self.sign * (self.magnitude | (1 << self.bit))

    def record(self, ones):
        code = self.next_code()
        side = self.side(ones)
        self.trials.append((code, ones))

        # sign from the untrimmed density
        if self.sign is None:
            if side == 0:
                self.finish(0, False)
            else:
                self.sign = side
            return

        # keep the bit while the density has not crossed over
        crossed = side == -self.sign
        if not crossed:
            self.magnitude |= 1 << self.bit
        if self.bit == 0:
            stuck = self.magnitude == FULL_SCALE and side == self.sign
            self.finish(self.sign * self.magnitude, stuck)
        else:
            self.bit -= 1

    def finish(self, code, failed):
        self.code = code
        self.failed = failed
        self.done = True

    @property
    def bits(self):
        return code_bits(self.code)


def search_many(measure, names, count):
    """Search every slicer in names together.

    measure takes a dict of name to signed code and returns a dict of name to ones count.
    Returns a dict of name to the finished TrimSearch.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise TrimError(f"slicer names must be distinct and non-empty, got {names!r}")
    searches = {name: TrimSearch(count) for name in names}
    while True:
        active = {name: s.next_code() for name, s in searches.items() if not s.done}
        if not active:
            return searches
        ones = measure(dict(active))
        if not isinstance(ones, dict) or set(ones) != set(active):
            raise TrimError(f"measure returned {ones!r} for slicers {sorted(active)}")
        for name in active:
            searches[name].record(ones[name])


def search(measure, count):
    """Search one slicer; measure takes a signed code and returns the ones count."""
    return search_many(lambda codes: {"slicer": measure(codes["slicer"])}, ["slicer"], count)["slicer"]
