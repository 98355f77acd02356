from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from sitlatch import SitlatchError, conditions, xschem
from sitlatch.topologies import dtdc as eq

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "designs" / "dtdc" / "conditions.toml"
CASES = Path(__file__).parent / "cases" / "conditions"


def variant(tmp_path: Path, old: str, new: str, name: str = "conditions.toml") -> Path:
    """A copy of the dtdc's table with one line changed."""
    text = TABLE.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def with_line(tmp_path: Path, table: str, line: str) -> Path:
    """A copy of the dtdc's table with a line added under [table] (or at the top for "")."""
    text = TABLE.read_text()
    if table:
        text = text.replace(f"[{table}]\n", f"[{table}]\n{line}\n")
    else:
        text = f"{line}\n{text}"
    path = tmp_path / "conditions.toml"
    path.write_text(text)
    return path


def test_the_dtdc_table_reads_in_the_fields_words_and_agrees_with_its_limits() -> None:
    cond = conditions.for_run("dtdc")
    assert (cond.vdd, cond.vcm, cond.period_s, cond.load_f) == (1.8, 0.9, 5e-9, 20e-15)
    assert (cond.period_ns, cond.half_ns, cond.f_clk) == (5.0, 2.5, 200e6)
    assert cond.lowvdd.vdd == 1.2 and cond.lowvdd.vcm == 0.6
    assert cond.delay.vdd == 1.8 and cond.delay.vcm == 0.9
    assert cond.offset.ramp_decisions == 25
    assert cond.noise.decisions == 6 * 8 + 12 * 18
    assert set(cond.benches()) == {"delay", "energy", "standby", "kickback", "lowvdd", "offset", "noise"}


def test_the_equations_and_the_benches_take_their_defaults_from_the_table() -> None:
    cond = conditions.load()
    c = eq.Condition("tt", 27)
    assert (c.vdd, c.vcm, c.c_load, c.f_clk) == (cond.vdd, cond.vcm, cond.load_f, cond.f_clk)
    assert ".param vdd=1.2 vcm=0.6" in xschem.measures("lowvdd")
    assert ".param vdd=1.8 vcm=0.9" in xschem.measures("delay")
    assert ".param vdd=1.62 vcm=0.7" in xschem.measures("delay", vdd=1.62, vcm=0.7)


def test_a_changed_table_reaches_the_bench(tmp_path: Path) -> None:
    cond = conditions.load(path=variant(tmp_path, "decisions = 8", "decisions = 6"))
    text = xschem.measures("energy", cond=cond)
    assert "*vdd/6*1e15" in text and ".tran 2p 40.0n 0 20p" in text


def test_a_missing_table_fails_naming_it(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match=re.escape(f"{tmp_path / 'none.toml'}: conditions table missing")):
        conditions.load(path=tmp_path / "none.toml")
    with pytest.raises(SitlatchError, match="noblock.*conditions table missing"):
        conditions.load("noblock")


def test_a_garbled_table_fails(tmp_path: Path) -> None:
    path = tmp_path / "conditions.toml"
    path.write_text("vdd = = 1.8\n")
    with pytest.raises(SitlatchError, match="conditions table unreadable"):
        conditions.load(path=path)


@pytest.mark.parametrize("old,new,key", [
    ("load_f = 20e-15\n", "", "load_f"),
    ("decisions = 8\n", "", "energy.decisions"),
    ("[offset]\nvcms = [0.6, 1.2]\n", "[offset]\n", "offset.vcms"),
    ("[budget]\ndecisions = 200\n", "", "budget"),
])
def test_a_missing_key_fails_naming_the_file_and_key(tmp_path: Path, old: str, new: str, key: str) -> None:
    path = variant(tmp_path, old, new)
    with pytest.raises(SitlatchError, match=re.escape(f"{path}: {key}: missing")):
        conditions.load(path=path)


@pytest.mark.parametrize("table,line,key", [
    ("", "vss = 0.0", "vss"),
    ("delay", "overdrive_mv = 1.0", "delay.overdrive_mv"),
    ("noise", "pass3_levels = 4", "noise.pass3_levels"),
])
def test_an_unknown_key_fails_naming_the_file_and_key(tmp_path: Path, table: str, line: str, key: str) -> None:
    path = with_line(tmp_path, table, line)
    with pytest.raises(SitlatchError, match=re.escape(f"{path}: {key}: unknown key")):
        conditions.load(path=path)


@pytest.mark.parametrize("old,new,key", [
    ("vdd = 1.8\n", 'vdd = "1.8"\n', "vdd"),
    ("period_s = 5e-9", "period_s = nan", "period_s"),
    ("period_s = 5e-9", "period_s = inf", "period_s"),
    ("load_f = 20e-15", "load_f = true", "load_f"),
    ("load_f = 20e-15", "load_f = 0", "load_f"),
    ("tstep_s = 5e-12", "tstep_s = -5e-12", "delay.tstep_s"),
    ("source_ohm = 10e3", 'source_ohm = "10k"', "kickback.source_ohm"),
    ("decisions = 16", "decisions = 16.0", "lowvdd.decisions"),
    ("decisions = 16", "decisions = true", "lowvdd.decisions"),
    ("decisions = 16", "decisions = 0", "lowvdd.decisions"),
    ("vcms = [0.6]", "vcms = [0.6, nan]", "lowvdd.vcms"),
    ("vcms = [0.6]", "vcms = 0.6", "lowvdd.vcms"),
    ("vcms = [0.6]", "vcms = []", "lowvdd.vcms"),
    ("vcms = [0.6]", "vcms = [0.6, 0.6]", "lowvdd.vcms"),
    ("vcms = [0.6]", 'vcms = ["0.6"]', "lowvdd.vcms"),
])
def test_text_nan_a_bool_or_a_bad_value_where_a_number_belongs_fails(tmp_path: Path, old: str, new: str,
                                                                     key: str) -> None:
    path = variant(tmp_path, old, new)
    with pytest.raises(SitlatchError, match=re.escape(f"{path}: {key}: ")):
        conditions.load(path=path)


