"""Trim DAC code search by pH-mode conversions."""


def _reading(convert, code, cycles):
    ones = convert(code, cycles)
    if isinstance(ones, bool) or int(ones) != ones or not 0 <= ones <= cycles:
        raise ValueError(f"conversion at code {code} returned {ones!r} for {cycles} cycles")
    return 2 * int(ones) - cycles


def search_code(convert, bits=8, decide_cycles=1024, final_cycles=4096):
    """Code that nulls the converter input.

    The converter input falls as the code rises, so a bit is kept while the
    conversion still reads positive.
    """
    if bits <= 0 or decide_cycles <= 0 or final_cycles <= 0:
        raise ValueError("bits and cycle counts must be positive")
    top = (1 << bits) - 1

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if _reading(convert, trial, decide_cycles) > 0:
            code = trial

    # Neighbours on long conversions
    best, best_error = code, abs(_reading(convert, code, final_cycles))
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour <= top:
            error = abs(_reading(convert, neighbour, final_cycles))
            if error < best_error:
                best, best_error = neighbour, error
    return best
