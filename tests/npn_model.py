"""Values of the kit's npn13G2 VBIC card, for the hand figures of the tests."""

import re

from sukprim import pdk

K_OVER_Q = 8.617333262e-5


def model(*names):
    # the header of the model file carries a Latin-1 micro sign, which is not UTF-8
    text = (pdk.ngspice_tech() / "models" / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    card = re.search(r"^\.model npn13G2_NX_vbic npn\n((?:\+.*\n)+)", text, re.MULTILINE).group(1)
    values = dict(re.findall(r"^\+ (\w+) = (\S+)$", card, re.MULTILINE))
    return [float(values[name]) for name in names]


def emission_coefficient(temp):
    nf, tnf, tnom = model("nf", "tnf", "tnom")
    return nf * (1 + tnf * (temp - tnom))


def thermal_voltage(temp):
    return K_OVER_Q * (temp + 273.15)