def test_a_common_mode_just_inside_the_rails_passes_and_one_at_a_rail_fails(tmp_path: Path) -> None:
    inside = conditions.load(path=variant(tmp_path, "vcm = 0.6\n", "vcm = 1.19\n"))
    assert inside.lowvdd.vcm == 1.19
    with pytest.raises(SitlatchError, match=r"lowvdd\.vcm: 1\.2 V is not between the rails \(vdd 1\.2 V\)"):
        conditions.load(path=variant(tmp_path, "vcm = 0.6\n", "vcm = 1.2\n", "rail.toml"))
    with pytest.raises(SitlatchError, match=r"lowvdd\.vcms: 1\.2 V is not between the rails"):
        conditions.load(path=variant(tmp_path, "vcms = [0.6]", "vcms = [0.6, 1.2]", "rows.toml"))
    with pytest.raises(SitlatchError, match=r": vcm: 1\.8 V is not between the rails"):
        conditions.load(path=variant(tmp_path, "vcm = 0.9\n", "vcm = 1.8\n", "top.toml"))


def test_a_bench_without_its_own_supply_takes_the_tables(tmp_path: Path) -> None:
    cond = conditions.load(path=variant(tmp_path, "vdd = 1.8\n", "vdd = 1.75\n"))
    assert cond.delay.vdd == 1.75 and cond.lowvdd.vdd == 1.2


def test_an_offset_step_not_below_its_ramp_fails(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match=r"offset\.step_v: 0\.003 V is not below offset\.ramp_v"):
        conditions.load(path=variant(tmp_path, "step_v = 0.25e-3", "step_v = 3e-3"))
    with pytest.raises(SitlatchError, match=r"offset\.ramp_v: 0\.003 V is not a whole count"):
        conditions.load(path=variant(tmp_path, "step_v = 0.25e-3", "step_v = 0.7e-3", "odd.toml"))


def test_the_table_agrees_with_the_locked_limits_and_a_made_up_one() -> None:
    cond = conditions.load()
    conditions.check_against_limits(cond, ROOT / "signoff" / "dtdc.limits.toml")
    conditions.check_against_limits(cond, CASES / "limits_agree.toml")


@pytest.mark.parametrize("case,match", [
    ("limits_supply_low.toml", r"vdd 1\.8 V, but corner ss_cold of .* is at 1\.62 V"),
    ("limits_supply_high.toml", r"vdd 1\.8 V, but corner ss_cold of .* is at 1\.98 V"),
    ("limits_vcm_fewer.toml", r"delay\.vcms: 0\.6, 0\.9, 1\.2 V, but row delay of .* is at vcm 0\.6, 1\.2 V"),
    ("limits_vcm_more.toml", r"delay\.vcms: 0\.6, 0\.9, 1\.2 V, but row delay of .* is at vcm 0\.6, 0\.9, 1\.2, 1\.5 V"),
    ("limits_vcm_other.toml", r"delay\.vcms: .* is at vcm 0\.6, 0\.9, 1\.3 V"),
    ("limits_row_supply.toml", r"lowvdd\.vdd: 1\.2 V, but row function_1v2 of .* is at 1\.3 V"),
    ("limits_no_corner.toml", r"limits unreadable"),
    ("none.toml", r"limits unreadable"),
])
def test_a_limits_file_that_disagrees_fails(case: str, match: str) -> None:
    with pytest.raises(SitlatchError, match=match):
        conditions.check_against_limits(conditions.load(), CASES / case)


def test_a_table_that_disagrees_with_the_limits_fails_either_way(tmp_path: Path) -> None:
    limits = ROOT / "signoff" / "dtdc.limits.toml"
    for vdd in ("1.62", "1.98"):
        cond = conditions.load(path=variant(tmp_path, "vdd = 1.8\n", f"vdd = {vdd}\n", f"vdd_{vdd}.toml"))
        with pytest.raises(SitlatchError, match=rf"vdd {vdd} V, but corner tt of .* is at 1\.8 V"):
            conditions.check_against_limits(cond, limits)
    for vcms in ("[0.6]", "[0.6, 0.9, 1.2]"):
        cond = conditions.load(path=variant(tmp_path, "[kickback]\nvcms = [0.6, 1.2]", f"[kickback]\nvcms = {vcms}",
                                            f"vcms_{len(vcms)}.toml"))
        with pytest.raises(SitlatchError, match=r"kickback\.vcms: .* but row kickback of .* is at vcm 0\.6, 1\.2 V"):
            conditions.check_against_limits(cond, limits)


def test_numbers_render_with_their_scale() -> None:
    assert [xschem.spice_number(v) for v in (20e-15, 5e-12, 20e-12, 10e3, 1.8, 2.5e-3)] == \
        ["20f", "5p", "20p", "10k", "1.8", "2.5m"]
    assert math.isclose(1 / conditions.load().f_clk, 5e-9)
