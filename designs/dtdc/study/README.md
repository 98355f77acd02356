# dtdc input-stage study: simulated spot checks

The ngspice side of the input-stage study (architecture section 9): candidate input stages as
schematic subcircuits, run through the project's delay and energy benches at a few corners, so
that the study table can set a simulated figure beside each predicted one. The candidates, their
hand calculation and the benches are described in `sitlatch/topologies/candidates.py`.

**Schematic figures only** (no layout, no extraction). After extraction the first cut's delay was
1.9 to 2.3 times its schematic delay and its energy about twice (designs/dtdc/README.md: 438 ps
schematic against 948 ps extracted at tt, vcm 0.9 V; 388 fJ here against 783 fJ extracted). No
figure below meets the specification by itself: the delay limit (800 ps) applies after
extraction, and no candidate comes near the energy limit (250 fJ) even on the schematic.

| file | what | made by |
|---|---|---|
| `spotcheck.csv` | every candidate at its default sizes | `python -m sitlatch.topologies.candidates` |
| `tries.csv` | the sizing tries below | `python -m sitlatch.topologies.candidates --tries` |

Both from the run **bbe8b43 + working tree; 2026-12-24** (ngspice 45, sky130A, one thread a run,
at most 4 runs at once; run folders under `build/study/VARIANT/CORNER_vcmX/{delay,follow,energy}`,
not committed). Wall time: 95 s for the spot checks (15 points; 51 ngspice runs with the
direction checks), 263 s for the tries (45 points; 153 runs).

## How a point is judged

| column | meaning |
|---|---|
| `delay_ps` | the delay bench's `delay_ps` (worse of +1 mV and -1 mV); or `no decision` (the bench voids the run: an output never settles on its side within the phase); or `wrong decision` (a measured cycle of the delay bench, or any cycle of the follow check, ends the wrong way) |
| `delay_cycles` | how the delay bench's four cycles (+1, -1, +1, -1 mV; the first two are warm-up) ended: outp, outn or none, read at the end of each evaluation phase |
| `follow_cycles` | a follow check, the delay bench's circuit with +1, +1, -1, -1, +1 mV: the alternating benches cannot tell a comparator that decides by its input from one that reverses its last decision; this one can |
| `energy_fJ` | the energy bench (`e_vdd_fJ` + `e_clk_fJ`), 8 decisions at +-1 mV alternating; `energy_right`/`energy_wrong` count how they ended |

Before any figure, each variant passes the direction check at tt, vcm 0.9 V (delay bench and follow
check, every cycle the right way; a failure stops the run as a bug).

## Default candidates (`spotcheck.csv`)

delay / energy a comparison, schematic; run bbe8b43 + working tree; 2026-12-24

| variant | ss_cold 0.6 V | ss_cold 1.2 V | ff_hot 0.6 V | ff_hot 1.2 V | tt 0.9 V |
|---|---|---|---|---|---|
| n_default (first cut) | no decision / 662 fJ | 495 ps / 399 fJ | 682 ps / 469 fJ | 334 ps / 447 fJ | 438 ps / 388 fJ |
| p_default | 598 ps / 501 fJ | wrong decision / 644 fJ | 489 ps / 737 fJ | 592 ps / 658 fJ | 577 ps / 548 fJ |
| c_default | 675 ps / 448 fJ | 496 ps / 459 fJ | 444 ps / 529 fJ | 338 ps / 534 fJ | 432 ps / 474 fJ |

- n's delays equal the first cut's schematic delays in designs/dtdc/README.md (`signoff sim ...
  --schematic` at commit 9dd024b) at all five points, so these benches reproduce the project's.
- c decides at ss -40 C, vcm 0.6 V (675 ps), where n makes no decision; it costs 60 to 87 fJ more
  than n at the four points where both decide.
