"""The ngspice tests load the kit's models (the clock's inverters) and fail, never skip, when ngspice or
the kit is missing."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from sitlatch import SitlatchError, conditions, kit, ngspice
from sitlatch.benches import noise as nz

K_B = 1.380649e-23
NOISE = conditions.load("dtdc").noise


# probit

def counts(levels: np.ndarray, mu: float, sigma: float, n: int) -> np.ndarray:
    return np.round(n * stats.norm.cdf((levels - mu) / sigma))


def test_probit_recovers_sigma_from_exact_counts_and_tells_a_close_one_apart() -> None:
    lv = np.linspace(-2.2, 2.2, 12) * 400e-6 + 50e-6
    n = np.full(12, 100000)
    fit = nz.probit_fit(lv, counts(lv, 50e-6, 400e-6, 100000), n)
    assert abs(fit.sigma / 400e-6 - 1) < 0.005
    assert abs(fit.mu - 50e-6) < 2e-6
    other = nz.probit_fit(lv, counts(lv, 50e-6, 408e-6, 100000), n)  # 2% larger
    assert abs(other.sigma / 400e-6 - 1) > 0.015


def test_probit_on_the_bench_counts_is_within_its_standard_error() -> None:
    rng = np.random.default_rng(5)
    sigma, mu = 500e-6, -120e-6
    lv1 = mu + 40e-6 + 450e-6 * np.linspace(-3, 3, NOISE.pass1_levels)  # pass 1 off centre, sigma0 a guess
    lv2 = mu + 520e-6 * np.linspace(-nz.PASS2_SPAN, nz.PASS2_SPAN, NOISE.pass2_levels)
    lv = np.concatenate([lv1, lv2])
    n = np.concatenate([np.full(len(lv1), NOISE.pass1_each), np.full(len(lv2), NOISE.pass2_each)])
    fits = [nz.probit_fit(lv, rng.binomial(n, stats.norm.cdf((lv - mu) / sigma)), n) for _ in range(40)]
    z = [(f.sigma - sigma) / f.sigma_se for f in fits]
    assert all(abs(x) < 3 for x in z)
    se = np.median([f.sigma_se / f.sigma for f in fits])
    assert 0.06 < se < 0.13, se
    spread = np.std([f.sigma for f in fits]) / sigma
    assert 0.5 < spread / se < 1.6, (spread, se)


@pytest.mark.parametrize("value,word", [(0, "all 360 decisions are 0"), (1, "all 360 decisions are 1")])
def test_probit_all_one_way_fails_saying_so(value: int, word: str) -> None:
    lv = np.linspace(-1e-3, 1e-3, 12)
    n = np.full(12, 30)
    with pytest.raises(SitlatchError, match=word):
        nz.probit_fit(lv, n * value, n)


def test_probit_clean_step_fails_saying_sigma_is_below_the_spacing() -> None:
    lv = np.linspace(-1e-3, 1e-3, 6)
    with pytest.raises(SitlatchError, match="below the level spacing"):
        nz.probit_fit(lv, np.array([0, 0, 0, 10, 10, 10]), np.full(6, 10))


def test_probit_refuses_garbled_counts() -> None:
    with pytest.raises(SitlatchError, match="0 <= ones <= n"):
        nz.probit_fit(np.array([0.0, 1e-3]), np.array([3, 12]), np.array([10, 10]))
    with pytest.raises(SitlatchError, match="two levels or more"):
        nz.probit_fit(np.array([0.0]), np.array([3]), np.array([10]))


# source

def test_source_amplitude_against_a_hand_figure() -> None:
    # hand: S = 1e-16 V^2/Hz, TS = 50 ps: NA^2 = S / (2 TS) = 1e-16 / 1e-10 = 1e-6, NA = 1 mV
    na = nz.trnoise_amplitude(1e-16, 50e-12)
    assert na == pytest.approx(1.0e-3, rel=1e-12, abs=0)
    assert nz.source_density(na, 50e-12) == pytest.approx(1e-16, rel=1e-12, abs=0)
    for wrong in (math.sqrt(2) * 1e-3, 2e-3, 1e-3 / math.sqrt(2), 0.5e-3):
        assert abs(na / wrong - 1) > 0.25
    with pytest.raises(SitlatchError, match="not a positive number"):
        nz.trnoise_amplitude(-1e-16, 50e-12)
    with pytest.raises(SitlatchError, match="not a positive time"):
        nz.trnoise_amplitude(1e-16, 0.0)


def one_sided_psd(t: np.ndarray, v: np.ndarray, dt: float) -> tuple[np.ndarray, np.ndarray]:
    tu = np.arange(t[0], t[-1], dt)
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    seg = 4096
    k = len(vu) // seg
    p = np.mean([np.abs(np.fft.rfft(vu[i * seg:(i + 1) * seg])) ** 2 for i in range(k)], axis=0)
    return np.fft.rfftfreq(seg, dt), 2 * p * dt / seg


@pytest.mark.parametrize("kind", ["bench pwl", "ngspice trnoise"])
def test_source_in_ngspice_has_density_2_na2_ts(tmp_path: Path, kind: str) -> None:
    """Both the bench's PWL source and ngspice's trnoise of NA and TS: one-sided density 2 NA^2 TS
    below 0.05/TS (sinc^4 there: 0.984), within 6%: the PWL over 2 us (40k points, a fixed seed; ngspice
    reads a long PWL slowly), trnoise over 4 us (it does not repeat; the estimate's own spread is about
    1.6% there, from some 3,900 periodogram values)."""
    na, ts = 1e-3, nz.TS
    stop = 2e-6 if kind == "bench pwl" else 4e-6
    if kind == "bench pwl":
        src = nz.pwl(nz.noise_points(np.random.default_rng(3), na, [(1e-9, stop - 1e-9)]))
    else:
        src = f"trnoise({na:g} {ts:g} 0 0)"
    deck = f"* source density\nVn a 0 {src}\nR1 a 0 1k\n.control\nsave v(a)\ntran {ts:g} {stop:g} 0 {ts:g}\n.endc\n.end\n"
    raw = ngspice.run(deck, tmp_path, "src").raw()
    f, p = one_sided_psd(raw["time"], raw["v(a)"], ts / 2)
    band = (f > 20e6) & (f < 0.05 / ts)
    assert np.mean(p[band]) == pytest.approx(2 * na * na * ts, rel=0.06, abs=0)


def test_band_rms_reads_a_sine_in_the_band_and_nothing_outside() -> None:
    t = np.arange(0, 300e-9, nz.TS / 4)
    inside = 1e-3 * np.sin(2 * np.pi * 200e6 * t)
    outside = 1e-3 * np.sin(2 * np.pi * 5e9 * t)
    assert nz.band_rms(t, inside, 0.0, nz.F_LO, nz.F_HI) == pytest.approx(1e-3 / math.sqrt(2), rel=0.02, abs=0)
    assert nz.band_rms(t, outside, 0.0, nz.F_LO, nz.F_HI) < 2e-5


# inputs

def header_file(tmp: Path, vdd: float = 1.8) -> Path:
    h = tmp / "header.spice"
    h.write_text(f"* tt\n{kit.lib_line('tt')}\n.option seed=4\n.temp 27\n.param vdd={vdd:g}\n")
    return h


# A made-up dtdc. The NMOS path: fn and fp fed by a transconductor GM from each input and a resistor R_F
# from vdd each; the PMOS path: gn and gp fed by GM_P and a resistor R_G to vss each; the latch: a
# transconductor GL from fn - fp into each output and a resistor R_L from each; those resistors' 4kT/R are
# the only noise. xn and xp are resistors R_X. While clk is high, outp and outn are set by the sign of
# D = m + K_F (fn - fp) + K_G (gn - gp) + K_X (xp - xn) - THR at each moment, where m is v(inp) - v(inn)
# through a pole at TAU_M; both are low while clk is low. The input's steady gain into D is
# A = 1 + K_F R_F GM + K_G R_G GM_P. fn and gn hold a charge for TAU (C_F, C_G), so that a step on them
# outlasts the evaluation. Written by the test, never on disk in the project.
GM, R_F, THR = 1e-3, 10e3, 0.37e-3
GM_P, R_G, R_X = 0.5e-3, 10e3, 1e3
GL, R_L = 1e-6, 1e6
K_F, K_G, K_X = 0.04, 0.03, 1.0
TAU = 2e-9
TAU_M = 0.5e-9
A_DC = 1 + K_F * R_F * GM + K_G * R_G * GM_P


def fake_dtdc(tmp: Path, ports: str = "clk inp inn outp outn vdd vss", name: str = "dtdc") -> Path:
    high = "v(clk) > 0.9"
    rule = (f"v(m) + {K_F!r}*(v(fn)-v(fp)) + {K_G!r}*(v(gn)-v(gp)) + {K_X!r}*(v(xp)-v(xn)) > {THR!r}")
    p = tmp / "fake_dtdc.spice"
    p.write_text("\n".join([
        "* a made-up comparator for the noise bench's tests",
        f".subckt {name} {ports}",
        "Em mi vss inp inn 1",
        "Rm mi m 1k noisy=0",
        f"Cm m vss {TAU_M / 1e3:g}",
        f"Gn fn vss inn vss {GM:g}",
        f"Gp fp vss inp vss {GM:g}",
        f"Rfn fn vdd {R_F:g}",
        f"Rfp fp vdd {R_F:g}",
        f"Cfn fn vss {TAU / R_F:g}",
        f"Cfp fp vss {TAU / R_F:g}",
        f"Ggn vss gn inp vss {GM_P:g}",
        f"Ggp vss gp inn vss {GM_P:g}",
        f"Rgn gn vss {R_G:g}",
        f"Rgp gp vss {R_G:g}",
        f"Cgn gn vss {TAU / R_G:g}",
        f"Cgp gp vss {TAU / R_G:g}",
        f"Rxn xn vss {R_X:g} noisy=0",
        f"Rxp xp vss {R_X:g} noisy=0",
        f"Boutp dp vss V = ({high} && {rule}) ? v(vdd) : 0",
        f"Boutn dn vss V = ({high} && !({rule})) ? v(vdd) : 0",
        "Rop outp dp 10 noisy=0",
        "Ron outn dn 10 noisy=0",
        f"Glp outp vss fn fp {GL:g}",
        f"Gln outn vss fp fn {GL:g}",
        f"Rlp outp vss {R_L:g}",
        f"Rln outn vss {R_L:g}",
        ".ends",
        ""]))
    return p


def env_for(tmp: Path, netlist: Path, **kw: str) -> dict[str, str]:
    env = {"SIGNOFF_HEADER": str(header_file(tmp)), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp / "run"),
           "SIGNOFF_VDD": "1.8", "SIGNOFF_VCM": "0.9", "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""}
    env.update(kw)
    return {k: v for k, v in env.items() if v is not None}


def test_setup_reads_signoffs_variables_and_the_headers_seed(tmp_path: Path) -> None:
    s = nz.read_setup(env_for(tmp_path, fake_dtdc(tmp_path)))
    assert (s.vdd, s.vcm, s.seed) == (1.8, 0.9, 4)
    assert nz.read_setup(env_for(tmp_path, fake_dtdc(tmp_path), SIGNOFF_SEED="7")).seed == 7
    assert nz.read_setup(env_for(tmp_path, fake_dtdc(tmp_path)), seed=11).seed == 11


@pytest.mark.parametrize("change,word", [
    ({"SIGNOFF_NETLIST": ""}, "SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_NETLIST": "/nonexistent/dtdc.spice"}, "no such file"),
    ({"SIGNOFF_VCM": "0.9V"}, "SIGNOFF_VCM = '0.9V': not a number"),
    ({"SIGNOFF_VCM": ""}, "SIGNOFF_VCM is not set"),
    ({"SIGNOFF_VCM": "2.5"}, "not between the rails"),
    ({"SIGNOFF_VDD": "nan"}, "not a finite number"),
    ({"SIGNOFF_VDD": "1.2"}, "against SIGNOFF_VDD"),
    ({"SIGNOFF_SEED": "x"}, "SIGNOFF_SEED = 'x'"),
])
def test_a_missing_or_garbled_variable_fails_naming_it(tmp_path: Path, change: dict[str, str], word: str) -> None:
    with pytest.raises(SitlatchError, match=word.replace("(", r"\(")):
        nz.read_setup(env_for(tmp_path, fake_dtdc(tmp_path), **change))


def test_a_wrong_netlist_or_header_fails_naming_it(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="no '.subckt dtdc'"):
        nz.read_setup(env_for(tmp_path, fake_dtdc(tmp_path, name="strongarm")))
    with pytest.raises(SitlatchError, match="dtdc's ports are"):
        nz.read_setup(env_for(tmp_path, fake_dtdc(tmp_path, ports="clk inp inn outp vdd vss")))
    cut = tmp_path / "cut.spice"
    cut.write_text(fake_dtdc(tmp_path).read_text().replace(".ends", ""))
    with pytest.raises(SitlatchError, match="has no .ends"):
        nz.read_setup(env_for(tmp_path, cut))
    env = env_for(tmp_path, fake_dtdc(tmp_path))
    Path(env["SIGNOFF_HEADER"]).write_text("* garbled\n.temp 27\n")
    with pytest.raises(SitlatchError, match="not a model header"):
        nz.read_setup(env)


@pytest.mark.parametrize("each,decisions", [(46, 600), (47, 612)])
def test_a_table_just_past_the_decisions_a_run_may_take_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                                each: int, decisions: int) -> None:
    table = tmp_path / "conditions.toml"
    table.write_text(conditions.table_path("dtdc").read_text().replace("pass2_each = 18", f"pass2_each = {each}"))
    monkeypatch.setattr(conditions, "table_path", lambda block: table)
    env = env_for(tmp_path, fake_dtdc(tmp_path))
    if decisions <= nz.MAX_DECISIONS:
        assert nz.read_setup(env).cond.noise.decisions == decisions
    else:
        with pytest.raises(SitlatchError, match=f"noise: {decisions} decisions, more than {nz.MAX_DECISIONS}"):
            nz.read_setup(env)


def test_main_exits_1_on_a_garbled_netlist_that_ngspice_refuses(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                                 capsys: pytest.CaptureFixture[str]) -> None:
    bad = tmp_path / "bad.spice"
    bad.write_text(fake_dtdc(tmp_path).read_text().replace(f"Gn fn vss inn vss {GM:g}", "Gn fn vss inn"))
    for k, v in env_for(tmp_path, bad).items():
        monkeypatch.setenv(k, v)
    assert nz.main([]) == 1
    out = capsys.readouterr()
    assert "vn_uV" not in out.out and "static_ratio" not in out.out
    assert "noise: " in out.err and "static_noise.sp" in out.err


def test_main_exits_1_without_its_variables(monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]) -> None:
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert nz.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


# the made-up comparator

def hand_density() -> float:
    """8kT/(R gm^2): each resistor's 4kT/R into its held node, over the differential gain gm."""
    return 8 * K_B * (27 + 273.15) / (R_F * GM**2)


