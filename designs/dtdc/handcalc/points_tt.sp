* dtdc first cut: device points of the hand calculation, tt, 27 C.
* Quoted in the block's manual (dtdc: low-power double-tail dynamic comparator, First-cut sizes).
* Run: .venv/bin/python designs/dtdc/handcalc/run.py points_tt.sp (from the project's root).
* The kit's ngspice settings (ngbehavior=hsa) decide which model bin a device falls in. run.py passes
* the deck to sitlatch.ngspice, which writes them, in its own work folder under build/dtdc/handcalc/.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* input device M1: nfet_01v8_lvt 8/0.5 nf4, gate at vcm 0.9 V, source (tail) 0.1 V, drain 0.9 V
Vg1 g1 0 0.9
Vs1 s1 0 0.1
Vd1 d1 0 0.9
XM1 d1 g1 s1 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4
* latch NMOS MLN1: nfet_01v8 1/0.15 at Vgs = Vds = 0.9 V (the latch's balance point)
Vg2 g2 0 0.9
Vd2 d2 0 0.9
XMLN d2 g2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* latch PMOS MLP1: pfet_01v8 2/0.25 at Vsg = Vsd = 0.9 V
Vs3 s3 0 1.8
Vg3 g3 0 0.9
Vd3 d3 0 0.9
XMLP d3 g3 s3 s3 sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1
.control
op
let input_id_uA = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let input_gm_mS = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
let input_cgg_fF = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e15
let latch_n_id_uA = @m.xmln.msky130_fd_pr__nfet_01v8[id] * 1e6
let latch_n_gm_uS = @m.xmln.msky130_fd_pr__nfet_01v8[gm] * 1e6
let latch_n_cgg_fF = @m.xmln.msky130_fd_pr__nfet_01v8[cgg] * 1e15
let latch_p_id_uA = @m.xmlp.msky130_fd_pr__pfet_01v8[id] * 1e6
let latch_p_gm_uS = @m.xmlp.msky130_fd_pr__pfet_01v8[gm] * 1e6
let latch_p_cgg_fF = @m.xmlp.msky130_fd_pr__pfet_01v8[cgg] * 1e15
print input_id_uA input_gm_mS input_cgg_fF latch_n_id_uA latch_n_gm_uS latch_n_cgg_fF latch_p_id_uA latch_p_gm_uS latch_p_cgg_fF
.endc
.end
