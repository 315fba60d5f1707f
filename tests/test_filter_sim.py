import math

import pytest
from spice import built

from ustena import cards, design, filter_bench, tune
from ustena.bench import value
from ustena.spice import batch

VDD, VCM, RLOAD = 1.8, 0.9, 20e3


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The filter's netlist from the committed schematics, at the typical corner's models."""
    return built(tmp_path_factory.mktemp("filter"), "filter")


def with_lines(deck, lines):
    """The deck with lines run last in its .control block."""
    return deck.replace(".endc", "\n".join([*lines, ".endc"]), 1)


def test_supply_current_returns_through_vss_and_the_output_cm_is_the_divider_midpoint(netlist, tmp_path):
    path, header = netlist
    table = design.load()
    start = filter_bench.started(tmp_path, header, path, VDD, VCM, RLOAD, table)
    deck = with_lines(filter_bench.op_deck(header, path, VDD, VCM, RLOAD, table, start),
                      ["print i(vss) v(xdut.xota4.c2s)"])
    output = batch(deck, tmp_path, "op.sp")
    figures = filter_bench.op_figures(output, VCM)

    # the floating load and the inputs at vcm carry nothing, so all of vdd's and ibias's current leaves through vss
    assert figures["idd_ma"] == pytest.approx(value(output, "i(vss)") * 1e3, rel=0.01)
    # four amplifiers of about 0.42 mA each and the mirror's two 20 uA legs
    assert 1.5 < figures["idd_ma"] < 2.0
    # the summing stage's CMFB divider sits at the outputs' mean
    assert figures["vocm_err_mv"] == pytest.approx((value(output, "v(xdut.xota4.c2s)") - VCM) * 1e3, abs=0.05)


def test_code_is_the_replica_search_alone_and_a_bit_phase_error_is_omega_ron_c(netlist, tmp_path):
    path, header = netlist
    table = design.load()
    start = filter_bench.started(tmp_path, header, path, VDD, VCM, RLOAD, table)
    switch = "@m.xdut.xc2_m.xms3.msky130_fd_pr__nfet_01v8_lvt[gds]"
    deck = with_lines(filter_bench.ac_deck(header, path, VDD, VCM, RLOAD, table, start), ["op", f"print {switch}"])
    output = batch(deck, tmp_path, "ac.sp")
    figures = filter_bench.ac_figures(output, tmp_path, table)

    # a second simulation: the search on the replica in a run of its own, with the kit's passives at tt
    alone = tune.run(tune.deck(table, tune.header(cards.Passives())), tmp_path / "tune")
    assert figures["code"] == alone
    code = int(figures["code"])
    assert code >> 3 & 1, f"code {code} leaves bit 3 off, which this test reads"

    # by hand: w Ron C of bit 3's switch and its 8 units in one bank, against the worst bank's figure
    ron = 1 / value(output, switch)
    farad = 8 * cards.mim_farad(table.bank["unit_w_um"], table.bank["unit_l_um"])
    hand = 2 * math.pi * filter_bench.PHASE_HZ * ron * farad
    assert figures["bit3_phase_mrad"] == pytest.approx(hand * 1e3, rel=0.15)