@pytest.fixture(scope="module")
def made_up(tmp_path_factory: pytest.TempPathFactory) -> tuple[nz.Setup, dict[str, float]]:
    """The whole bench, once, on the made-up comparator (about 40 s)."""
    tmp = tmp_path_factory.mktemp("made_up")
    s = nz.read_setup(env_for(tmp, fake_dtdc(tmp)))
    with open(tmp / "log.txt", "w") as log:
        return s, nz.measure(s, log=log)


def test_static_case_density_and_ratio_on_the_made_up_comparator(made_up: tuple[nz.Setup, dict[str, float]]) -> None:
    s, fig = made_up
    assert (fig["sn_nV_rtHz"] * 1e-9) ** 2 == pytest.approx(hand_density(), rel=0.01, abs=0)
    assert fig["static_ratio"] == pytest.approx(1.0, abs=0.08)
    # a source sized with the density twice over (two full sources across the pair) reads
    # sqrt(2) more: the same seed, so the same points scaled
    density = hand_density()
    onoise = math.sqrt(density * (nz.F_HI - nz.F_LO)) * 1e3 * GM  # the output rms .noise gives, by hand
    ratio2 = nz.static_ratio(nz.Run(s), 2 * density, onoise)
    assert ratio2 == pytest.approx(math.sqrt(2) * fig["static_ratio"], rel=0.02, abs=0)
    assert ratio2 > 1.15


