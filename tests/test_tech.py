import inspect
import re

import pytest

from rastercells import tech

# Values as the Periphery Rules page of the SkyWater SKY130 PDK documentation
# gives them. A value that sums rules is written as that sum.
RULES = {
    "DIFF_WIDTH": ("difftap.1", 0.150),
    "TAP_WIDTH": ("difftap.1", 0.150),
    "CHANNEL_WIDTH_MIN": ("difftap.2", 0.420),
    "DIFF_SPACING": ("difftap.3", 0.270),
    "TAP_BUTTED_WIDTH": ("difftap.4", 0.290),
    "NWELL_PDIFF_ENCLOSURE": ("difftap.8", 0.180),
    "NDIFF_NWELL_SPACING": ("difftap.9", 0.340),
    "NWELL_NTAP_ENCLOSURE": ("difftap.10", 0.180),
    "PTAP_NWELL_SPACING": ("difftap.11", 0.130),
    "HV_DIFF_WIDTH": ("hvdifftap.14", 0.290),
    "HV_DIFF_SPACING": ("hvdifftap.15a", 0.300),
    "HV_DIFF_TAP_SPACING": ("difftap.3", 0.270),
    "HV_NDIFF_PTAP_SPACING": ("hvdifftap.15b", 0.370),
    "HV_TAP_BUTTED_WIDTH": ("hvdifftap.16", 0.700),
    "HV_NWELL_PDIFF_ENCLOSURE": ("hvdifftap.17", 0.330),
    "HV_NDIFF_NWELL_SPACING": ("hvdifftap.18", 0.430),
    "HV_NWELL_NTAP_ENCLOSURE": ("hvdifftap.19", 0.330),
    "HV_PTAP_NWELL_SPACING": ("hvdifftap.20", 0.430),
    "HV_NWELL_DIFF_PTAP_SPACING": ("hvdifftap.17, hvdifftap.19, hvdifftap.20", 0.330 + 0.430),
    "HVI_DIFF_ENCLOSURE": ("hvdifftap.22", 0.180),
    "HVI_OUTSIDE_DIFF_SPACING": ("hvdifftap.23", 0.180),
    "HVI_WIDTH": ("hvi.1", 0.600),
    "HVI_SPACING": ("hvi.2a", 0.700),
    "HVI_NWELL_SPACING": ("hvi.5", 0.700),
    "NWELL_WIDTH": ("nwell.1", 0.840),
    "NWELL_SPACING": ("nwell.2a", 1.270),
    "HV_NWELL_SPACING": ("hvnwell.8", 2.000),
    "POLY_WIDTH": ("poly.1a", 0.150),
    "POLY_SPACING": ("poly.2", 0.210),
    "POLY_DIFF_SPACING": ("poly.4", 0.075),
    "POLY_TAP_SPACING": ("poly.5", 0.055),
    "GATE_BUTTED_TAP_SPACING": ("poly.6", 0.300),
    "DIFF_POLY_EXTENSION": ("poly.7", 0.250),
    "POLY_ENDCAP": ("poly.8", 0.130),
    "HV_GATE_LENGTH_MIN": ("hvpoly.13", 0.500),
    "HV_POLY_ENDCAP": ("hv.poly.6a", 0.160),
    "HV_POLY_DIFF_SPACING": ("hv.poly.2", 0.300),
    "HV_POLY_NWELL_SPACING": ("hv.poly.3", 0.550),
    "HV_NWELL_POLY_ENCLOSURE": ("hv.poly.4", 0.300),
    "IMPLANT_WIDTH": ("n/ psd.1", 0.380),
    "IMPLANT_SPACING": ("n/ psd.2", 0.380),
    "IMPLANT_DIFF_ENCLOSURE": ("n/ psd.5a", 0.125),
    "IMPLANT_TAP_ENCLOSURE": ("n/ psd.5b", 0.125),
    "IMPLANT_OPPOSITE_SPACING": ("n/ psd.7", 0.130),
    "NSDM_AREA": ("n/ psd.10a", 0.265),
    "PSDM_AREA": ("n/ psd.10b", 0.255),
    "LICON_SIZE": ("licon.1", 0.170),
    "LICON_SPACING": ("licon.2", 0.170),
    "DIFF_LICON_ENCLOSURE": ("licon.5a", 0.040),
    "TAP_LICON_BUTTED_SPACING": ("licon.5b", 0.060),
    "DIFF_LICON_ENCLOSURE_ADJACENT": ("licon.5c", 0.060),
    "TAP_LICON_ENCLOSURE": ("licon.7", 0.120),
    "POLY_LICON_ENCLOSURE": ("licon.8", 0.050),
    "POLY_LICON_ENCLOSURE_ADJACENT": ("licon.8a", 0.080),
    "POLY_LICON_PSDM_SPACING": ("licon.9", 0.110),
    "LICON_GATE_SPACING": ("licon.11", 0.055),
    "NPC_DIFF_LICON_SPACING": ("licon.13", 0.090),
    "POLY_LICON_DIFF_SPACING": ("licon.14", 0.190),
    "NPC_POLY_LICON_ENCLOSURE": ("licon.15", 0.100),
    "POLY_LICON_PDIFF_SPACING": ("licon.9, n/ psd.5a", 0.110 + 0.125),
    "NPC_WIDTH": ("npc.1", 0.270),
    "NPC_SPACING": ("npc.2", 0.270),
    "NPC_GATE_SPACING": ("npc.4", 0.090),
    "LI_WIDTH": ("li.1", 0.170),
    "LI_SPACING": ("li.3", 0.170),
    "LI_LICON_ENCLOSURE": ("li.5", 0.080),
    "LI_AREA": ("li.6", 0.0561),
    "MCON_SIZE": ("ct.1", 0.170),
    "MCON_SPACING": ("ct.2", 0.190),
    "LI_MCON_ENCLOSURE": ("ct.4", 0.000),
    "MET1_WIDTH": ("m1.1", 0.140),
    "MET1_SPACING": ("m1.2", 0.140),
    "MET1_WIDE_SPACING": ("m1.3b", 0.280),
    "MET1_MCON_ENCLOSURE": ("m1.4", 0.030),
    "MET1_MCON_ENCLOSURE_ADJACENT": ("m1.5", 0.060),
    "MET1_AREA": ("m1.6", 0.083),
    "VIA_SIZE": ("via.1a", 0.150),
    "VIA_SPACING": ("via.2", 0.170),
    "MET1_VIA_ENCLOSURE": ("via.4a", 0.055),
    "MET1_VIA_ENCLOSURE_ADJACENT": ("via.5a", 0.085),
    "MET2_WIDTH": ("m2.1", 0.140),
    "MET2_SPACING": ("m2.2", 0.140),
    "MET2_WIDE_SPACING": ("m2.3b", 0.280),
    "MET2_VIA_ENCLOSURE": ("m2.4", 0.055),
    "MET2_VIA_ENCLOSURE_ADJACENT": ("m2.5", 0.085),
    "MET2_AREA": ("m2.6", 0.0676),
    "CAPM_WIDTH": ("capm.1", 1.0),
    "CAPM_SPACING": ("capm.2a", 0.84),
    "MET3_CAPM_ENCLOSURE": ("capm.3", 0.14),
    "CAPM_VIA3_ENCLOSURE": ("capm.4", 0.14),
    "CAPM_VIA3_SPACING": ("capm.5", 0.14),
    "MET3_WIDTH": ("m3.1", 0.30),
    "MET3_SPACING": ("m3.2", 0.30),
    "MET3_WIDE_SPACING": ("m3.3d", 0.40),
    "VIA3_SIZE": ("via3.1", 0.20),
    "VIA3_SPACING": ("via3.2", 0.20),
    "MET3_VIA3_ENCLOSURE": ("via3.4", 0.06),
    "MET3_VIA3_ENCLOSURE_ADJACENT": ("via3.5", 0.09),
    "MET4_WIDTH": ("m4.1", 0.30),
    "MET4_SPACING": ("m4.2", 0.30),
    "MET4_VIA3_ENCLOSURE": ("m4.3", 0.065),
    "VIA2_SIZE": ("via2.1a", 0.20),
    "VIA2_SPACING": ("via2.2", 0.20),
    "MET2_VIA2_ENCLOSURE_ADJACENT": ("via2.4a", 0.085),
    # not on the Periphery Rules page, from the kit's Magic rules
    "LATCHUP_TAP_DISTANCE": ("LU.2, LU.3", 15.0),
}

CITATION = re.compile(r"^([A-Z0-9_]+) = [0-9.]+  # (?:Periphery Rules|Magic technology rules) \((.+)\)$", re.MULTILINE)


def citations():
    return dict(CITATION.findall(inspect.getsource(tech)))


@pytest.mark.parametrize("name", sorted(RULES))
def test_value_matches_its_rule(name):
    rule, value = RULES[name]
    assert getattr(tech, name) == pytest.approx(value, abs=1e-9)
    assert citations().get(name) == rule


@pytest.mark.parametrize("name", sorted(RULES))
def test_value_is_on_the_grid(name):
    value = getattr(tech, name)
    if not name.endswith("_AREA"):
        assert tech.snap(value) == pytest.approx(value, abs=1e-9)
