# Device models: Pelgrom mismatch coefficients

The sizer's mismatch input (architecture section 5, "Pelgrom fit"; design review R8): the spread of
VT and of beta of each 1.8 V flavour the designs use, from fixed-seed mismatch runs of the kit's own
models, and the law that the sizer reads them through (`sitlatch/pelgrom.py`,
`sigma_vt_pair_mV(fits, flavour, w, l)`).

**Run.** `.venv/bin/python -m sitlatch.pelgrom --force`, then `--markdown` for the tables below
(the same as `sitlatch pelgrom --force`; `make` runs `sitlatch pelgrom`, which rebuilds only a missing or stale fit); 2026-12-24 22:48 UTC,
commit 5ddacd7 with the Pelgrom fit's work uncommitted (rerun with the same seeds at 23:00 UTC on commit bbe8b43
with uncommitted work, giving the same figures; pfet_01v8_lvt, added for the input-stage study, by
`sitlatch pelgrom pfet_01v8_lvt --force` at 22:59 UTC on the same tree, 17.8 CPU-s); kit `sky130A/sky130_fd_pr@afc63d29f811b65b9888b2133fd3348eefc92046`,
ngspice 45, `combined/sky130.lib.spice` section `tt_mm`, 27 C. Nine decks (three a flavour, seeds
5101-5103 nfet_01v8, 6101-6103 nfet_01v8_lvt, 7101-7103 pfet_01v8), three at a time on the 8-core
machine: 23.5 s of wall time, 65.2 CPU-s for the whole command (59.7 s user, 5.5 s system; ngspice
alone 63.0 s); largest ngspice process 0.70 GB. Outputs: `build/pelgrom/FLAVOUR.json` (not committed)
and the per-instance values in `build/pelgrom/work/FLAVOUR/samples.csv`. Every figure on this page
is from this run unless its row says otherwise.

## Method

