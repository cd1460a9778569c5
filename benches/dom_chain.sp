* dom_chain: swante_dom_and2_1 as stage 1 of a domino chain
* Each stage's Y drives the next stage's A, with B high and one CLK for all four.
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1n 0 1.02n {vdd} 6n {vdd} 6.02n 0 8n 0 8.02n {vdd} 13n {vdd} 13.02n 0)
* A1 falls in precharge between the two evaluations
VA a1 0 PWL(0 {vdd} 7n {vdd} 7.02n 0)
VB b 0 {vdd}
X1 y1 a1 b clk vdd vss swante_dom_and2_1
X2 y2 y1 b clk vdd vss swante_dom_and2_1
X3 y3 y2 b clk vdd vss swante_dom_and2_1
X4 y4 y3 b clk vdd vss swante_dom_and2_1
CL y4 0 5f
.tran 5p 14n
.meas tran y4_eval_frac find par('v(y4)/v(vdd)') at=5.9n
.meas tran y4_pre_frac find par('v(y4)/v(vdd)') at=7.9n
.meas tran y4_quiet_frac max par('v(y4)/v(vdd)') from=8.1n to=12.9n
.meas tran t_clk_y4 trig v(clk) val={vdd/2} rise=1 targ v(y4) val={vdd/2} rise=1
.end