def lorentz_share(tau: float, f_lo: float, f_hi: float) -> float:
    """The share of an RC node's kT/C that lies between f_lo and f_hi."""
    fp = 1 / (2 * math.pi * tau)
    return 2 / math.pi * (math.atan(f_hi / fp) - math.atan(f_lo / fp))


def test_the_terms_on_the_made_up_comparator_against_hand_values(made_up: tuple[nz.Setup, dict[str, float]]) -> None:
    """Each referral and term of the made-up comparator by hand: a current at xn, xp moves D by K_X R_X
    per ampere; one at gn, gp by K_G R_G (1 - exp(-t/TAU)) after t from the clock's rise to the read; a step
    on fn - fp (gn - gp) read 60 ps into the evaluation is worth K_F (K_G) exp(-t/TAU) of itself at the read;
    each over the gain A of the input's steady share."""
    s, fig = made_up
    kt = K_B * (27 + 273.15)
    k_n = K_X * R_X / A_DC
    k_p = K_G * R_G * (1 - math.exp(-(s.read_s - nz.CURRENT_AT_S) / TAU)) / A_DC
    decay = math.exp(-(s.read_s - nz.PULSE_READ_S) / TAU)
    gain_f, gain_g = A_DC / (K_F * decay), A_DC / (K_G * decay)
    assert fig["gain_f"] == pytest.approx(gain_f, rel=0.06, abs=0)
    assert fig["gain_g"] == pytest.approx(gain_g, rel=0.08, abs=0)
    preamp = k_n**2 * 8 * kt / R_F + k_p**2 * 8 * kt / R_G
    assert (fig["preamp_nV_rtHz"] * 1e-9) ** 2 == pytest.approx(preamp, rel=0.04, abs=0)
    latch = 2 * kt / (R_L * GL**2) / gain_f**2
    assert (fig["latch_nV_rtHz"] * 1e-9) ** 2 == pytest.approx(latch, rel=0.12, abs=0)
    var = 2 * kt / (TAU / R_F) * lorentz_share(TAU, *nz.F_KTC)
    assert (fig["reset_uV"] * 1e-6) ** 2 == pytest.approx(var / gain_f**2 + var / gain_g**2, rel=0.15, abs=0)
    assert fig["shares"] == pytest.approx(k_n * GM + k_p * GM_P, rel=0.05, abs=0)


