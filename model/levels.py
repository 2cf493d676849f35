"""Test-mode levels of the extracted units, without random mismatch."""

from .converter import forced_frame, nominal_arrays, start


def test_level(params, code):
    """Vxp - Vxn in volts at the last decision of a test frame with FORCE = code. The second
    frame is read, so its preset comes from the forced code as on a tester."""
    if not 0 <= code <= 255:
        raise ValueError(f"FORCE code {code} is not from 0 to 255")
    dac = nominal_arrays(params)
    controller = start(dac)
    forced_frame(controller, dac, code)
    return float(forced_frame(controller, dac, code)[-1].difference_v[0])
