"""A figure as ngspice printed it: once, or more times with one value, and never two values for one name."""

import pytest

from ustena.bench import BenchError, value


def test_one_print_passes():
    assert value("v(outp) = 9.000000e-01\n", "v(outp)") == 0.9


@pytest.mark.parametrize("first, second", [("9.000000e-01", "9.000000e-01"), ("9.000000e-01", "0.9"),
                                           ("0.0", "-0.0")])
def test_one_value_printed_twice_passes(first, second):
    assert value(f"v(outp) = {first}\nv(outm) = 8.9e-01\nv(outp) = {second}\n", "v(outp)") == float(first)


@pytest.mark.parametrize("first, second", [("9.000000e-01", "9.100000e-01"), ("9.100000e-01", "9.000000e-01"),
                                           ("9.000000e-01", "9.000001e-01"), ("9.000001e-01", "9.000000e-01")])
def test_two_values_for_one_name_fail(first, second):
    with pytest.raises(BenchError, match=r"printed v\(outp\) 2 times with different values"):
        value(f"v(outp) = {first}\nv(outp) = {second}\n", "v(outp)")


def test_a_third_print_that_differs_fails():
    with pytest.raises(BenchError, match="3 times with different values: 0.9, 0.9, 0.8"):
        value("v(outp) = 0.9\nv(outp) = 0.9\nv(outp) = 0.8\n", "v(outp)")


def test_the_name_is_read_without_regard_to_case():
    with pytest.raises(BenchError, match="different values"):
        value("v(outp) = 0.9\nV(OUTP) = 0.8\n", "v(outp)")


def test_another_name_that_starts_alike_does_not_count():
    assert value("v(outp) = 0.9\nv(outp2) = 0.8\nv(outp)x = 0.7\n", "v(outp)") == 0.9


def test_no_print_fails():
    with pytest.raises(BenchError, match=r"printed no v\(outp\)"):
        value("v(outm) = 0.9\n", "v(outp)")
    with pytest.raises(BenchError, match="printed no"):
        value("", "v(outp)")


@pytest.mark.parametrize("output", ["v(outp) = nine\n", "v(outp) = 0.9\nv(outp) = 0.9v\n",
                                    "v(outp) = 0.9v\nv(outp) = 0.9\n", "v(outp) = 9.0e-0.1\n"])
def test_a_garbled_value_fails(output):
    with pytest.raises(BenchError, match="not a number"):
        value(output, "v(outp)")


@pytest.mark.parametrize("output", ["v(outp) = nan\n", "v(outp) = inf\n", "v(outp) = 0.9\nv(outp) = -inf\n"])
def test_a_value_that_is_not_finite_fails(output):
    with pytest.raises(BenchError, match="not finite"):
        value(output, "v(outp)")
