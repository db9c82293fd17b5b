import math

import pytest

from ninversionsizer import spice


class Broken(RuntimeError):
    pass


def test_values_are_read():
    assert spice.printed("x = 1.5e-3\nother line\ny = -2\n", ("x", "y"), "log") == {"x": 1.5e-3, "y": -2.0}


@pytest.mark.parametrize("text, message", [
    ("x = 1\n", "no value of y"),
    ("x = 1\nx = 2\ny = 3\n", "x is printed twice"),
    ("x = 1e-3v\ny = 3\n", "unparsed line"),
    ("x = nan\ny = 3\n", "not finite"),
])
def test_bad_output_raises_the_given_error(text, message):
    with pytest.raises(Broken, match=message):
        spice.printed(text, ("x", "y"), "log", Broken)


@pytest.mark.parametrize("value", ["0", "-1e-9", "inf"])
def test_positive_values(value):
    with pytest.raises(Broken, match="not a positive value"):
        spice.printed(f"x = {value}\n", ("x",), "log", Broken, positive=True)
    assert math.isclose(spice.printed("x = 1e-30\n", ("x",), "log", Broken, positive=True)["x"], 1e-30)