def test_the_bench_reads_the_sources_sigma_on_the_made_up_comparator(made_up: tuple[nz.Setup, dict[str, float]]) -> None:
    """The made-up comparator decides on its input through a pole at TAU_M, 5 TAU_M into the window, so
    the source's density S reaches it as S / (4 TAU_M) (the source is flat within 2% below that pole),
    the reset's held part whole, both over the gain A (the nodes that follow the input slowly pass under 1%
    of the fast noise); its threshold is THR / A, the noise-free bisection's answer."""
    _, fig = made_up
    density = (fig["source_nV_rtHz"] * 1e-9) ** 2
    expected = math.sqrt(density / (4 * TAU_M) + (fig["reset_uV"] * 1e-6) ** 2) / A_DC
    assert abs(fig["vos_mV"] - THR / A_DC * 1e3) < nz.BISECT_UV * 1e-3
    assert fig["decisions"] == NOISE.decisions <= nz.MAX_DECISIONS
    # its outputs follow D through the whole evaluation, so a read between the two time points of a flip
    # reads mid-rail; a comparator that latches has none of these
    assert fig["undecided"] <= 0.02 * fig["decisions"]
    assert abs(fig["vn_uV"] - expected * 1e6) < 3 * fig["vn_se_uV"], (fig, expected)
    assert fig["vn_se_uV"] / fig["vn_uV"] < 0.13
    assert abs(fig["mu_mV"] - THR / A_DC * 1e3) < 3 * fig["vn_se_uV"] * 1e-3