| item | what was done |
|---|---|
| corner | `tt_mm` (`sitlatch.ngspice.header('tt', 27, mismatch=True)`), `.option seed=N` fixed in the code: SEED 5101 + 1000 x the flavour's place in `kit.FLAVOURS` + the deck's number |
| instances | 100 of each geometry, every one drawing its own VT: the kit puts `AGAUSS(0,1.0,1)` into each subcircuit instance's `delvto`. Shown: all 100 VT of each geometry differ; the pytest case runs one small deck twice with one seed and gets the same 24 values, each different, and once with the next seed and gets 24 others |
| geometries (fitted) | W 0.42, 1.68, 6.72, 26.88 um at each L 0.15, 0.25, 0.5, 1, 2 um (20): areas 16x apart at every L (0.42 with 6.72, 1.68 with 26.88), the kit's least W (0.42 um) included; the designs' L (nfet_01v8 0.15, nfet_01v8_lvt 0.5, pfet_01v8 0.25 um) are all fitted L |
| geometries (checks) | W 1 L 0.35 um and W 4 L 0.75 um: not fitted; the law is held against them |
| one deck | at most 800 instances: each instance carries its own copy of the kit's binned model cards, 0.4 to 0.85 MB an instance measured, so one deck a flavour (2,200 instances) would take about 2 GB; three decks a flavour instead, one model load (about 4 s) each |
| bias | shared gate swept in DC, abs(VGS) 0.2 to 1.7 V in 10 mV; abs(VDS) = 0.1 V (linear region); VSB = 0; each instance's drain current (`@m.xK.msky130_fd_pr__FLAVOUR[id]`) written by `wrdata`, one file a geometry |
| VT | constant current: abs(VGS) where abs(ID) = 100 nA x W/L (both polarities), log-linear interpolation. Checked against the kit's own draw: on 40 instances of each flavour (W 1.68 um; L 0.5 um, nfet_01v8 0.15 um) the measured VT follows the instance's `delvto` (read back by `print @m...[delvto]`) with a slope of 0.993 (lvt), 1.005 (nfet_01v8) and -0.999 (pfet_01v8, abs(VT) against a negative shift), residual 6 to 7 uV (a one-off check outside the tool, same day) |
| beta | abs(ID) at abs(VGS) = VT + 0.5 V, each instance at its own VT; dbeta/beta = ID / mean(ID) - 1 over the geometry |
| sigma | sample standard deviation (n - 1) of the single devices |
| pair | sigma_pair = sqrt(2) x sigma_single, made in one place (`Spread.pair`); every stored figure named `pair` is a pair figure, in mV (VT) and % (beta), and a coefficient is a pair figure times sqrt(W L): mV*um and %*um |
| law (VT) | sigma_pair = A_VT (1 + L0/L)(1 + W0/W)(1 + S0/(W L)) / sqrt(W L), one law a flavour with an explicit length term (not L bands); A_VT is the area coefficient of Pelgrom, Duinmaijer, Welbers, "Matching properties of MOS transistors" (the section on the area law); L0, W0, S0 >= 0 are short, narrow and small-device terms. They are there because the kit's nfet_01v8 multiplies its draw by (0.008x8/l + 0.992)(0.035x7/w + 0.965)(0.001x56/(w l) + 0.999) (`continuous/models_fet.spice`, its `delvto`); nfet_01v8_lvt and pfet_01v8 add a plain draw over sqrt(l w), so their terms fit to zero. Least squares of log sigma, each geometry weighted alike |
| residual | deviation = measured / law - 1. Fails (`SitlatchError`, exit 1, no file written) when the rms over the 20 fitted geometries exceeds 15 % or any one geometry, checks included, exceeds 35 %. Why: a sigma from 100 samples carries 1/sqrt(2 x 99) = 7.1 % of sampling error, so a right law leaves an rms near 7 % (its own scatter about 1 %) and a largest deviation over 22 geometries of about 11 to 23 % (this run and two other seeds tried; 35 % is 4.9 sampling sigmas); a W L law in place of sqrt(W L) misses by 2x at the ends of each 16x pair of areas, and refitted to this run's spreads it misses by an rms of 81 to 152 % (table below) |
| beta | no law: the kit draws no beta mismatch for these flavours (in each of their three subcircuits the one live mismatch draw is the VT one in `delvto`; the oxide-thickness draw, `deltox` with `sw_mm_tox_lv`, is commented out); what is measured is the VT draw seen through the mobility's dependence on VT: the correlation of VT with dbeta/beta is 0.92 or more in size at every geometry (negative at most; positive at 4 nfet_01v8_lvt and 6 pfet_01v8 geometries, mostly at L 0.15 um). The same law fitted to the beta spreads misses by an rms of 29 to 60 %. Stored instead: a bound, the largest sigma_pair(dbeta/beta) x sqrt(W L) over the 22 geometries; the lookup `sigma_beta_pair_pct` returns that bound over sqrt(W L) |
| range | a lookup with W outside [0.42, 26.88] um or L outside [0.15, 2] um is refused (every W is fitted at every L, so W L then lies inside the fitted areas); W is the total width, all fingers, as the kit's expression takes it (sqrt(l w mult)); one-finger devices were simulated |
| stale | `build/pelgrom/FLAVOUR.json` holds the kit version, the seeds, the instance count, the geometries, the criterion and the bounds; a file that differs in any of them is rebuilt, never read. A stored file is also refused when its law misses its own stored spreads past the bounds or its pair figures are not sqrt(2) times its single ones |

## Coefficients (pair)

| flavour | A_VT mV*um | L0 um | W0 um | S0 um2 | rms | largest (where) | A_beta bound %*um (where) |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 4.111 | 0.0934 | 0.3532 | 0.0347 | 5.7 % | 12.3 % (W 1 L 0.35, check) | 0.834 (W 0.42 L 0.15) |
| nfet_01v8_lvt | 7.339 | 0 | 0 | 0 | 5.5 % | 11.4 % (W 6.72 L 0.15) | 0.222 (W 0.42 L 1) |
| pfet_01v8 | 8.143 | 0 | 0.0031 | 0 | 10.0 % | 21.9 % (W 26.88 L 0.5) | 0.199 (W 26.88 L 2) |
| pfet_01v8_lvt | 13.701 | 0 | 0.0005 | 0.0002 | 4.8 % | 12.8 % (W 1 L 0.35, check) | 1.701 |

Bounds: rms 15 %, largest 35 %; all four fits pass. pfet_01v8_lvt has no model under L 0.35 um, so its
plan fits L 0.35, 0.5, 1 and 2 um (`Plan.for_flavour`); its per-geometry spreads are at the end of
this page. The law in mV*um (sigma_pair x sqrt(W L)) at
the fitted lengths, the "per L band" view (nfet_01v8_lvt 7.34 and pfet_01v8 8.14 to 8.20 at every W
and L):

