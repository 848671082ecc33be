import pytest

from tools import number


@pytest.mark.parametrize("text, value", [("1", 1.0), ("-2.5e-3", -2.5e-3), (".5", 0.5), ("3.", 3.0)])
def test_number_reads_spice_output(text, value):
    assert number(text) == value


@pytest.mark.parametrize("text", ["", "nan", "inf", "1_0", " 1", "1e", "4.62118O871e-05", "1e999"])
def test_number_refuses_garbled_text(text):
    with pytest.raises(ValueError):
        number(text)
