import importlib.util
import statistics

import pytest

from spice import ROOT

spec = importlib.util.spec_from_file_location("npn_mismatch", ROOT / "benches" / "study" / "npn_mismatch.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

NAMES = ["dvbe_m40", "vbe1_m40"]


def test_parse_reads_printed_figures():
    text = "dvbe_m40 = 4.2323e-02\nvbe1_m40 = 7.287e-01\n"
    assert study.parse(text, NAMES, "seed 1") == {"dvbe_m40": 4.2323e-02, "vbe1_m40": 7.287e-01}


@pytest.mark.parametrize("text", [
    "dvbe_m40 = 4.2e-02\n",
    "dvbe_m40 = 4.2e-02\nvbe1_m40 = seven\n",
    "dvbe_m40 = 4.2e-02\nvbe1_m40 = 0.7\nvbe1_m40 = 0.8\n",
    "Error: unknown subckt\ndvbe_m40 = 4.2e-02\nvbe1_m40 = 0.7\n",
    "",
])
def test_parse_refuses_missing_garbled_and_errors(text):
    with pytest.raises(study.RunError):
        study.parse(text, NAMES, "seed 1")


def test_share_against_hand_value():
    # one sample 1 mV of Delta-Vbe up, one down, Vbe1 still: sigma of Vbg is R3/R1 * sigma(dVbe)
    dvbe = [0.042, 0.043, 0.041]
    vbe1 = [0.7, 0.7, 0.7]
    expected = 100 * (215e3 / 54e3) * statistics.stdev(dvbe) / 0.6
    assert study.share_pct(dvbe, vbe1) == pytest.approx(expected)
    assert study.share_pct(dvbe, vbe1) == pytest.approx(0.6636, rel=1e-3)


def test_share_keeps_the_sign_of_the_correlation():
    dvbe = [0.042, 0.043, 0.041]
    together = study.share_pct(dvbe, [0.700, 0.701, 0.699])
    against = study.share_pct(dvbe, [0.700, 0.699, 0.701])
    assert together > against
