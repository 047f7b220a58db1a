import pytest

from ktm import MeasureError
from ktm import crossings

TWOTONE = (
    "twotone ss_hot: bias_gb_v=0.52296, vcs_dc_v=0.25063, vif_cm_v=0.75673, rf_lo_coupling_db=-60.33, "
    "headroom_m1_v=0.056027, headroom_m2_v=0.055916, crossings=960, sw_vds_min_v=0.28471, headroom_sw_v=0.11226, "
    "gate_lo_v=0.38761, gate_lag_deg=29.708, "
    "iip2_dbm=43.739, iip3_dbm=-4.9048, im2_mag_db=-93.577, im2_phase_deg=-1.47, fund_db=-19.838, "
    "lo_odd_im2_db=-108.04\n"
    "row iip3, met on the schematic: -4.9048 dBm (at least -10) at ss_hot\n"
    "Not a sign-off. Schematic of ktm_core, ktm_bias; runs in build/crossings/ss_hot/twotone/sim/spec\n"
)


def test_summary_known_answer():
    figures = crossings.parse_summary("twotone", TWOTONE, "log")
    assert figures["headroom_m1_v"] == 0.056027
    assert figures["iip3_dbm"] == -4.9048
    assert figures["lo_odd_im2_db"] == -108.04
    line = crossings.bench_table("twotone", {"twotone ss_hot": crossings.Outcome("twotone ss_hot", figures)},
                                 [{"name": "ss_hot"}])[-1]
    assert line == "| ss_hot | -4.90 | +43.74 | -60.3 | 56 | 56 | 112 | 285 | 251 | 388 |"


def test_netlist_label_names_the_drawn_core():
    assert crossings.netlist_label(TWOTONE) == "schematic"
    drawn = TWOTONE.replace("Schematic of ktm_core, ktm_bias;", "Schematic of ktm_bias;")
    assert crossings.netlist_label(drawn).startswith("reduced extraction of the drawn core")
    assert crossings.netlist_label("twotone ss_hot: iip3_dbm=-4.9\n") == "extracted or configured netlists"


@pytest.mark.parametrize("text, message", [
    ("", "0 summary lines"),
    (TWOTONE.replace("headroom_sw_v=0.11226, ", ""), "does not print headroom_sw_v"),
    (TWOTONE.replace("iip3_dbm=-4.9048", "iip3_dbm=none"), "not a number"),
    ("twotone ss_hot: ngspice: timestep too small; see run.log\n", "timestep too small"),
])
def test_garbled_or_missing_summary_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        crossings.parse_summary("twotone", text, "log")


def test_unknown_crossing_keeps_an_earlier_table(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "keitrimmixer.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    (tmp_path / "crossings.toml").write_text(
        'include = "signoff/keitrimmixer.limits.toml"\n\n'
        '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.14\ntemp = 85\n')
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "crossings.md").write_text("earlier\n")
    monkeypatch.chdir(tmp_path)
    assert crossings.main(["--config", "crossings.toml", "--only", "ss_hot,ff_cold"]) == 1
    assert (tmp_path / "doc" / "crossings.md").read_text() == "earlier\n"


def test_selfmix_table_known_answer_and_failure():
    good = crossings.Outcome("selfmix ss_bcs", {"null_code": 4.26, "iip2_balance_dbm": 57.31, "code": 4,
                                                "code_clipped": 0, "iip2_trimmed_dbm": 71.2, "residual_dbm": 66.04},
                             netlist="reduced extraction of the drawn core")
    bad = crossings.Outcome("selfmix ff_wcs", failure="ktm.trim: ngspice exited | status 1")
    lines = crossings.selfmix_table([{"name": "ss_bcs"}, {"name": "ff_wcs"}], [good, bad])
    assert "| ss_bcs | +4.3 | +57.31 | +4 | no | +71.20 | +66.04 |" in lines
    assert "| ff_wcs | failed: ktm.trim: ngspice exited / status 1 | | | | | |" in lines
    assert any("reduced extraction of the drawn core" in line for line in lines)


def test_trim_table_known_answer():
    trim = crossings.Outcome("trim slow sample 1", {"code": -2, "code_clipped": 0, "refit": 0,
                                                    "iip2_untrimmed_dbm": 64.78, "iip2_trimmed_dbm": 72.17,
                                                    "residual_dbm": 71.41}, netlist="schematic")
    failed = crossings.Outcome("trim slow sample 2", failure="ktm.trim exited with status 1")
    lines = crossings.trim_table([trim, failed])
    assert "| 1 | -2 | no | no | +64.78 | +72.17 | +71.41 |" in lines
    assert "| 2 | failed: ktm.trim exited with status 1 | | | | | |" in lines
