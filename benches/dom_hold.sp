* dom_hold: swante_dom_and2_1 holds Y = 1 through evaluation after an input falls
* A falls at 2 ns inside evaluation, and Y must stay high until CLK falls at 6 ns.
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1n 0 1.02n {vdd} 6n {vdd} 6.02n 0)
VA a 0 PWL(0 {vdd} 2n {vdd} 2.02n 0)
VB b 0 {vdd}
XDUT y a b clk vdd vss swante_dom_and2_1
CL y 0 5f
.tran 5p 7n
.meas tran y_fired_frac find par('v(y)/v(vdd)') at=1.9n
.meas tran y_held_frac find par('v(y)/v(vdd)') at=5.9n
.meas tran y_precharge_frac find par('v(y)/v(vdd)') at=6.9n
.end
