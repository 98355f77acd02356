* dtdc first cut: off-state leakage per um of width at ff, 125 C (Vgs = 0, Vds = 1.8 V), the
* reason every PMOS of the first cut has L >= 0.25 um.
* Quoted in the block's manual (dtdc: low-power double-tail dynamic comparator, First-cut sizes).
* Run: .venv/bin/python designs/dtdc/handcalc/run.py leakage_ff_125.sp (from the project's root).
* The kit's ngspice settings (ngbehavior=hsa) decide which model bin a device falls in. run.py passes
* the deck to sitlatch.ngspice, which writes them, in its own work folder under build/dtdc/handcalc/.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
Vdd vdd 0 1.8
XP15 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XP25 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25
XN15 vdd 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XNL50 vdd 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5
.control
op
let pfet_l0p15_nA_um = abs(@m.xp15.msky130_fd_pr__pfet_01v8[id]) * 1e9
let pfet_l0p25_nA_um = abs(@m.xp25.msky130_fd_pr__pfet_01v8[id]) * 1e9
let nfet_l0p15_nA_um = abs(@m.xn15.msky130_fd_pr__nfet_01v8[id]) * 1e9
let nfet_lvt_l0p5_nA_um = abs(@m.xnl50.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e9
print pfet_l0p15_nA_um pfet_l0p25_nA_um nfet_l0p15_nA_um nfet_lvt_l0p5_nA_um
.endc
.end
