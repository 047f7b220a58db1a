import cmath
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ktm import MeasureError
from ktm import intercept
from ktm import trim

CASES = Path(__file__).parent / "cases"
SLOPE = 2.5e-6 * cmath.exp(-1.1j)  # V per code
TONE = 0.1  # V at each IF tone, so the fundamental is -20 dB
STEP = 100e-12  # coarser than the benches, which keeps the runs quick
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

# The LO-odd error is larger than the IM2 near the null, so any of it left in would move the code and figures.
LO_ODD = 4e-6 * cmath.exp(0.4j)  # V


def law(null, out_of_phase=0.2):
    return lambda code: SLOPE * (code - null) + 1j * SLOPE * out_of_phase


def iip2(phasor):
    return intercept.iip2_dbm(-30.0, -20.0, phasor)


def record(path, im2, lo, count=2401):
    """Record with the given IM2, and IF and IM3 tones whose sign follows the LO."""
    time = STEP * np.arange(count)
    values = (abs(im2) * np.cos(2 * np.pi * 5e6 * time + cmath.phase(im2))
              + lo * (TONE * np.cos(2 * np.pi * 20e6 * time) + TONE * np.cos(2 * np.pi * 25e6 * time)
                      + 1e-4 * np.cos(2 * np.pi * 15e6 * time) + 1e-4 * np.cos(2 * np.pi * 30e6 * time)))
    rows = [" time vif"] + [f" {t:.8e} {v: .8e}" for t, v in zip(time, values)]
    path.write_text("\n".join(rows) + "\n")