- p fails at the other end, as the hand calculation said (its pair carries 0.2 uA at ss -40 C,
  vcm 1.2 V): its first cycle from the operating point ends the wrong way in both the delay bench
  and the follow check. Its later cycles do end right, but on the waveform the latch has decided
  before fn and fp have risen off ground, and fn, fp part the wrong way (the inputs' gate-drain
  coupling outweighs the pair's current). The delay bench alone printed 643 ps there (the same
  deck in an earlier run of the same day, before the follow check was added), a decision that came
  through gate-drain coupling, not the pair's gain; it is reported as a wrong decision.
- n at ss -40 C, vcm 0.6 V spends 662 fJ without deciding (the latch sits near its balance point).

## Sizing tries (`tries.csv`)

One change against the default at a time, then two combinations; delay / energy a comparison,
schematic; run bbe8b43 + working tree; 2026-12-24.

| try | change against the default | ss_cold 0.6 V | ss_cold 1.2 V | ff_hot 0.6 V | ff_hot 1.2 V | tt 0.9 V |
|---|---|---|---|---|---|---|
| p_ms_std | p; switch pair MS1/MS2 pfet_01v8 4/0.25 nf2 (p's first default) | wrong decision / 640 fJ | wrong decision / 665 fJ | 520 ps / 622 fJ | wrong decision / 725 fJ | 657 ps / 511 fJ |
| n_latch_lvt | n; MRP1/MRP2, MLP1/MLP2 pfet_01v8_lvt 2/0.35 | 2088 ps / 938 fJ | 356 ps / 425 fJ | 584 ps / 584 fJ | 281 ps / 504 fJ | 334 ps / 427 fJ |
| c_latch_lvt | c; MRP1/MRP2, MLP1/MLP2 pfet_01v8_lvt 2/0.35 | 504 ps / 490 fJ | 371 ps / 483 fJ | 385 ps / 601 fJ | 292 ps / 588 fJ | 342 ps / 510 fJ |
| c_min2 | c; MIN 2/0.15 | 653 ps / 457 fJ | 490 ps / 469 fJ | 425 ps / 540 fJ | 331 ps / 549 fJ | 427 ps / 489 fJ |
| c_helper2 | c; MH1/MH2 2/0.15 | 590 ps / 461 fJ | 492 ps / 477 fJ | 419 ps / 546 fJ | 338 ps / 556 fJ | 430 ps / 494 fJ |
| c_pair8 | c; M1p/M2p 8/0.5 nf4 | 674 ps / 500 fJ | 496 ps / 454 fJ | 480 ps / 630 fJ | 339 ps / 572 fJ | 436 ps / 513 fJ |
| c_tailp2 | c; MT1p 2/0.25 | 676 ps / 439 fJ | 493 ps / 445 fJ | 467 ps / 520 fJ | 336 ps / 519 fJ | 433 ps / 459 fJ |
| c_lvt_h2_min2 | c; latch PMOS lvt 2/0.35, MH 2/0.15, MIN 2/0.15 | 439 ps / 510 fJ | 351 ps / 515 fJ | 348 ps / 626 fJ | 281 ps / 628 fJ | 332 ps / 549 fJ |
| c_lvt_h2_min2_tailp2 | as c_lvt_h2_min2, MT1p 2/0.25 | 466 ps / 511 fJ | 348 ps / 500 fJ | 375 ps / 620 fJ | 280 ps / 613 fJ | 334 ps / 534 fJ |

What the tries say:

| finding | from |
|---|---|
| p with pfet_01v8 switches decides every cycle the wrong way after the first at ss -40 C, vcm 0.6 V and at ff 125 C, vcm 1.2 V (energy bench: 8 of 8 wrong). On the waveform (ss -40 C, vcm 0.6 V): both switches cut at fn, fp of about 0.8 V, the preamp stalls, the NMOS latch inputs decide first, and the latch's swing coupled back through MRN1/MRN2 turns the stalled preamp, which then turns the latch. pfet_01v8_lvt switches (p_default) cure it | p_ms_std |
| pfet_01v8_lvt latch PMOS lets even n decide at ss -40 C, vcm 0.6 V, but in 2088 ps (and its first cycle from the operating point does not decide) | n_latch_lvt |
| the latch's pfet_01v8 threshold (about 1.0 V at ss -40 C) is c's largest single delay term at vcm 0.6 V: lvt latch PMOS take 171 ps off at ss -40 C | c_latch_lvt |
| wider helpers take 85 ps off at ss -40 C, vcm 0.6 V; a faster clkb 22 ps; a wider PMOS pair nothing (its gate and drain capacitance cancel its current) and costs energy; a smaller PMOS tail saves 9 to 15 fJ and loses 0 to 23 ps | c_helper2, c_min2, c_pair8, c_tailp2 |
| best c, schematic: 281 to 439 ps at these five points, 510 to 628 fJ. If the first cut's extracted/schematic ratio (1.9 to 2.3) held, that is about 830 to 1010 ps at ss -40 C, vcm 0.6 V: the 800 ps row would still be unmet | c_lvt_h2_min2 |

## Weak points and what was not done

- **Standby of pfet_01v8_lvt.** Every lvt PMOS above (c and n latch tries, p's switch pair, the
  PMOS pair of c) was judged on delay and energy only. A pfet_01v8_lvt 2/0.35 um with Vsg 0, Vsd
  1.8 V carries 1.6 uA at ff 125 C (`python -m sitlatch.topologies.candidates --points`, same day;
  pfet_01v8 2/0.25 um: 0.027 nA). With the clock stopped high, the loser's MLP and MRP (lvt tries)
  and p's losing switch sit in exactly that state, so those variants would likely fail the 100 nA
  standby row by more than 10 times. c's PMOS pair is not in that state (no static path from gn,
  gp). No standby bench was run.