| nfet_01v8, L um | W 0.42 | W 1.68 | W 6.72 | W 26.88 |
|---|---|---|---|---|
| 0.15 | 19.04 | 9.19 | 7.26 | 6.82 |
| 0.25 | 13.83 | 7.40 | 6.07 | 5.75 |
| 0.5 | 10.47 | 6.15 | 5.19 | 4.96 |
| 1 | 8.96 | 5.55 | 4.76 | 4.56 |
| 2 | 8.25 | 5.26 | 4.54 | 4.36 |

At the first-cut dtdc sizes (`designs/dtdc/design.toml`): the nfet_01v8_lvt input pair, W 8 L 0.5
um, sigma_pair(dVT) = 3.67 mV; the nfet_01v8 tail, W 8 L 0.15 um, 6.54 mV.

## Checks of the fit

| check | result |
|---|---|
| the W L law in place of sqrt(W L) (the planted fault of review R8), refitted to this run's spreads | fails in every flavour: rms 81.1 % (largest 258 %) nfet_01v8, 145.4 % (468 %) nfet_01v8_lvt, 152.0 % (494 %) pfet_01v8; also a pytest case (`test_the_measured_run_passes_and_the_sqrt_wl_to_wl_fault_fails`, on `tests/cases/pelgrom/spreads_run.csv`, this run's spreads) |
| the held-out checks (W 1 L 0.35, W 4 L 0.75 um) | within 12.8 % of the law in every flavour, the largest being -12.8 % for pfet_01v8_lvt and +12.3 % for nfet_01v8, both at W 1 L 0.35 um (tables below) |
| the kit's own coefficient (`continuous/models_global.spice`, single device: 3.356 mV*um nfet_01v8 times its factors, 5.456 nfet_01v8_lvt, 5.856 pfet_01v8) | measured single-device spread x sqrt(W L) over the kit's expression, mean of the 22 geometries: nfet_01v8 -1.6 % (rms 7.1 %), nfet_01v8_lvt -4.7 % (rms 6.9 %), pfet_01v8 -1.3 % (rms 9.6 %); the fitted A_VT over sqrt(2) against the kit's: nfet_01v8_lvt 5.19 (-4.9 %), pfet_01v8 5.76 (-1.7 %). Worked out from the model text, outside the tool |
| the kit's draws themselves (a one-off check outside the tool, same day: 1,000 instances at W 1.68 L 0.5 um, `op`, `delvto` printed, seeds 1 and 2) | spread x sqrt(W L) over the kit's coefficient: nfet_01v8_lvt -0.7 %, +0.2 %; pfet_01v8 +4.3 %, +2.5 % (sampling 2.2 %) |

## Against the planning figure

The architecture (section 5) planned with a single-device nfet_01v8 spread times sqrt(W L) of about
10.7 mV*um at L = 0.15 um and about 6 mV*um at L >= 0.5 um, naming no width. This run, single device
(the pair figures above over sqrt(2)), from the law:

| L um | W 0.42 | W 0.5 | W 1 | W 1.68 | W 6.72 | W 26.88 | W where the law gives the planning figure |
|---|---|---|---|---|---|---|---|
| 0.15 | 13.46 | 11.77 | 7.86 | 6.49 | 5.14 | 4.82 | 10.7 at W 0.57 um |
| 0.5 | 7.40 | 6.70 | 4.99 | 4.35 | 3.67 | 3.50 | 6 at W 0.62 um |
| 1 | 6.33 | 5.80 | 4.45 | 3.93 | 3.36 | 3.22 | 6 at W 0.47 um |
| 2 | 5.83 | 5.37 | 4.19 | 3.72 | 3.21 | 3.08 | under 6 at every fitted W |

