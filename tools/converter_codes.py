# ------------------------------------------------------------------------------
# converter_codes.py    Code error, INL and ramp rise of the converter
# ------------------------------------------------------------------------------

from codes import CodeError

DC_CODES = [64, 192, 320, 448, 576, 704, 832, 960]
BETA = 1 / 64
COARSE = 256
FINE = [32 + 64 * step for step in range(8)]


def ramp_ideal(coarse, fine):
    """Code centre for a test pattern, from S/u = (2 - beta) C - 512 + beta Q."""
    return (2 - BETA) * coarse - 512 + BETA * fine + 511.5


def figures(codes):
    count = len(DC_CODES) + len(FINE)
    if len(codes) < count:
        raise CodeError(f"{len(codes)} codes, expected {count}")
    dc = codes[:len(DC_CODES)]
    ramp = codes[len(DC_CODES):count]
    ideal = DC_CODES + [ramp_ideal(COARSE, fine) for fine in FINE]
    code_error = max(abs(code - target) for code, target in zip(dc + ramp, ideal))

    # line through the end levels
    slope = (dc[-1] - dc[0]) / (len(dc) - 1)
    inl = max(abs(code - (dc[0] + slope * step)) for step, code in enumerate(dc))

    rise = [code - ramp[0] for code in ramp]
    ideal_rise = [BETA * (fine - FINE[0]) for fine in FINE]
    rise_error = max(abs(a - b) for a, b in zip(rise, ideal_rise))
    return {"code_error_lsb": code_error, "inl_lsb": inl, "ramp_rise_error_lsb": rise_error}, dc, ramp
