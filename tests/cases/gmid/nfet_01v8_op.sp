* nfet_01v8 alone at one bias: .op values to hold against the gm/ID table (tests/test_gmid.py)
* vgs_v, vds_v, vsb_v come from a .param line the test puts after this title, and the device line
* (W 2 L 0.5 um, as the project's netlists write it) after that
Vg g 0 {vgs_v}
Vd d 0 {vds_v}
Vb b 0 {-vsb_v}
.control
op
let id_a = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_s = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds_s = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
let cgg_f = @m.xm1.msky130_fd_pr__nfet_01v8[cgg]
print id_a gm_s gds_s cgg_f
.endc
.end
