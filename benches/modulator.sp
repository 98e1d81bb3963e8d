Transistor modulator, quarter-scale DC in the OSR 128 mode
* tools/modulator.py puts the corner's models and the cells in front of this deck and runs it.
* Power-down is released at 0.95 us; the first decision follows at the falling edge of 1.1 us,
* and 288 decisions end at 29.8 us.
.include cells/sdm_modulator.spice

vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 50
vrp vrefp0 0 1.3
rrp vrefp0 vrefp 50
vrn vrefn0 0 0.5
rrn vrefn0 vrefn 50
ib vdd ibias 10u
vinp inp0 0 1.0
rinp inp0 inp 100
vinn inn0 0 0.8
rinn inn0 inn 100
vclk clk0 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk0 clk 50
vpd pd 0 pwl(0 {vdd} 0.95u {vdd} 0.951u 0)
vosr osr32 0 0

* Land a time point every 0.1 ns while the latch clock rises, 0.5 to 2 ns after each falling clock
* edge at every corner, because the StrongARM regenerates within one step of the truncation-error
* control and a step across it can resolve the latch against its input.
vfine0 fine0 0 pulse(0 1 100.5n 0.1n 0.1n 0.1n 100n)
rfine0 fine0 0 1meg
vfine1 fine1 0 pulse(0 1 100.9n 0.1n 0.1n 0.1n 100n)
rfine1 fine1 0 1meg
vfine2 fine2 0 pulse(0 1 101.3n 0.1n 0.1n 0.1n 100n)
rfine2 fine2 0 1meg
vfine3 fine3 0 pulse(0 1 101.7n 0.1n 0.1n 0.1n 100n)
rfine3 fine3 0 1meg

xdut inp inn vrefp vrefn vcm ibias clk pd osr32 up dn vdd 0 sdm_modulator
cup up 0 20f
cdn dn 0 20f

.save v(clk) v(up) v(dn) i(vdd) i(vrp) i(vrn) i(vcm) v(vrefp) v(vrefn) v(vcm) v(ibias) v(inp) v(inn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.highp) v(xdut.highn) v(xdut.lowp) v(xdut.lown)
* KLU runs this transient about a third faster; .noise decks do without it, because it breaks them.
* The truncation-error control sets most steps, so a 2 ns maximum step saves time without losing
* accuracy. At that step the plain trapezoidal rule rang from point to point at the stiff source
* nodes (+-1.6 mV at the input), so xmu = 0.4 damps it.
.options klu xmu=0.4
.tran 2n 29.9u 0 2n
.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
run
let input = v(inp) - v(inn)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let upper = v(xdut.highp) - v(xdut.highn)
let lower = v(xdut.lowp) - v(xdut.lown)
wrdata modulator.txt v(clk) v(up) v(dn) i(vdd) i(vrp) i(vrn) i(vcm) v(vrefp) v(vrefn) v(vcm) v(ibias)
+ input x1 x2 upper lower
.endc
.end
