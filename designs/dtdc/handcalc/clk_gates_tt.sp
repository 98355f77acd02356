* dtdc first cut: gate capacitance on the clk pin at mid-swing (clk 0.9 V), tt, 27 C, for the hand
* check of the energy bench's clock term, C_clk * vdd^2.
* Quoted in the block's manual (dtdc: low-power double-tail dynamic comparator, Hand checks of the benches).
* Devices on clk: MT1 nfet 8/0.15 nf4 (source vss, drain tail about 0.3 V), MP1 and MP2 pfet
* 1/0.25 (source vdd, drain fn/fp about 1.8 V), MIP pfet 2/0.25 and MIN nfet 1/0.15 (the clock
* inverter, output clkb near 0.9 V).
* Run: .venv/bin/python designs/dtdc/handcalc/run.py clk_gates_tt.sp (from the project's root).
* The kit's ngspice settings (ngbehavior=hsa) decide which model bin a device falls in. run.py passes
* the deck to sitlatch.ngspice, which writes them, in its own work folder under build/dtdc/handcalc/.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vdd vdd 0 1.8
Vclk clk 0 0.9
Vtail tail 0 0.3
Vclkb clkb 0 0.9
XMT1 tail clk 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4
XMP1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1
XMP2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 nf=1
XMIP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1
XMIN clkb clk 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.control
op
let cgg_mt1_fF = @m.xmt1.msky130_fd_pr__nfet_01v8[cgg] * 1e15
let cgg_mp12_fF = 2 * @m.xmp1.msky130_fd_pr__pfet_01v8[cgg] * 1e15
let cgg_mip_fF = @m.xmip.msky130_fd_pr__pfet_01v8[cgg] * 1e15
let cgg_min_fF = @m.xmin.msky130_fd_pr__nfet_01v8[cgg] * 1e15
let cgg_clk_fF = cgg_mt1_fF + cgg_mp12_fF + cgg_mip_fF + cgg_min_fF
print cgg_mt1_fF cgg_mp12_fF cgg_mip_fF cgg_min_fF cgg_clk_fF
.endc
.end
