Transistor modulator, long -6 dBFS record in the OSR 32 mode
* The input is 0.4 V differential at 7/2048 of the clock (34.18 kHz), coherent over 2048 decisions
* from the first falling edge after the release at 0.95 us. tools/long_record.py runs it outside CI.
.include cells/sdm_modulator.spice

vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 50
vrp vrefp0 0 1.3
rrp vrefp0 vrefp 50
vrn vrefn0 0 0.5
rrn vrefn0 vrefn 50
ib vdd ibias 10u
vinp inp0 0 sin(0.9 0.2 34179.6875)
rinp inp0 inp 100
vinn inn0 0 sin(0.9 -0.2 34179.6875)
rinn inn0 inn 100
vclk clk0 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk0 clk 50
vpd pd 0 pwl(0 {vdd} 0.95u {vdd} 0.951u 0)
vosr osr32 0 {vdd}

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

.save v(clk) v(up) v(dn) v(inp) v(inn)
* KLU runs this transient about a third faster; .noise decks do without it, because it breaks them.
.options klu
.tran 0.5n 205.9u 0 0.5n
.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
run
let input = v(inp) - v(inn)
wrdata long.txt v(clk) v(up) v(dn) input
.endc
.end
