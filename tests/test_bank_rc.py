"""The bank's wiring per unit read from what `signoff sim` prints for the bank_dnl bench."""

import pytest

from ustena import bank_rc
from ustena.bank_rc import BankRcError, lsb_farads, wiring


def printout(lsb, corner="tt"):
    return (f"bank_dnl {corner}: dnl_lsb=-0.19544, c_code0_ff=123.28, lsb_ff={lsb}\n"
            "row bank_dnl, met: -0.195441 LSB (at least -0.5, at most 0.5) at tt\n")


def test_the_step_is_read_in_farads():
    assert lsb_farads(printout("10.235"), "here") == pytest.approx(10.235e-15, rel=1e-12, abs=0)


def test_wiring_is_the_extractions_step_less_the_schematics():
    wiring_f, source = wiring(printout("10.235"), printout("9.245"))
    assert wiring_f == pytest.approx(0.99e-15, rel=1e-9, abs=0)
    assert "10.235 fF" in source and "9.245 fF" in source


def test_wiring_of_unequal_steps_in_the_other_order_is_refused_on_writing(tmp_path):
    wiring_f, source = wiring(printout("9.245"), printout("10.235"))
    assert wiring_f < 0
    with pytest.raises(BankRcError, match="above 0"):
        bank_rc.write(wiring_f, source, tmp_path / "bank_rc.toml")
    assert not (tmp_path / "bank_rc.toml").exists()


@pytest.mark.parametrize("output, message", [
    ("", "printed 0 lsb_ff figures"),
    (printout("10.235", "ss_cold"), "printed 0 lsb_ff figures"),
    (printout("10.235") + printout("10.3"), "printed 2 lsb_ff figures"),
    (printout("ten"), "not a number"),
    (printout("nan"), "not a positive step"),
    (printout("-1.0"), "not a positive step"),
], ids=["empty", "other-corner", "twice", "garbled", "nan", "negative"])
def test_a_missing_or_garbled_printout_fails(output, message):
    with pytest.raises(BankRcError, match=message):
        lsb_farads(output, "here")


def test_a_failed_simulation_fails(monkeypatch):
    class Failed:
        returncode, stdout, stderr = 1, "SIGNOFF FAIL", ""

    monkeypatch.setattr(bank_rc.subprocess, "run", lambda *args, **kwargs: Failed())
    with pytest.raises(BankRcError, match="exited 1"):
        bank_rc.simulate(False)