class FakeNgspice:
    """Stands in for ngspice: reads the code and header from deck.sp and writes known records.

    lo_reversed picks the second record: "reversed" (the LO reversed), None (not written), "same" (a copy
    of out.txt), "garbled" or "short". status is a number or a function of the run count.
    """

    def __init__(self, im2, bias=None, status=0, log="", record=True, lo_reversed="reversed"):
        self.im2 = im2
        self.bias = bias or (lambda header, count: 0.6123456789)
        self.status = status if callable(status) else (lambda count: status)
        self.log = log
        self.record = record
        self.lo_reversed = lo_reversed
        self.runs = []

    def __call__(self, folder):
        deck = (folder / "deck.sp").read_text()
        code = int(re.search(r"^\.param code=(-?\d+)", deck, re.MULTILINE).group(1))
        header = deck.splitlines()[1].split(None, 1)[1]
        self.runs.append((folder.name, code, header))

        if self.record:
            record(folder / "out.txt", self.im2(code) + LO_ODD, lo=1)
            second = folder / "out_lo_reversed.txt"
            if self.lo_reversed == "reversed":
                record(second, self.im2(code) - LO_ODD, lo=-1)
            elif self.lo_reversed == "same":
                shutil.copy(folder / "out.txt", second)
            elif self.lo_reversed == "garbled":
                second.write_text(" time vif\n 0.0 0.0\n 1.0e-10 --\n")
            elif self.lo_reversed == "short":
                record(second, self.im2(code) - LO_ODD, lo=-1, count=2001)
        bias = self.bias(header, len(self.runs))
        return self.status(len(self.runs)), f"Circuit: twotone\n{self.log}bias_gb_v = {bias:.10g}\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    shutil.copy(CASES / "twotone_template.sp", tmp_path / "benches" / "twotone.sp")
    shutil.copy(CASES / "header_slow.spice", tmp_path / "header.spice")
    (tmp_path / "netlist.spice").write_text(".subckt ktm_core a b\n.ends\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "keitrimmixer.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.14\ntemp = -20\nres = "wcs"\ncap = "wcs"\nhbt = "wcs"\n')
    monkeypatch.chdir(tmp_path)
    return tmp_path


def environ(root):
    return {
        "SIGNOFF_HEADER": str(root / "header.spice"),
        "SIGNOFF_NETLIST": str(root / "netlist.spice"),
        "SIGNOFF_DIR": str(root / "run"),
        "SPICE_USERINIT_DIR": str(root / "init"),
    }


def run(root, fake, *extra):
    return trim.main(["--deck", "benches/twotone.sp", *extra], runner=fake, environ=environ(root))


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_chosen_code_and_figures(project, capsys):
    # Every figure follows the law alone, because the chopping removes LO_ODD
    fake = FakeNgspice(law(5.3))
    assert run(project, fake) == 0
    figures = printed(capsys)
    assert [(name, code) for name, code, _ in fake.runs] == [("fit_lo", -16), ("fit_hi", 15), ("confirm", 5)]
    assert figures["code"] == 5
    assert figures["code_clipped"] == 0
    assert figures["refit"] == 0
    assert figures["iip2_trimmed_dbm"] == pytest.approx(iip2(law(5.3)(5)), abs=1e-3)
    assert figures["residual_dbm"] == pytest.approx(iip2(0.2 * abs(SLOPE)), abs=1e-3)
    assert figures["iip2_untrimmed_dbm"] == pytest.approx(iip2(law(5.3)(0)), abs=1e-3)
    assert figures["iip2_fit_lo_dbm"] == pytest.approx(iip2(law(5.3)(-16)), abs=1e-3)
    assert figures["iip2_fit_hi_dbm"] == pytest.approx(iip2(law(5.3)(15)), abs=1e-3)
    assert figures["bias_gb_v"] == 0.6123456789


def test_far_null_is_refitted(project, capsys):
    fake = FakeNgspice(law(-26.2))
    assert run(project, fake) == 0
    assert [code for _, code, _ in fake.runs] == [-16, 15, -32, -19, -26]
    figures = printed(capsys)
    assert figures["refit"] == 1
    assert figures["code"] == -26


def test_clipped_code_is_reported(project, capsys):
    fake = FakeNgspice(law(33.0))
    assert run(project, fake) == 0
    assert [code for _, code, _ in fake.runs] == [-16, 15, 16, 31]
    figures = printed(capsys)
    assert figures["code"] == 31
    assert figures["code_clipped"] == 1


def test_deck_rewriting(project):
    fake = FakeNgspice(law(2.0))
    assert run(project, fake) == 0
    deck = (project / "run" / "fit_lo" / "deck.sp").read_text().splitlines()
    assert deck[0] == "keitrimmixer two-tone template for the trim tests"
    assert deck[1] == f".include {project / 'header.spice'}"
    assert deck[2] == f".include {project / 'netlist.spice'}"
    assert f".include {project}/blocks/keitrimmixer.spice" in deck
    assert not any("$ROOT" in line for line in deck)
    params = [line for line in deck if "code=" in line and not line.startswith("*")]
    assert params == [".param code=-16 prf=-30 frf1=2.42e9 frf2=2.425e9 flo=2.4e9 plo=2"]
    assert "* the trim code replaces code=0 below" in deck


@pytest.mark.parametrize("body", ["", ".param code=0\n.param code=0\n"])
def test_template_needs_code_zero_once(project, capsys, body):
    (project / "benches" / "twotone.sp").write_text(f"title\n{body}.end\n")
    assert run(project, FakeNgspice(law(2.0))) == 1
    assert "exactly once" in capsys.readouterr().err


def test_fit_at_typical(project, capsys):
    bias = {str(project / "header.spice"): 0.55, str(project / "run" / "header_tt.spice"): 0.6}
    fake = FakeNgspice(law(-4.4), bias=lambda header, count: bias[header])
    assert run(project, fake, "--fit-at", "tt") == 0
    figures = printed(capsys)
    assert set(figures) == {"iip2_dbm", "code", "code_clipped", "bias_gb_v"}
    assert figures["code"] == -4
    assert figures["bias_gb_v"] == 0.55
    assert figures["iip2_dbm"] == pytest.approx(iip2(law(-4.4)(-4)), abs=1e-3)

    headers = {name: header for name, _, header in fake.runs}
    assert headers["fit_lo"] == headers["fit_hi"] == str(project / "run" / "header_tt.spice")
    assert headers["confirm"] == str(project / "header.spice")
    typical = (project / "run" / "header_tt.spice").read_text().splitlines()
    assert typical == [
        f"* tt models, temperature and supply, rewritten from {project / 'header.spice'}",
        "* slow corner, sample 1",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {MODELS}/cornerRES.lib res_typ_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_typ_mismatch",
        f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
    ]


@pytest.mark.parametrize("line", [".lib /kit/cornerMOSlv.lib mos", ".lib /kit/sg13g2_esd.lib esd_typ",
                                  ".param vdd=1.14 extra=2", "vdd vdd 0 1.2"])
def test_header_line_not_understood(project, capsys, line):
    with (project / "header.spice").open("a") as handle:
        handle.write(line + "\n")
    assert run(project, FakeNgspice(law(2.0)), "--fit-at", "tt") == 1
    assert "not understood" in capsys.readouterr().err


def test_bias_must_not_change_under_one_header(project, capsys):
    fake = FakeNgspice(law(2.0), bias=lambda header, count: 0.6 + 2e-3 * (count == 3))
    assert run(project, fake) == 1
    assert "mismatch draw differed" in capsys.readouterr().err


def test_bias_may_move_within_solver_tolerance(project, capsys):
    fake = FakeNgspice(law(2.0), bias=lambda header, count: 0.5101585852 + 1e-10 * count)
    assert run(project, fake) == 0


@pytest.mark.parametrize("fake, message", [
    (FakeNgspice(law(2.0), status=1), "exited with status 1"),
    (FakeNgspice(law(2.0), record=False), "out.txt does not exist"),
    (FakeNgspice(law(2.0), lo_reversed=None), "out_lo_reversed.txt does not exist"),
    (FakeNgspice(law(2.0), lo_reversed="same"), "the LO was not reversed"),
    (FakeNgspice(law(2.0), lo_reversed="garbled"), "out_lo_reversed.txt line 3: '--' is not a number"),
    (FakeNgspice(law(2.0), lo_reversed="short"), "2001 samples"),
    (FakeNgspice(law(2.0), log="Error: unknown subckt: xdut\n"), "reported an error"),
    (FakeNgspice(law(2.0), log="doAnalyses: TRAN:  Timestep too small\n"), "reported an error"),
])
def test_failed_run(project, capsys, fake, message):
    assert run(project, fake) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert message in error[-1]
    assert error[-1].startswith("ktm.trim:")


def test_stale_record_is_not_read(project, capsys):
    assert run(project, FakeNgspice(law(2.0))) == 0
    capsys.readouterr()
    assert run(project, FakeNgspice(law(2.0), record=False)) == 1
    assert "out.txt does not exist" in capsys.readouterr().err


def test_stale_lo_reversed_record_is_not_read(project, capsys):
    assert run(project, FakeNgspice(law(2.0))) == 0
    capsys.readouterr()
    assert run(project, FakeNgspice(law(2.0), lo_reversed=None)) == 1
    assert "out_lo_reversed.txt does not exist" in capsys.readouterr().err


def test_failed_run_keeps_the_earlier_records(project, capsys):
    fake = FakeNgspice(law(2.0), status=lambda count: int(count == 3))
    assert run(project, fake) == 1
    assert "exited with status 1" in capsys.readouterr().err
    assert [name for name, _, _ in fake.runs] == ["fit_lo", "fit_hi", "confirm"]
    for role in ("fit_lo", "fit_hi"):
        for name in ("deck.sp", "out.txt", "out_lo_reversed.txt"):
            assert (project / "run" / role / name).is_file()


def test_missing_environment(project, capsys):
    values = environ(project)
    del values["SIGNOFF_NETLIST"]
    assert trim.main(["--deck", "benches/twotone.sp"], runner=FakeNgspice(law(2.0)), environ=values) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_standalone_header():
    corner = {"name": "slow", "process": "ss", "vdd": 1.14, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    header = trim.build_header(Path("/nonexistent"), corner, 3, Path("/kit")).splitlines()
    models = "/kit/ihp-sg13g2/libs.tech/ngspice/models"
    assert header == [
        "* slow sample 3",
        f".lib {models}/cornerMOSlv.lib mos_ss_mismatch",
        f".lib {models}/cornerMOShv.lib mos_ss_mismatch",
        f".lib {models}/cornerRES.lib res_wcs_mismatch",
        f".lib {models}/cornerCAP.lib cap_wcs_mismatch",
        f".lib {models}/cornerHBT.lib hbt_wcs_mismatch",
        f".lib {models}/cornerDIO.lib dio_ss",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=3",
        ".temp -20",
        ".param vdd=1.14",
    ]


def test_standalone_start_up_file(tmp_path):
    init = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init.mkdir(parents=True)
    (init / ".spiceinit").write_text("setcs sourcepath = ( $sourcepath )\n"
                                     "osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    assert trim.kit_init(tmp_path).splitlines() == [
        f"osdi  '{tmp_path}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'",
        "set num_threads=1",
    ]


@pytest.fixture
def kit(project, stub_kit):
    """Blocks and a start-up file for standalone runs, returning the environment they need."""
    return stub_kit(project)


def test_standalone_run(project, kit, capsys):
    fake = FakeNgspice(law(7.7))
    values = {"PDK_ROOT": str(project / "kit")}
    assert trim.main(["--deck", "benches/twotone.sp", "--corner", "slow", "--sample", "3"],
                     runner=fake, environ=values) == 0
    assert printed(capsys)["code"] == 8
    folder = project / "build" / "trim" / "slow_sample_3"
    assert ".option seed=3" in (folder / "header.spice").read_text()
    assert (folder / "netlist.spice").read_text() == ".subckt ktm_bias a\n.ends\n.subckt ktm_core a\n.ends\n"
    assert (folder / "init" / ".spiceinit").read_text().endswith("set num_threads=1\n")
    assert (folder / "confirm" / "deck.sp").is_file()


def test_standalone_run_on_a_drawn_core(project, kit, capsys):
    (project / "build" / "extracted").mkdir(parents=True)
    (project / "build" / "extracted" / "core.spice").write_text("* reduced\n.subckt ktm_core a\nXM0 a\n.ends\n")
    argv = ["--deck", "benches/twotone.sp", "--corner", "slow", "--sample", "3",
            "--core", "build/extracted/core.spice"]
    assert trim.main(argv, runner=FakeNgspice(law(7.7)), environ=kit) == 0
    netlist = (project / "build" / "trim" / "slow_sample_3" / "netlist.spice").read_text()
    assert netlist == ".subckt ktm_bias a\n.ends\n* reduced\n.subckt ktm_core a\nXM0 a\n.ends\n"


def test_code_is_checked_before_a_run(project):
    earlier = project / "run" / "confirm" / "out.txt"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier\n")
    fake = FakeNgspice(law(2.0))
    bench = trim.TrimBench(trim.DeckTemplate(project / "benches" / "twotone.sp"), project,
                           project / "netlist.spice", project / "run", fake)
    with pytest.raises(MeasureError, match="outside"):
        bench.run("confirm", 32, project / "header.spice")
    assert fake.runs == []
    assert earlier.read_text() == "earlier\n"


# NOMINAL AND ALTERED RUNS

def test_nominal_header(project):
    corner = {"name": "slow", "process": "ss", "vdd": 1.14, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    models = "/kit/ihp-sg13g2/libs.tech/ngspice/models"
    expected = [
        "* slow nominal, plain model sections without mismatch",
        f".lib {models}/cornerMOSlv.lib mos_ss",
        f".lib {models}/cornerMOShv.lib mos_ss",
        f".lib {models}/cornerRES.lib res_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs",
        f".lib {models}/cornerHBT.lib hbt_wcs",
        f".lib {models}/cornerDIO.lib dio_ss",
        f".include {models}/sg13g2_bondpad.lib",
        ".temp -20",
        ".param vdd=1.14",
    ]
    assert trim.build_header(project, corner, None, Path("/kit")).splitlines() == expected

    # The solver options stay, and no seed is given
    (project / "signoff" / "keitrimmixer.toml").write_text('[spice]\noptions = "method=gear reltol=1e-4"\n')
    header = trim.build_header(project, corner, None, Path("/kit")).splitlines()
    assert header == expected[:8] + [".option method=gear reltol=1e-4"] + expected[8:]


def test_floor_run(project, kit, capsys):
    fake = FakeNgspice(law(-3.6))
    argv = ["--deck", "benches/twotone.sp", "--corner", "tt", "--nominal", "--set", "ck=0"]
    assert trim.main(argv, runner=fake, environ=kit) == 0
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    assert set(figures) == {"iip2_trimmed_dbm", "code", "code_clipped", "residual_dbm", "iip2_untrimmed_dbm",
                            "bias_gb_v", "iip2_fit_lo_dbm", "iip2_fit_hi_dbm", "refit",
                            "null_code", "iip2_balance_dbm"}
    assert figures["null_code"] == pytest.approx(-3.6, abs=1e-3)
    assert figures["iip2_balance_dbm"] == pytest.approx(iip2(law(-3.6)(-0.5)), abs=1e-3)
    assert figures["code"] == -4
    assert figures["iip2_trimmed_dbm"] == pytest.approx(iip2(law(-3.6)(-4)), abs=1e-3)
    assert figures["iip2_untrimmed_dbm"] == pytest.approx(iip2(law(-3.6)(0)), abs=1e-3)
    assert "ck=0 replaces ck=1.3f" in captured.err

    folder = project / "build" / "trim" / "tt_nominal"
    header = (folder / "header.spice").read_text()
    assert header.startswith("* tt nominal, plain model sections without mismatch\n")
    assert "mos_tt\n" in header and "res_typ\n" in header
    assert "_mismatch" not in header and "seed" not in header
    for role in ("fit_lo", "fit_hi", "confirm"):
        deck = (folder / role / "deck.sp").read_text().splitlines()
        assert ".param ph1=0 ph2=0 phlo=0 ck=0 ; RF to LO coupling" in deck
        assert not any("1.3f" in line for line in deck)
    assert not (project / "build" / "trim" / "tt_sample_1").exists()


def test_set_rewrites_a_continuation_line(project):
    assert run(project, FakeNgspice(law(2.0)), "--set", "rsrc=50", "--set", "CK={1.3f/2}") == 0
    deck = (project / "run" / "fit_lo" / "deck.sp").read_text().splitlines()
    assert "+ tset=40n twin=200n rsrc=50" in deck
    assert ".param ph1=0 ph2=0 phlo=0 ck={1.3f/2} ; RF to LO coupling" in deck
    assert "alterparam lopol=-1" in deck


def test_out_folder(project, kit, capsys):
    argv = ["--deck", "benches/twotone.sp", "--corner", "slow", "--sample", "2", "--out", "build/elsewhere"]
    assert trim.main(argv, runner=FakeNgspice(law(1.2)), environ=kit) == 0
    assert printed(capsys)["code"] == 1
    assert ".option seed=2" in (project / "build" / "elsewhere" / "header.spice").read_text()
    assert (project / "build" / "elsewhere" / "confirm" / "out_lo_reversed.txt").is_file()
    assert not (project / "build" / "trim").exists()


@pytest.mark.parametrize("setting, message", [
    ("lopol=-1", "no .param assignment of lopol"),
    ("vdd=1.3", "no .param assignment of vdd"),
    ("code=3", "--set cannot give code"),
])
def test_set_needs_one_assignment_in_the_deck(project, capsys, setting, message):
    fake = FakeNgspice(law(2.0))
    assert run(project, fake, "--set", setting) == 1
    assert message in capsys.readouterr().err
    assert fake.runs == []


def test_set_of_a_name_assigned_twice(project, capsys):
    # The stimulus deck assigns prf at the top level and again inside a subcircuit
    shutil.copy(CASES / "twotone_run.sp", project / "benches" / "twice.sp")
    fake = FakeNgspice(law(2.0))
    argv = ["--deck", "benches/twice.sp", "--set", "prf=-20"]
    assert trim.main(argv, runner=fake, environ=environ(project)) == 1
    assert "assigns prf 2 times (lines 3, 9)" in capsys.readouterr().err
    assert fake.runs == []


@pytest.mark.parametrize("extra, message", [
    (["--nominal"], "--nominal needs --corner"),
    (["--corner", "tt"], "--corner needs --sample or --nominal"),
    (["--corner", "tt", "--nominal", "--sample", "1"], "exclude each other"),
    (["--sample", "1"], "--sample needs --corner"),
    (["--corner", "tt", "--sample", "-1"], "must not be negative"),
    (["--out", "build/elsewhere"], "--out is for standalone runs"),
    (["--core", "build/extracted/core.spice"], "--core is for standalone runs"),
    (["--set", "ck"], "is not NAME=VALUE"),
    (["--set", "=0"], "is not NAME=VALUE"),
    (["--set", "ck=1 f"], "is not NAME=VALUE"),
    (["--set", "ck=abc"], "neither a number nor"),
    (["--set", "ck=0", "--set", "CK=1f"], "gives ck more than once"),
])
def test_bad_arguments(project, capsys, extra, message):
    fake = FakeNgspice(law(2.0))
    with pytest.raises(SystemExit) as stop:
        run(project, fake, *extra)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
    assert fake.runs == []


@pytest.mark.parametrize("extra, change, message", [
    (["--set", "lopol=-1"], None, "no .param assignment of lopol"),
    (["--fit-at", "hot"], None, "has no corner named hot"),
    ([], lambda project: (project / "blocks" / "ktm_core.spice").unlink()
     or (project / "blocks" / "ktm_bias.spice").unlink(), "no blocks/ktm_*.spice"),
    ([], lambda project: (project / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").unlink(),
     "start-up file"),
    (["--core", "build/none.spice"], None, "make extracted writes"),
    (["--core", "blocks/ktm_bias.spice"], None, "holds no .subckt ktm_core"),
])
def test_bad_input_keeps_an_earlier_run(project, kit, capsys, extra, change, message):
    argv = ["--deck", "benches/twotone.sp", "--corner", "slow", "--sample", "3"]
    assert trim.main(argv, runner=FakeNgspice(law(7.7)), environ=kit) == 0
    capsys.readouterr()
    folder = project / "build" / "trim" / "slow_sample_3"
    before = {path: path.read_bytes() for path in folder.rglob("*") if path.is_file()}

    # A netlist written before the failure would then differ from the earlier one
    with (project / "blocks" / "ktm_core.spice").open("a") as handle:
        handle.write("* edited\n")
    if change:
        change(project)
    fake = FakeNgspice(law(-5.0))
    assert trim.main(argv + extra, runner=fake, environ=kit) == 1
    assert message in capsys.readouterr().err
    assert fake.runs == []
    assert {path: path.read_bytes() for path in folder.rglob("*") if path.is_file()} == before