They agree for narrow devices only (W about 0.5 to 0.6 um). In this kit the nfet_01v8 spread times
sqrt(W L) depends on W as much as on L: at the designs' widths (2 um and more) it is 4.8 to 6.2
mV*um at L 0.15 um and 3.1 to 4.2 mV*um at L 0.5 to 2 um, and the planning figures are 1.4 to 2.2
times too large there (at the tail's 8/0.15 um, 5.07 against 10.7 mV*um). The sizer reads the law, not the planning figure.

## Weak points and what was not done

- nfet_01v8_lvt (the input pair) comes out 4.9 % under the kit's own coefficient on this run; the
  pooled sampling error of a 22-geometry fit is about 1.5 %, so this seed sits about 3 of those low.
  Two other seeds tried while writing (11 and 12, not kept) gave a per-geometry mean of +1.2 % and
  -0.6 %, and the kit's draws read back directly agree within 0.7 %; the seed was not changed.
- pfet_01v8 scatters about its law by an rms of 10 % on this run and on the two other seeds tried,
  more than the 7 % of sampling alone; the draws read back directly match the kit's coefficient and
  the VT extraction follows them 1:1, so the cause is not known. It is inside the 15 % bound.
- Beta: no law is fitted or gated (see Method). The bound over-states wide devices: nfet_01v8's
  0.834 %*um comes from W 0.42 L 0.15 um, where the other nfet_01v8 geometries measure 0.07 to 0.37.
  Because the beta spread is the VT draw itself (|correlation| 0.92 or more), it must not be added
  to the VT term as if independent. In an offset at 0.2 V overdrive (Vov/2 x dbeta/beta against
  dVT) the measured beta term is at most 4.5 % of the VT term (nfet_01v8), 2.9 % (lvt), 2.4 % (pfet);
  read through the bound, a wide nfet_01v8 at long L makes it up to 19 %.
- Only tt_mm at 27 C was run; the mismatch at other corners and temperatures is not measured.
- Multi-finger and mult > 1 devices were not simulated; the lookup takes total W on the strength of
  the kit's expression (sqrt(l w mult)).
- Between the fitted lengths the law is checked only at L 0.35 and 0.75 um; nothing between 1 and 2
  um is checked.

## Per-geometry spreads

Generated by `python -m sitlatch.pelgrom --markdown` from the run above. Columns: VT mean; sigma of
dVT of a single device and of a pair; the pair figure times sqrt(W L); the law at that geometry and
the measured over the law; the pair sigma of dbeta/beta, times sqrt(W L); the correlation of VT with
dbeta/beta over the 100 instances.

### nfet_01v8

Law (pair): A_VT = 4.111 mV*um, L0 = 0.0934 um, W0 = 0.3532 um, S0 = 0.0347 um2; residual rms 5.7% over the fitted geometries, largest 12.3% at W=1 L=0.35 um (bounds 15%, 35%). A_beta bound (pair) 0.834 %*um, at W=0.42 L=0.15 um. Run: 2026-12-24 22:48 UTC, seeds 5101, 5102, 5103, 100 instances a geometry.

| W um | L um | role | VT mean V | sigma dVT single mV | sigma dVT pair mV | pair x sqrt(WL) mV*um | law mV | measured/law - 1 | sigma dbeta/beta pair % | pair x sqrt(WL) %*um | corr(dVT, dbeta) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | fit | 0.682 | 52.14 | 73.73 | 18.51 | 75.86 | -2.8% | 3.324 | 0.834 | -0.999 |
| 1.68 | 0.15 | fit | 0.665 | 12.43 | 17.58 | 8.82 | 18.30 | -3.9% | 0.416 | 0.209 | -1.000 |
| 6.72 | 0.15 | fit | 0.634 | 5.22 | 7.38 | 7.41 | 7.24 | +2.1% | 0.160 | 0.161 | -1.000 |
| 26.88 | 0.15 | fit | 0.634 | 2.45 | 3.46 | 6.95 | 3.40 | +1.9% | 0.081 | 0.163 | -0.999 |
| 0.42 | 0.25 | fit | 0.588 | 32.30 | 45.68 | 14.80 | 42.68 | +7.0% | 1.144 | 0.371 | -0.998 |
| 1.68 | 0.25 | fit | 0.639 | 8.63 | 12.20 | 7.91 | 11.42 | +6.9% | 0.175 | 0.114 | -0.999 |
| 6.72 | 0.25 | fit | 0.630 | 3.00 | 4.25 | 5.51 | 4.68 | -9.2% | 0.052 | 0.068 | -1.000 |
| 26.88 | 0.25 | fit | 0.628 | 1.71 | 2.41 | 6.26 | 2.22 | +8.8% | 0.031 | 0.080 | -1.000 |
| 0.42 | 0.5 | fit | 0.583 | 16.25 | 22.98 | 10.53 | 22.84 | +0.6% | 0.199 | 0.091 | -0.996 |
| 1.68 | 0.5 | fit | 0.588 | 4.50 | 6.36 | 5.83 | 6.71 | -5.1% | 0.091 | 0.083 | -1.000 |
| 6.72 | 0.5 | fit | 0.578 | 1.99 | 2.81 | 5.15 | 2.83 | -0.7% | 0.050 | 0.092 | -1.000 |
| 26.88 | 0.5 | fit | 0.577 | 0.89 | 1.26 | 4.63 | 1.35 | -6.5% | 0.022 | 0.082 | -1.000 |
| 0.42 | 1 | fit | 0.548 | 8.87 | 12.54 | 8.13 | 13.82 | -9.3% | 0.115 | 0.075 | -0.998 |
| 1.68 | 1 | fit | 0.549 | 3.25 | 4.60 | 5.96 | 4.28 | +7.4% | 0.088 | 0.114 | -1.000 |
| 6.72 | 1 | fit | 0.546 | 1.25 | 1.77 | 4.58 | 1.83 | -3.7% | 0.036 | 0.093 | -1.000 |
| 26.88 | 1 | fit | 0.545 | 0.60 | 0.84 | 4.38 | 0.88 | -4.0% | 0.017 | 0.088 | -1.000 |
| 0.42 | 2 | fit | 0.528 | 6.40 | 9.06 | 8.30 | 9.00 | +0.6% | 0.131 | 0.120 | -1.000 |
| 1.68 | 2 | fit | 0.532 | 2.25 | 3.19 | 5.84 | 2.87 | +11.0% | 0.062 | 0.114 | -1.000 |
| 6.72 | 2 | fit | 0.524 | 0.89 | 1.26 | 4.61 | 1.24 | +1.5% | 0.027 | 0.098 | -1.000 |
| 26.88 | 2 | fit | 0.523 | 0.42 | 0.60 | 4.39 | 0.59 | +0.7% | 0.013 | 0.092 | -1.000 |
| 1 | 0.35 | check | 0.606 | 10.40 | 14.70 | 8.70 | 13.09 | +12.3% | 0.228 | 0.135 | -0.999 |
| 4 | 0.75 | check | 0.560 | 2.01 | 2.84 | 4.93 | 2.94 | -3.2% | 0.055 | 0.095 | -1.000 |

Law: sigma_pair(dVT) x sqrt(WL), mV*um, at the fitted L and W:

| L um | W 0.42 | W 1.68 | W 6.72 | W 26.88 |
|---|---|---|---|---|
| 0.15 | 19.04 | 9.19 | 7.26 | 6.82 |
| 0.25 | 13.83 | 7.40 | 6.07 | 5.75 |
| 0.5 | 10.47 | 6.15 | 5.19 | 4.96 |
| 1 | 8.96 | 5.55 | 4.76 | 4.56 |
| 2 | 8.25 | 5.26 | 4.54 | 4.36 |

### nfet_01v8_lvt

Law (pair): A_VT = 7.339 mV*um, L0 = 0.0000 um, W0 = 0.0000 um, S0 = 0.0000 um2; residual rms 5.5% over the fitted geometries, largest 11.4% at W=6.72 L=0.15 um (bounds 15%, 35%). A_beta bound (pair) 0.222 %*um, at W=0.42 L=1 um. Run: 2026-12-24 22:48 UTC, seeds 6101, 6102, 6103, 100 instances a geometry.

| W um | L um | role | VT mean V | sigma dVT single mV | sigma dVT pair mV | pair x sqrt(WL) mV*um | law mV | measured/law - 1 | sigma dbeta/beta pair % | pair x sqrt(WL) %*um | corr(dVT, dbeta) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | fit | 0.604 | 19.84 | 28.06 | 7.04 | 29.24 | -4.0% | 0.222 | 0.056 | +0.924 |
| 1.68 | 0.15 | fit | 0.588 | 11.17 | 15.79 | 7.93 | 14.62 | +8.0% | 0.154 | 0.077 | +0.992 |
| 6.72 | 0.15 | fit | 0.568 | 4.58 | 6.48 | 6.50 | 7.31 | -11.4% | 0.058 | 0.058 | +0.998 |
| 26.88 | 0.15 | fit | 0.568 | 2.51 | 3.56 | 7.14 | 3.65 | -2.7% | 0.034 | 0.069 | +1.000 |
| 0.42 | 0.25 | fit | 0.520 | 16.12 | 22.80 | 7.39 | 22.65 | +0.7% | 0.515 | 0.167 | -0.999 |
| 1.68 | 0.25 | fit | 0.539 | 8.92 | 12.61 | 8.17 | 11.32 | +11.3% | 0.060 | 0.039 | -0.982 |
| 6.72 | 0.25 | fit | 0.525 | 4.04 | 5.71 | 7.40 | 5.66 | +0.8% | 0.082 | 0.107 | -1.000 |
| 26.88 | 0.25 | fit | 0.524 | 1.92 | 2.72 | 7.04 | 2.83 | -4.1% | 0.038 | 0.099 | -1.000 |
| 0.42 | 0.5 | fit | 0.463 | 10.62 | 15.02 | 6.88 | 16.01 | -6.2% | 0.401 | 0.184 | -1.000 |
| 1.68 | 0.5 | fit | 0.481 | 5.84 | 8.25 | 7.56 | 8.01 | +3.1% | 0.126 | 0.115 | -0.999 |
| 6.72 | 0.5 | fit | 0.471 | 2.76 | 3.90 | 7.15 | 4.00 | -2.6% | 0.058 | 0.106 | -1.000 |
| 26.88 | 0.5 | fit | 0.470 | 1.42 | 2.00 | 7.34 | 2.00 | -0.0% | 0.029 | 0.107 | -1.000 |
| 0.42 | 1 | fit | 0.435 | 8.43 | 11.92 | 7.73 | 11.32 | +5.3% | 0.343 | 0.222 | -1.000 |
| 1.68 | 1 | fit | 0.448 | 3.80 | 5.37 | 6.96 | 5.66 | -5.1% | 0.108 | 0.139 | -1.000 |
| 6.72 | 1 | fit | 0.439 | 2.21 | 3.13 | 8.11 | 2.83 | +10.6% | 0.072 | 0.188 | -1.000 |
| 26.88 | 1 | fit | 0.439 | 1.02 | 1.44 | 7.47 | 1.42 | +1.8% | 0.035 | 0.180 | -1.000 |
| 0.42 | 2 | fit | 0.429 | 5.61 | 7.94 | 7.27 | 8.01 | -0.9% | 0.224 | 0.205 | -1.000 |
| 1.68 | 2 | fit | 0.422 | 2.82 | 3.99 | 7.32 | 4.00 | -0.2% | 0.107 | 0.196 | -1.000 |
| 6.72 | 2 | fit | 0.414 | 1.36 | 1.93 | 7.07 | 2.00 | -3.6% | 0.055 | 0.201 | -1.000 |
| 26.88 | 2 | fit | 0.413 | 0.72 | 1.02 | 7.50 | 1.00 | +2.2% | 0.028 | 0.208 | -1.000 |
| 1 | 0.35 | check | 0.507 | 9.14 | 12.92 | 7.64 | 12.40 | +4.1% | 0.065 | 0.038 | -0.976 |
| 4 | 0.75 | check | 0.453 | 2.91 | 4.12 | 7.13 | 4.24 | -2.8% | 0.081 | 0.140 | -1.000 |

Law: sigma_pair(dVT) x sqrt(WL), mV*um, at the fitted L and W:

| L um | W 0.42 | W 1.68 | W 6.72 | W 26.88 |
|---|---|---|---|---|
| 0.15 | 7.34 | 7.34 | 7.34 | 7.34 |
| 0.25 | 7.34 | 7.34 | 7.34 | 7.34 |
| 0.5 | 7.34 | 7.34 | 7.34 | 7.34 |
| 1 | 7.34 | 7.34 | 7.34 | 7.34 |
| 2 | 7.34 | 7.34 | 7.34 | 7.34 |

### pfet_01v8

Law (pair): A_VT = 8.143 mV*um, L0 = 0.0000 um, W0 = 0.0031 um, S0 = 0.0000 um2; residual rms 10.0% over the fitted geometries, largest 21.9% at W=26.88 L=0.5 um (bounds 15%, 35%). A_beta bound (pair) 0.199 %*um, at W=26.88 L=2 um. Run: 2026-12-24 22:48 UTC, seeds 7101, 7102, 7103, 100 instances a geometry.

| W um | L um | role | VT mean V | sigma dVT single mV | sigma dVT pair mV | pair x sqrt(WL) mV*um | law mV | measured/law - 1 | sigma dbeta/beta pair % | pair x sqrt(WL) %*um | corr(dVT, dbeta) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | fit | 0.713 | 24.67 | 34.89 | 8.76 | 32.68 | +6.8% | 0.756 | 0.190 | +0.986 |
| 1.68 | 0.15 | fit | 0.754 | 9.93 | 14.04 | 7.05 | 16.25 | -13.6% | 0.334 | 0.167 | +0.998 |
| 6.72 | 0.15 | fit | 0.783 | 5.88 | 8.32 | 8.35 | 8.11 | +2.5% | 0.161 | 0.162 | +0.999 |
| 26.88 | 0.15 | fit | 0.789 | 2.83 | 4.00 | 8.03 | 4.06 | -1.4% | 0.071 | 0.142 | +1.000 |
| 0.42 | 0.25 | fit | 0.806 | 16.69 | 23.60 | 7.65 | 25.32 | -6.8% | 0.234 | 0.076 | +0.934 |
| 1.68 | 0.25 | fit | 0.866 | 9.28 | 13.13 | 8.51 | 12.59 | +4.3% | 0.042 | 0.028 | -0.971 |
| 6.72 | 0.25 | fit | 0.898 | 3.67 | 5.19 | 6.73 | 6.29 | -17.4% | 0.020 | 0.026 | -0.992 |
| 26.88 | 0.25 | fit | 0.904 | 2.08 | 2.95 | 7.64 | 3.14 | -6.2% | 0.013 | 0.035 | -0.993 |
| 0.42 | 0.5 | fit | 0.865 | 11.89 | 16.82 | 7.71 | 17.90 | -6.0% | 0.063 | 0.029 | -0.979 |
| 1.68 | 0.5 | fit | 0.938 | 7.20 | 10.18 | 9.33 | 8.90 | +14.4% | 0.144 | 0.132 | -1.000 |
| 6.72 | 0.5 | fit | 0.973 | 3.03 | 4.28 | 7.85 | 4.44 | -3.6% | 0.067 | 0.122 | -1.000 |
| 26.88 | 0.5 | fit | 0.980 | 1.91 | 2.71 | 9.92 | 2.22 | +21.9% | 0.044 | 0.161 | -1.000 |
| 0.42 | 1 | fit | 0.896 | 8.49 | 12.00 | 7.78 | 12.66 | -5.2% | 0.122 | 0.079 | -0.999 |
| 1.68 | 1 | fit | 0.968 | 4.99 | 7.06 | 9.15 | 6.29 | +12.1% | 0.115 | 0.149 | -1.000 |
| 6.72 | 1 | fit | 1.006 | 2.25 | 3.18 | 8.23 | 3.14 | +1.1% | 0.070 | 0.180 | -1.000 |
| 26.88 | 1 | fit | 1.013 | 1.15 | 1.63 | 8.46 | 1.57 | +3.8% | 0.035 | 0.182 | -1.000 |
| 0.42 | 2 | fit | 0.891 | 6.98 | 9.87 | 9.04 | 8.95 | +10.2% | 0.089 | 0.081 | +1.000 |
| 1.68 | 2 | fit | 0.983 | 3.23 | 4.57 | 8.37 | 4.45 | +2.6% | 0.087 | 0.160 | -1.000 |
| 6.72 | 2 | fit | 1.026 | 1.31 | 1.85 | 6.80 | 2.22 | -16.5% | 0.044 | 0.160 | -1.000 |
| 26.88 | 2 | fit | 1.032 | 0.84 | 1.19 | 8.72 | 1.11 | +7.1% | 0.027 | 0.199 | -1.000 |
| 1 | 0.35 | check | 0.886 | 9.10 | 12.87 | 7.61 | 13.81 | -6.8% | 0.121 | 0.072 | -0.999 |
| 4 | 0.75 | check | 0.985 | 3.32 | 4.70 | 8.14 | 4.70 | -0.1% | 0.085 | 0.148 | -1.000 |

Law: sigma_pair(dVT) x sqrt(WL), mV*um, at the fitted L and W:

| L um | W 0.42 | W 1.68 | W 6.72 | W 26.88 |
|---|---|---|---|---|
| 0.15 | 8.20 | 8.16 | 8.15 | 8.14 |
| 0.25 | 8.20 | 8.16 | 8.15 | 8.14 |
| 0.5 | 8.20 | 8.16 | 8.15 | 8.14 |
| 1 | 8.20 | 8.16 | 8.15 | 8.14 |
| 2 | 8.20 | 8.16 | 8.15 | 8.14 |

### pfet_01v8_lvt

Law (pair): A_VT = 13.701 mV*um, L0 = 0.0000 um, W0 = 0.0005 um, S0 = 0.0002 um2; residual rms 4.8% over the fitted geometries, largest 12.8% at W=1 L=0.35 um (bounds 15%, 35%). A_beta bound (pair) 1.701 %*um, at W=0.42 L=2 um. Run: 2026-12-24 22:59 UTC, seeds 8101, 8102, 8103, 100 instances a geometry.

| W um | L um | role | VT mean V | sigma dVT single mV | sigma dVT pair mV | pair x sqrt(WL) mV*um | law mV | measured/law - 1 | sigma dbeta/beta pair % | pair x sqrt(WL) %*um | corr(dVT, dbeta) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.35 | fit | 0.302 | 26.35 | 37.27 | 14.29 | 35.83 | +4.0% | 4.251 | 1.630 | +1.000 |
| 1.68 | 0.35 | fit | 0.333 | 11.36 | 16.07 | 12.32 | 17.88 | -10.1% | 1.626 | 1.247 | +1.000 |
| 6.72 | 0.35 | fit | 0.368 | 6.44 | 9.11 | 13.97 | 8.94 | +2.0% | 0.810 | 1.243 | +1.000 |
| 26.88 | 0.35 | fit | 0.365 | 3.20 | 4.52 | 13.87 | 4.47 | +1.2% | 0.405 | 1.241 | +1.000 |
| 0.42 | 0.5 | fit | 0.398 | 20.30 | 28.70 | 13.15 | 29.97 | -4.2% | 2.953 | 1.353 | +1.000 |
| 1.68 | 0.5 | fit | 0.401 | 11.54 | 16.33 | 14.96 | 14.96 | +9.1% | 1.609 | 1.475 | +1.000 |
| 6.72 | 0.5 | fit | 0.444 | 5.15 | 7.29 | 13.36 | 7.48 | -2.5% | 0.662 | 1.214 | +1.000 |
| 26.88 | 0.5 | fit | 0.445 | 2.58 | 3.65 | 13.37 | 3.74 | -2.4% | 0.334 | 1.224 | +1.000 |
| 0.42 | 1 | fit | 0.435 | 15.10 | 21.36 | 13.84 | 21.18 | +0.9% | 1.886 | 1.222 | +1.000 |
| 1.68 | 1 | fit | 0.450 | 7.33 | 10.37 | 13.44 | 10.58 | -2.0% | 0.926 | 1.201 | +1.000 |
| 6.72 | 1 | fit | 0.486 | 3.71 | 5.24 | 13.59 | 5.29 | -0.8% | 0.452 | 1.173 | +1.000 |
| 26.88 | 1 | fit | 0.485 | 2.00 | 2.83 | 14.68 | 2.64 | +7.2% | 0.241 | 1.250 | +1.000 |
| 0.42 | 2 | fit | 0.451 | 10.81 | 15.29 | 14.02 | 14.97 | +2.2% | 1.856 | 1.701 | +1.000 |
| 1.68 | 2 | fit | 0.460 | 4.96 | 7.01 | 12.86 | 7.48 | -6.2% | 0.752 | 1.378 | +1.000 |
| 6.72 | 2 | fit | 0.493 | 2.60 | 3.68 | 13.50 | 3.74 | -1.5% | 0.368 | 1.351 | +1.000 |
| 26.88 | 2 | fit | 0.493 | 1.39 | 1.96 | 14.39 | 1.87 | +5.1% | 0.196 | 1.434 | +1.000 |
| 1 | 0.35 | check | 0.326 | 14.30 | 20.22 | 11.96 | 23.19 | -12.8% | 2.119 | 1.254 | +1.000 |
| 4 | 0.75 | check | 0.462 | 6.04 | 8.55 | 14.81 | 7.91 | +8.0% | 0.766 | 1.326 | +1.000 |

Law: sigma_pair(dVT) x sqrt(WL), mV*um, at the fitted L and W:

| L um | W 0.42 | W 1.68 | W 6.72 | W 26.88 |
|---|---|---|---|---|
| 0.35 | 13.74 | 13.71 | 13.70 | 13.70 |
| 0.5 | 13.73 | 13.71 | 13.70 | 13.70 |
| 1 | 13.72 | 13.71 | 13.70 | 13.70 |
| 2 | 13.72 | 13.71 | 13.70 | 13.70 |
