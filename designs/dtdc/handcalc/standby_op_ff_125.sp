* dtdc first cut: supply current of its schematic netlist with clk held low, ff, 125 C, inputs at vcm
* 0.6 V +- 0.5 mV, for the hand check of the standby bench. The reset state is not metastable, so a
* bare .op serves. Prints i(Vdd) and each device's drain current.
* Run: .venv/bin/python designs/dtdc/handcalc/run.py standby_op_ff_125.sp (from the project's root).
* The kit's ngspice settings (ngbehavior=hsa) decide which model bin a device falls in. run.py passes
* the deck to sitlatch.ngspice, which writes them, in its own work folder under build/dtdc/handcalc/.
* Quoted in the block's manual (dtdc: low-power double-tail dynamic comparator, Hand checks of the benches).
* It includes the first cut's netlist, not build/dtdc/dtdc.spice, whose sized design has other devices.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.include tests/cases/dtdc_first_cut/dtdc.spice
Vdd vdd 0 1.8
Vss vss 0 0
Vck clk 0 0
Vinp inp 0 0.6005
Vinn inn 0 0.5995
xdut clk inp inn outp outn vdd vss dtdc
.control
op
print i(Vdd)
print @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xms2.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmc1.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmc2.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmt2.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmrp1.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmrp2.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmlp1.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmlp2.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmln1.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xmln2.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xmrn1.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xmrn2.msky130_fd_pr__nfet_01v8[id]
print @m.xdut.xmip.msky130_fd_pr__pfet_01v8[id]
print @m.xdut.xmin.msky130_fd_pr__nfet_01v8[id]
print v(xdut.tail) v(xdut.fn) v(xdut.xn) v(xdut.ltail) v(outp) v(xdut.clkb)
.endc
.end
