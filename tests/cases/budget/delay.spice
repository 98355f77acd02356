** a made-up delay bench in the shape xschem writes (sitlatch/templates/delay.spice.j2)
**.subckt delay
Vdd vdd 0 vdd
Vck clk 0 pulse(0 'vdd' 0 50p 50p 2.45n 5n)
Vinp inp 0 pwl(0 'vcm+0.0005' 3.75n 'vcm-0.0005')
Vinn inn 0 pwl(0 'vcm-0.0005' 3.75n 'vcm+0.0005')
xdut clk inp inn outp outn vdd 0 dtdc
Cp outp 0 20f m=1
.param vdd=1.8 vcm=0.9
.tran 2p 20.0n
Bokp okp 0 V = min(v(outp)-vdd/2, vdd/2-v(outn))
.meas tran tclk3 when v(clk)='vdd/2' rise=3
**.ends

* expanding   symbol:  dtdc/xschem/dtdc.sym # of pins=7
.subckt dtdc clk inp inn outp outn vdd vss
.ends
.end
