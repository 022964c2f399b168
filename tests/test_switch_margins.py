# ==========================================================================
# test_switch_margins.py   Known-answer tests of the switch margin figures
# ==========================================================================
"""Each case in tests/cases/switch_margins feeds the phase timing fragment
or the boost plate probe under benches/measure, the files that the clock
generator and bootstrap benches include, with hand-made waveforms whose
answer is known, and reads what it prints."""

from pathlib import Path

import pytest

from ngspice_case import figures_of

CASES = Path(__file__).resolve().parent / "cases" / "switch_margins"


def run(case):
    return figures_of(CASES, case)


# ---- Phase timing -----------------------------------------------------------

PHASE_CASES = {
    # phi1 is the earlier of phi1 and sample, phi2 falls ahead of flip
    "phase_phi1_first": {"phi1e_lead_ns": 0.6, "gap_first_ns": 1.5,
                         "gap_second_ns": 2.0, "gap_sample_ns": 1.8,
                         "gap_flip_ns": 2.1, "early_gap_ns": 0.9},
    # sample is the earlier of the two, flip falls ahead of phi2
    "phase_sample_first": {"phi1e_lead_ns": 0.7, "gap_first_ns": 2.4,
                           "gap_second_ns": 3.0, "gap_sample_ns": 1.4,
                           "gap_flip_ns": 2.8, "early_gap_ns": 1.1},
    # phi1e falls after phi1, which must read as a negative lead
    "phase_swapped": {"phi1e_lead_ns": -0.4, "gap_first_ns": 2.1},
}


@pytest.mark.parametrize("case", sorted(PHASE_CASES))
def test_phase_timing(case):
    figures = run(case)
    for name, expected in PHASE_CASES[case].items():
        assert figures[name] == pytest.approx(expected, abs=0.005), name


def test_phase_timing_missing_edge():
    figures = run("phase_no_second")
    assert figures.get("gap_first_ns") is None
    assert figures["gap_second_ns"] == pytest.approx(2.0, abs=0.005)


# ---- Boost plate probe ------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("plate_first", 0.4),   # plate 1 dips further than plate 5
    ("plate_last", 0.5),    # plate 5 dips further than plate 1
    ("plate_none", 0.1),    # plates above the supply give no dip
])
def test_plate_probe(case, expected):
    assert run(case)["top_dip_v"] == pytest.approx(expected, abs=0.005)


def test_plate_probe_missing_pin():
    assert run("plate_missing").get("top_dip_v") is None