# the terms by hand

def static(k: float = 1.0) -> nz.Static:
    band = nz.F_HI - nz.F_LO
    return nz.Static(in_n=1e-6 * math.sqrt(band), out_n=2e-3 * k * math.sqrt(band) * 1e-3 * 1e3,
                     in_p=3e-6 * math.sqrt(band), out_p=0.5e-3 * math.sqrt(band) * 1e-3 * 1e3, i_fn=1e-4)


def test_each_term_is_referred_by_its_own_gain() -> None:
    # hand: S_In = (out_n / 1 kohm)^2 / band = (2e-6 A)^2 = 4e-12 A^2/Hz, S_Ip = (0.5e-6 A)^2 = 2.5e-13 A^2/Hz
    st = static()
    assert st.current_n == pytest.approx(4e-12, rel=1e-9, abs=0)
    assert st.current_p == pytest.approx(2.5e-13, rel=1e-9, abs=0)
    rf = nz.Referral(k_n=1e3, k_p=4e3, gain_f=5.0, gain_g=20.0)
    tm = nz.terms(st, rf, latch_v2_hz=1e-4, var_f=1e-8, var_g=4e-8)
    # preamp: 1e3^2 * 4e-12 + 4e3^2 * 2.5e-13 = 4e-6 + 4e-6 = 8e-6 V^2/Hz
    assert tm.preamp == pytest.approx(8e-6, rel=1e-9, abs=0)
    # latch: 1e-4 / 25 = 4e-6; reset: 1e-8 / 25 + 4e-8 / 400 = 4e-10 + 1e-10
    assert tm.latch == pytest.approx(4e-6, rel=1e-9, abs=0)
    assert tm.reset == pytest.approx(5e-10, rel=1e-9, abs=0)
    assert tm.density == pytest.approx(1.2e-5, rel=1e-9, abs=0)
    for wrong in (2 * 8e-6, 8e-6 / 2, 4e-6):
        assert abs(tm.preamp / wrong - 1) > 0.4


