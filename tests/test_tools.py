import pytest

from tools import fine_steps, number, printed, with_delays


@pytest.mark.parametrize("text, value", [("1", 1.0), ("-2.5e-3", -2.5e-3), (".5", 0.5), ("3.", 3.0)])
def test_number_reads_spice_output(text, value):
    assert number(text) == value


@pytest.mark.parametrize("text", ["", "nan", "inf", "1_0", " 1", "1e", "4.62118O871e-05", "1e999"])
def test_number_refuses_garbled_text(text):
    with pytest.raises(ValueError):
        number(text)


def test_fine_steps_sets_the_largest_step():
    body = "x\ntran 20p 2u 0 2n\n    tran 20p 36n 0 2n\n"
    assert fine_steps(body) == "x\ntran 20p 2u 0 0.1n\n    tran 20p 36n 0 0.1n\n"


@pytest.mark.parametrize("body", ["", "tran 20p 2u\n", "op\n"])
def test_fine_steps_refuses_a_deck_without_a_largest_step(body):
    with pytest.raises(AssertionError):
        fine_steps(body)


def test_printed_reads_the_named_figures():
    output = "code_ok = 1.0e+00\nbits_checked = 160\nother = 2\n  code_ok = 0\n"
    assert printed(output, "code_ok|bits_checked") == {"code_ok": 0.0, "bits_checked": 160.0}


def test_printed_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        printed("code_ok = 1.0e+0x\n", "code_ok")


def test_with_delays_sets_both_delays():
    cells = ".param data_delay = 2n\n.param clock_delay = 0.5n\n"
    assert with_delays(cells, 49.5, 1) == ".param data_delay = 49.5n\n.param clock_delay = 1n\n"
