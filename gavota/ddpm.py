from .errors import MeasurementError

BITS = 4
SLOTS = 2 ** BITS  # slots per frame T0


def pulse_train(bit):
    """Slots of the dyadic basis function that carries code bit `bit` (Equation 10)."""
    if not 0 <= bit < BITS:
        raise MeasurementError(f"bit {bit} is outside 0 to {BITS - 1}")
    spacing = 2 ** (BITS - bit)
    return [spacing * h + spacing // 2 for h in range(2 ** bit)]


def stream(code):
    """One frame of the DDPM stream of `code`, slot 0 first, as a list of 0 and 1."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < SLOTS:
        raise MeasurementError(f"code {code!r} is not an integer from 0 to {SLOTS - 1}")

    frame = [0] * SLOTS
    for bit in range(BITS):
        if code >> bit & 1:
            for slot in pulse_train(bit):
                frame[slot] += 1

    # The trains are orthogonal, so a sum above 1 means the slot table is wrong
    if max(frame) > 1:
        raise MeasurementError(f"pulse trains of code {code} overlap: {frame}")
    return frame


def stream_text(code):
    """Frame of `code` as a string of 0 and 1, slot 0 first."""
    return "".join(str(level) for level in stream(code))


def write_expected(path):
    """Write the 16 frames, one line per code from 0 to 15, in $readmemb order."""
    with open(path, "w") as handle:
        for code in range(SLOTS):
            handle.write(stream_text(code) + "\n")