def test_the_sum_takes_each_term_once_whichever_is_larger() -> None:
    st = static()
    a = nz.terms(st, nz.Referral(k_n=1e3, k_p=1e2, gain_f=5.0, gain_g=20.0), 1e-16, 1e-8, 4e-8)
    b = nz.terms(st, nz.Referral(k_n=1e2, k_p=1e3, gain_f=20.0, gain_g=5.0), 1e-16, 4e-8, 1e-8)
    assert a.preamp == pytest.approx(1e6 * st.current_n + 1e4 * st.current_p, rel=1e-9, abs=0)
    assert b.preamp == pytest.approx(1e4 * st.current_n + 1e6 * st.current_p, rel=1e-9, abs=0)
    assert a.preamp != pytest.approx(b.preamp, rel=0.1, abs=0)
    assert a.reset == pytest.approx(1e-8 / 25 + 4e-8 / 400, rel=1e-9, abs=0)
    assert b.reset == pytest.approx(4e-8 / 400 + 1e-8 / 25, rel=1e-9, abs=0)
    assert a.latch == pytest.approx(1e-16 / 25, rel=1e-9, abs=0) and b.latch == pytest.approx(1e-16 / 400, rel=1e-9, abs=0)


def test_node_capacitance_is_2kt_over_the_variance() -> None:
    # hand: 2 k (300.15 K) / 1e-7 V^2 = 8.288e-21 / 1e-7 = 82.9 fF
    assert nz.node_capacitance(1e-7, 27.0) == pytest.approx(82.88e-15, rel=1e-3, abs=0)


