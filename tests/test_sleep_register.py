"""Sleep register characterization checks."""

import pytest

from sonde import sleep_register

KIT_SPICEINIT = """* a custom spiceinit file
setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/r3_cmc.osdi'
"""


def test_spiceinit_expands_kit_paths():
    print("OSDI lines kept with PDK_ROOT and PDK expanded, one thread")
    text = sleep_register.spiceinit_text(KIT_SPICEINIT, "/opt/pdk")
    assert "set num_threads=1" in text
    assert "osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in text
    assert "osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi" in text
    assert "$" not in text


def test_spiceinit_without_osdi_is_refused():
    print("a start-up file without OSDI lines")
    with pytest.raises(sleep_register.SimulationError):
        sleep_register.spiceinit_text("* nothing\n", "/opt/pdk")


def test_header_picks_corner_and_mismatch_section():
    print("nominal ss header, then the mismatch header with its seed")
    nominal = sleep_register.header_text("/models", "ss")
    assert ".lib /models/cornerMOSlv.lib mos_ss\n" in nominal
    assert ".temp -40" in nominal and ".param vdd=1.08" in nominal
    assert "seed" not in nominal.lower().split("\n", 1)[1]
    sample = sleep_register.header_text("/models", "ss", seed=7)
    assert ".lib /models/cornerMOSlv.lib mos_ss_mismatch" in sample
    assert ".option seed=7" in sample


def test_deck_replaces_each_param_once(tmp_path):
    print("header and cells follow the title, tchange replaced")
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.param tchange=-2n\n.param treturn=2n\n.end\n")
    text = sleep_register.deck_text(deck, "h.spice", "c.spice", {"tchange": "1e-10"})
    lines = text.splitlines()
    assert lines[:3] == ["* title", '.include "h.spice"', '.include "c.spice"']
    assert ".param tchange=1e-10" in lines and ".param treturn=2n" in lines
    with pytest.raises(sleep_register.SimulationError):
        sleep_register.deck_text(deck, "h", "c", {"missing": 1})


def test_failed_measure_reads_as_none():
    print("a failed measure is kept apart from a number")
    log = "clkq                =   failed\nstored_end          =  0.00000e+00\nsetup = -9.8e-10\n"
    figures = sleep_register.printed_figures(log)
    assert figures["clkq"] is None
    assert figures["stored_end"] == 0.0
    assert figures["setup"] == pytest.approx(-9.8e-10)
    with pytest.raises(sleep_register.SimulationError):
        sleep_register.required(figures, ("clkq",), "bench")


def test_bisection_finds_boundary():
    print("trials pass below 0.3 ns of offset, found to 1 ps")
    boundary = 0.3e-9

    def passes(offset):
        return offset <= boundary, {"offset": offset}

    value, figures = sleep_register.bisect(passes, -2e-9, 0.5e-9)
    assert boundary - 1e-12 <= value <= boundary
    assert figures["offset"] == value


def test_bisection_refuses_bad_bounds():
    print("a trial that passes at its failing bound, then one that fails at its passing bound")
    with pytest.raises(sleep_register.SimulationError):
        sleep_register.bisect(lambda offset: (True, {}), -2e-9, 0.5e-9)
    with pytest.raises(sleep_register.SimulationError):
        sleep_register.bisect(lambda offset: (False, {}), -2e-9, 0.5e-9)
