import pytest


@pytest.fixture
def stub_kit():
    """Writes stub ktm_core and ktm_bias blocks and a kit start-up file under a project folder, and
    returns the environment that standalone runs need."""
    def write(root):
        (root / "blocks").mkdir()
        (root / "blocks" / "ktm_core.spice").write_text(".subckt ktm_core a\n.ends\n")
        (root / "blocks" / "ktm_bias.spice").write_text(".subckt ktm_bias a\n.ends\n")
        init = root / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
        init.mkdir(parents=True)
        (init / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
        return {"PDK_ROOT": str(root / "kit")}
    return write