def test_reset_state_of_an_rc_reads_2kt_over_c(tmp_path: Path) -> None:
    """noise_lines on two RC nodes (10 kohm, 50 fF, pole 318 MHz): the band's share of 2kT/C."""
    deck = "\n".join(["* two rc nodes", "Vd d 0 0 ac 1", "R1 a d 10k", "C1 a 0 50f", "R2 b 0 10k", "C2 b 0 50f",
                      ".control", *nz.noise_lines("v(a,b)", "Vd", "f", *nz.F_KTC), ".endc", ".end"])
    res = ngspice.run(deck, tmp_path, "rc")
    var = nz.integrated(res, "f")[1] ** 2
    hand = 2 * K_B * 300.15 / 50e-15 * lorentz_share(10e3 * 50e-15, *nz.F_KTC)
    assert var == pytest.approx(hand, rel=0.02, abs=0)


@pytest.mark.parametrize("printed,word", [
    ("in_f = 1e-6\n", "'out_f': not found"),
    ("in_f = 1e-6\nout_f = nan\n", "'out_f': printed as 'nan'"),
    ("in_f = 1e-6\nout_f = 0\n", "not positive numbers"),
    ("in_f = -1e-6\nout_f = 1e-6\n", "not positive numbers"),
])
def test_a_missing_or_garbled_noise_output_fails(tmp_path: Path, printed: str, word: str) -> None:
    values, unparsed = ngspice.parse_values(printed)
    res = ngspice.Result(tmp_path / "x.sp", tmp_path, printed, ngspice.measures(tmp_path / "x.log", values, unparsed),
                         values)
    with pytest.raises(SitlatchError, match=word):
        nz.integrated(res, "f")


def fake_result(tmp_path: Path, printed: str) -> ngspice.Result:
    values, unparsed = ngspice.parse_values(printed)
    return ngspice.Result(tmp_path / "x.sp", tmp_path, printed, ngspice.measures(tmp_path / "x.log", values, unparsed),
                          values)


@pytest.mark.parametrize("on,off,fails", [("-0.032", "-0.0001", False), ("-0.0051", "0", False),
                                          ("-0.0049", "0", True), ("0.0001", "-0.0001", True)])
def test_a_charge_pulse_that_misses_its_pair_fails(tmp_path: Path, on: str, off: str, fails: bool) -> None:
    res = fake_result(tmp_path, f"step_qf_on = {on}\nstep_qf_off = {off}\n")
    if fails:
        with pytest.raises(SitlatchError, match="did not reach the pair"):
            nz.pulse_step(res, "qf")
    else:
        assert nz.pulse_step(res, "qf") == pytest.approx(abs(float(on) - float(off)), rel=1e-9, abs=0)


def test_a_shift_past_the_search_fails_and_one_under_the_floor_is_bounded(tmp_path: Path) -> None:
    vos = 1e-3
    inside = fake_result(tmp_path, f"cross_x_mv = {(vos + 3e-3) * 1e3}\n")
    assert nz.shift(inside, "x", vos) == pytest.approx(3e-3, rel=1e-6, abs=0)
    small = fake_result(tmp_path, f"cross_x_mv = {(vos - 5e-5) * 1e3}\n")
    assert nz.shift(small, "x", vos) == nz.SHIFT_FLOOR_V
    edge = fake_result(tmp_path, f"cross_x_mv = {(vos + nz.REFER_SPAN_V - 1e-5) * 1e3}\n")
    with pytest.raises(SitlatchError, match="end of the search"):
        nz.shift(edge, "x", vos)
    with pytest.raises(SitlatchError, match="cross_x_mv"):
        nz.shift(fake_result(tmp_path, "cross_y_mv = 1\n"), "x", vos)
