"""Sleep-current bench: deck and printed figures."""

import pytest

from sonde import sleep_current


def test_deck_holds_the_sleeping_macro_and_no_clock_cycles():
    print("the deck keeps the retention netlist and its initial state, and runs only the operating point")
    deck = sleep_current.deck()
    assert ".ic v(xram.vddp)=0" in deck
    assert ".tran 1p 2p" in deck
    assert "@n.xram.xheader.xmh.nsg13_hv_pmos[ise]" in deck
    assert "@n.xram.xheaderpre.xmh.nsg13_hv_pmos[ise]" in deck


def test_printed_reads_one_value(tmp_path):
    print("a post log with the name once gives its value; twice or never raises")
    log = tmp_path / "post.log"
    log.write_text("sleep_current: reading x\ni_sleep_total_na = 351.8\n")
    assert sleep_current.printed(log, "i_sleep_total_na") == pytest.approx(351.8)
    with pytest.raises(ValueError):
        sleep_current.printed(log, "i_sleep_array_na")
    log.write_text("i_sleep_total_na = 1\ni_sleep_total_na = 2\n")
    with pytest.raises(ValueError):
        sleep_current.printed(log, "i_sleep_total_na")