- Corners run: ss -40 C and ff 125 C at vcm 0.6 and 1.2 V, and tt at 0.9 V. Not run: ss 125 C,
  ff -40 C, tt at 0.6 and 1.2 V, and any vcm between.
- Benches run: delay, energy, and the follow check. Not run: standby, kickback (c adds the PMOS
  pair's gate capacitance to inp, inn), lowvdd, offset, noise.
- No layout, no extraction: every figure is a schematic figure, and the extracted figures may be
  about twice as large (first cut).
- p's output inverters drive the 20 fF loads and its latch regenerates on a few fF, while n's and
  c's latch drives the 20 fF itself: p is compared as built, not latch for latch.
- The sizing tries are a few hand steps, not a search; energy was not worked on beyond the tail try.

## Energy floor and leaner variants

These runs hold the sized design (`design.toml`) to the wiring budget of its compact layout
(`wiring_budget.csv`, one capacitor a net to vss, written into a copy of the netlist by
`python -m sitlatch.wiring`). Every variant is a generated copy of the device list with the same
budget, and a net that a variant adds carries 3 fF like the other inner nets. A net that a variant
removes (ltail in no_tail) loses its budget. The committed
schematic and `build/dtdc/dtdc.spice` are not changed. The benches are the delay, energy and follow
decks described above. All figures below come from `python -m sitlatch.topologies.energy_study`
(run 8ec1ab1 + working tree, ngspice 45, sky130A, one thread a run and at most two runs at once;
run folders under `build/energy_study/`, not committed), which also writes `energy_tries.csv`.

| target on the schematic with the budget | value |
|---|---|
| energy at tt 0.9 V and ff_hot 0.6 V | at most 225 fJ |
| delay at tt 0.9 V and ss_cold 0.6 V | at most 640 ps |
| reset (clk falling through vdd/2 until fn, fp are above 90% of vdd and gn, gp, outp, outn below 10%, worst cycle) | at most 833 ps |
| decisions | every cycle of the delay, energy and follow runs right |

The reset time is read from the waveforms of every delay and energy run, and from one extra delay
run at ss_hot 1.2 V (the sizer's worst reset point).

### The floor

The committed design with the budget draws 882.8 fJ at tt 0.9 V (e_vdd 791.9, e_clk 90.9 fJ) and
1241.2 fJ at ff_hot 0.6 V. Its delay is 431 ps at tt 0.9 V, 839 ps at ss_cold 0.6 V and 635 ps at
ff_hot 0.6 V, and its reset takes 1130 ps at ss_hot 1.2 V (900 ps at tt), so it misses the delay and
reset targets before any change. The swings were read per cycle (highest less lowest, mean of the 8
measured cycles of the energy run). The least device charge takes the device capacitance of fn, fp
(10.3 fF each) and gn, gp (5.6 fF each) from the models at the reset state (tt, clk low), with fn and
fp falling by the |VT| of MRP1 (1.10 V) and gn and gp rising to the VT of MH1 (0.74 V), and leaves out
xn, xp, tail and tailp. It is an estimate.

| term, fJ a comparison | tt 0.9 V | ff_hot 0.6 V |
|---|---|---|
| winner's 20 fF load | 64.8 | 64.8 |
| loser's 20 fF load (loser swings 0.25 V and 0.32 V) | 8.9 | 11.4 |
| budget wiring of clk | 27.1 | 26.9 |
| budget wiring of the other nets | 94.5 | 99.4 |
| clock gates (e_clk less the clk wiring) | 63.8 | 64.5 |
| least device charge of the complementary input | 55.6 | 55.6 |
| sum | 314.7 | 322.6 |

The wiring of inp and inn is charged by the input sources, which the bench does not meter, so it
is left out. The loads, the wiring and the clock gates alone come to 259 fJ at tt, above the 250 fJ
row. The largest wiring terms are gn and gp (full swing of 1.95 V, 21 fJ together), clkb (17 fJ) and
fn, fp, outn, outp (16 fJ each pair). The floor therefore cannot reach 225 fJ while gn and gp swing
rail to rail and the clocked gates keep their present size.

### Attempts

| attempt | change | energy tt 0.9 V, fJ | energy ff_hot 0.6 V, fJ | delay tt 0.9 V, ps | delay ss_cold 0.6 V, ps | reset, ps | decisions | verdict |
|---|---|---|---|---|---|---|---|---|
| design | none | 882.8 | 1241.2 | 431 | 839 | 1130 | all right | missed |
| cut_g | MS1p (d gn, g gp) and MS2p (d gp, g gn), pfet_01v8 2/0.25, between the PMOS pair and gn, gp | 808.5 | 1084.8 | 431 | 1896 | 980 | all right | missed |
| own_reset | MR1p/MR2p gates on clkr from MIRP 1/0.25 and MIRN 0.42/0.15 | 875.5 | 1232.5 | 432 | 836 | 1055 | all right | missed |
| lean_0.7 | clocked gates at 0.7 of their width | 810.9 | 1137.7 | 455 | 991 | 1450 | all right | missed |
| lean_0.5 | clocked gates at 0.5 | 732.0 | 1034.1 | 492 | 1274 | 1815 | all right | missed |
| lean_0.35 | clocked gates at 0.35 | 696.6 | 953.3 | 973 | 1390 | 2300 | wrong at tt 0.9 V (energy) and ss_hot 1.2 V (follow) | missed |
| cut_g+own_reset | both | 803.3 | 1078.0 | 432 | 1895 | 935 | all right | missed |
| cut_g+own_reset+lean_0.7 | both, clocked gates at 0.7 | 747.6 | 1009.8 | 455 | 2122 | 1200 | all right | missed |
| cut_g+own_reset+lean_0.5 | both, clocked gates at 0.5 | 685.0 | 946.0 | 494 | no decision | 1530 | wrong at ss_cold 0.6 V | missed |
| cut_g+own_reset+lean_0.35 | both, clocked gates at 0.35 | 645.3 | 891.9 | 544 | no decision | 1960 | wrong at ss_cold 0.6 V and ss_hot 1.2 V | missed |
| cut_g_lvt | as cut_g with pfet_01v8_lvt 2/0.35 switches | 843.7 | 1123.6 | 431 | 1248 | 1035 | all right | missed |
| control_small | MC1/MC2 0.42/0.25 | 877.6 | 1234.8 | 433 | 836 | 1120 | all right | missed |
| control_lvt | MC1/MC2 pfet_01v8_lvt 1/0.35 | 890.5 | 1266.2 | 406 | 835 | 1135 | all right | missed |
| small_pair | M1p/M2p 8.19/0.35 nf9 | 784.4 | 907.0 | 432 | 684 | 1125 | all right | missed |
| mrp_small | MRP1/MRP2 2/0.25 nf1 | 869.4 | 1224.7 | 440 | 855 | 1100 | all right | missed |
| mrn_wide | MRN1/MRN2 2/0.15 | 898.0 | 1273.2 | 442 | 858 | 995 | all right | missed |
| latch_soft | MRP1/MRP2 2/0.25 nf1, MRN1/MRN2 0.42/0.15 | 861.0 | 1192.1 | 441 | 843 | 1550 | all right | missed |
| no_tail | MT2 removed, MRP1 (s vdd, d ln) feeds MLP1 (s ln), MRP2 (d lp) feeds MLP2 (s lp) | 792.8 | 1069.1 | 614 | 1025 | 1020 | all right | missed |
| small_pair+no_tail | both | 695.1 | 767.9 | 615 | 872 | 1020 | all right | missed |
| small_pair+cut_g_lvt+no_tail | all three | 690.7 | 749.6 | 615 | 1259 | 965 | all right | missed |

The clocked gates are MT1, MP1/MP2, MT1p, MR1p/MR2p and the clock inverter MIP/MIN (with MIRP/MIRN
where they exist). Each is scaled in width, held on the grid and at its flavour's least finger, with
fewer fingers where needed. The delay at ff_hot 0.6 V is in `energy_tries.csv`.

Every attempt missed. The switch pair of cut_g saves 74 fJ at tt and 156 fJ at ff_hot, but it
more than doubles the delay at ss_cold 0.6 V. A pfet_01v8 switch cuts once its gate rises within
about 1 V of its source, which happens at ss -40 C before gn and gp reach the VT of MH1 and MH2, so the
PMOS preamp stalls as the pfet_01v8 switches of p_ms_std did above. The own reset clock saves only
7 to 9 fJ and shortens the reset by 75 ps. Its saving bounds the crowbar through MS1 and MH1 at the
start of reset, which was not metered on its own. Smaller clocked gates save up to 186 fJ at tt, but every one of them
lengthens the reset well past 833 ps and the delay at ss_cold past 640 ps, and at 0.35 the tt energy
run decides a cycle the wrong way.

### Second round of attempts

The attempts from cut_g_lvt on were run with `python -m sitlatch.topologies.energy_study --only TAG ...`
(run 7e5a5fb + working tree, 2026-12-25, at most three runs at once), which replaces only the named
rows of `energy_tries.csv`. The same run printed the losing output's mean peak and the losing f
node's mean lowest level in the energy run at tt 0.9 V, which are given below.

The pfet_01v8_lvt switches of cut_g_lvt no longer stall the PMOS preamp as hard as the pfet_01v8
switches of cut_g did (1248 ps at ss_cold 0.6 V against 1896 ps), but the delay is still 409 ps
above the design, and the switches save only 39 fJ at tt. Their standby leakage was not checked.

The losing f node falls to 0.89 V in the design. A smaller control pair (control_small) leaves this
unchanged and saves 5 fJ. The lvt control pair (control_lvt) turns on earlier and holds the losing
node at 0.98 V, and the losing output then rises 0.17 V instead of 0.25 V. It still costs 8 fJ more
at tt. Since neither size nor threshold of the control pair moves the dip by more than 0.09 V, the
dip appears to be set by the common fall of fn and fp before the switch pair cuts. Note that an lvt MC
on the winner's side sits with Vsd of vdd and Vsg of 0 in standby, like the lvt devices in Weak
points above.

The smaller PMOS pair (small_pair) is the largest single saving, 98 fJ at tt and 334 fJ at
ff_hot 0.6 V, and it also shortens the delay at ss_cold 0.6 V from 839 to 684 ps. Its offset was
run as a Monte Carlo on the schematic with the budget, with the committed design run the same way
for comparison. The offset bench of the project (`build/dtdc/benches/offset.spice`) was run at tt
with the kit's mismatch models and seeds 1 to 40
(`python -m sitlatch.topologies.energy_study --offset design small_pair`, run 7e5a5fb + working tree,
2026-12-25, 14 min for 160 runs):

| design | vcm, V | valid samples | mean, mV | sigma, mV | mean + 3 sigma, mV | verdict |
|---|---|---|---|---|---|---|
| design | 0.6 | 40 | 0.26 | 3.06 | 9.46 | met |
| design | 1.2 | 40 | 0.39 | 4.05 | 12.54 | met |
| small_pair | 0.6 | 40 | 0.20 | 4.50 | 13.69 | met |
| small_pair | 1.2 | 40 | 0.40 | 4.04 | 12.53 | met |

The limits are a sigma of at most 5 mV and a mean + 3 sigma within 15 mV. The smaller pair raises
sigma at vcm 0.6 V by 1.44 mV and leaves vcm 1.2 V unchanged. The committed design reads 2.17 and 4.47 mV after extraction (Offset reference of
the block), so these schematic figures are not those of the layout. With 40 samples, a sigma is
known to about 11% (one standard error), so small_pair at vcm 0.6 V (4.50 mV) is within that margin of the
5 mV limit and would have to be confirmed after extraction.

Of the latch changes, a narrower MRP pair (mrp_small) saves 13 fJ and a wider MRN pair (mrn_wide)
lowers the losing output's rise from 0.25 to 0.15 V and the reset to 995 ps, but costs 15 fJ.
Both together in the opposite sense (latch_soft, less fight between MRN and MRP) raise the losing
output to 0.32 V and the reset to 1550 ps. None of the three meets a target.

Without MT2 (no_tail), the latch is fed only through the MRP device of the side whose f node has
fallen, so the losing output rises only 0.05 V and MT2's gate leaves clkb. This saves 90 fJ at tt
and 172 fJ at ff_hot, but the delay grows by 183 ps at tt and 186 ps at ss_cold 0.6 V, since each
rising output now sees two PMOS in series.

The best combination that decides right at every point run is small_pair+no_tail: 695.1 fJ at tt
and 767.9 fJ at ff_hot, with 872 ps at ss_cold 0.6 V and a reset of 1020 ps. Adding cut_g_lvt saves
a further 4 fJ at tt but adds 387 ps at ss_cold 0.6 V. Every attempt of this round missed the
energy, delay and reset targets. Every one decided right at every point run.

### Where the floor stands

The best figure reached is 690.7 fJ at tt 0.9 V (small_pair+cut_g_lvt+no_tail), and 695.1 fJ for
small_pair+no_tail, three times the 225 fJ target. The meter of `sitlatch energy` was run on the
budget copy of small_pair+no_tail at tt, vcm 0.9 V, through its library entry with the variant's
device list, because the command itself only accepts the devices of `design.toml` (run 7e5a5fb +
working tree, 2026-12-25):

| row | fJ a comparison |
|---|---|
| MP1 + MP2 (fn, fp reset) | 285.0 |
| MT1p (PMOS preamp tail) | 128.1 |
| MRP1 + MRP2 (now the latch supply) | 114.6 |
| clock pin (e_clk_fJ) | 90.9 |
| MIP (clkb) | 41.2 |
| MC1 + MC2 | 35.2 |
| sum of the rows / the bench's energy_fJ | 694.9 / 695.1 |

The same meter on the design's budget copy gives MT1p 203.0, MP1 + MP2 333.4, MT2 160.0 and MIP
61.0 fJ. Between the two, MT1p falls by 75 fJ and MP1 + MP2 by 48 fJ, and most of MT2's 160 fJ
reappears in MRP1 and MRP2 (114.6 fJ).

Of the floor terms above (314.7 fJ at tt), the best variant changes only the loser's load (8.9 to
about 1.8 fJ at a swing of 0.05 V) and the wiring of ltail, so its floor stays at about 308 fJ.
No change left untried in this study can bring it under 250 fJ. That would need the floor itself
lowered by about 58 fJ, and the only terms large enough are the gn, gp swing and the clocked gate
sizes. cut_g and the lean attempts already attacked those, and both cost delay and reset far beyond
their targets. Between the floor and the figure reached lie about 387 fJ, and no run separated that
difference by term.

### Resizing with energy as the objective

Two runs of the sizer with the wiring budget as its wiring and energy as its objective (the dtdc
manual, Sizing, sizings 4 and 5), each then run as an attempt here (`--only resized_1 resized_2`,
80b79ab with this work uncommitted, 2026-12-25, at most three runs at once). Sizing 4 used the
energy equation with the crowbar and latch-fight terms; sizing 5 also had the reset equation's hold
term and the width of MR1p/MR2p as a variable.

| attempt | sizes that moved (um) | energy tt 0.9 V, fJ | energy ff_hot 0.6 V, fJ | delay tt 0.9 V, ps | delay ss_cold 0.6 V, ps | reset, ps | decisions | verdict |
|---|---|---|---|---|---|---|---|---|
| design | none | 882.8 | 1241.2 | 431 | 839 | 1130 | all right | missed |
| resized_1 | M1/M2 15.36/0.35, M1p/M2p 14.8/0.75, MT1 4.2, MT1p 1.75, MP1/MP2 1.56, MH 3.34, MRP 3.06 | 772.4 | 1075.8 | 432 | 899 | 1440 | all right | missed |
| resized_2 | as the sizer's variables in `resized_2.toml` (M1p/M2p 11.55/0.95, MP1/MP2 2.37, MR1p/MR2p 1.91) | 824.9 | 1070.0 | 410 | 949 | 1150 | all right | missed |

Both save energy (7 to 13% at tt, 13 to 14% at ff_hot) and both lengthen the delay at ss_cold
0.6 V, the point where the extracted design is slowest. resized_1's smaller reset pair lengthens the
reset by 310 ps; resized_2, whose reset equation now holds the winner's node until gn has fallen,
keeps the reset of the design. Neither comes near 225 fJ. Their offset was not run.

### What was not done

- No attempt met any target, and no sizing search was made beyond the one common scale of the
  clocked gates and the single sizes of the second round. A per-gate search of the clocked sizes
  was not tried, and the lean scales were not combined with the second round.
- The offset Monte Carlo was run only for the design and small_pair, at tt, vcm 0.6 and 1.2 V, on the
  schematic with the budget. No variant was run at ss_hot for the offset, and no extracted offset of
  any variant exists.
- The reset of the committed design already exceeds 833 ps by this measure (to 90% of each swing,
  from clk at vdd/2). The sizer predicted 754.8 ps at ss_hot 1.2 V with the wiring of run A; with the
  budget and the hold term found here (the winner's node waits for gn to fall) the equation reads
  884 ps against this study's 1130 ps. The rest of the difference was not resolved.
- Only tt 0.9 V, ss_cold 0.6 V, ff_hot 0.6 V and ss_hot 1.2 V were run. No standby, kickback,
  noise or lowvdd bench was run on any variant. cut_g and cut_g_lvt leave the loser's gn or gp
  floating between its switch and its reset device while the clock is stopped high, so their
  standby state is unknown, and the lvt devices of cut_g_lvt and control_lvt may leak in standby.
- no_tail holds its outputs without a clocked device, and its behaviour with the clock stopped
  high (the standby state) was not simulated.
- No layout or extraction of any variant was made. The budget is a target, not a measured wiring.
