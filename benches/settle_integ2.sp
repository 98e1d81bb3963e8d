Second integrator settling, 200 mV differential step
* The modulator runs from power-down release with u = 0 and the DAC at code 0, so both integrators
* stay at zero while the bias lines and the common modes settle. At 3.45 us the input steps to
* u = +0.4 V for one phase 1, which sets x1 to 200 mV in the following phase 2. The input is back at
* zero in the phase 1 at 3.55 us, where the second integrator samples x1, and the clock then stays low
* for 450 ns, so one transfer steps x2 by 200 mV from zero. The run ends 530 ns after that phase 1
* (4.08 us).
* The comparators are replaced by their held decisions (code 0) and a done flag that follows the
* latch clock through a kit buffer.
.include cells/sdm_bias.spice
.include cells/sdm_phases.spice
.include cells/sdm_integ1.spice
.include cells/sdm_summer.spice

vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 50
vrp vrefp0 0 1.3
rrp vrefp0 vrefp 50
vrn vrefn0 0 0.5
rrn vrefn0 vrefn 50
ib vdd ibias 10u
vinp inp0 0 pwl(0 0.9 3.451u 0.9 3.452u 1.1 3.551u 1.1 3.552u 0.9)
rinp inp0 inp 100
vinn inn0 0 pwl(0 0.9 3.451u 0.9 3.452u 0.7 3.551u 0.7 3.552u 0.9)
rinn inn0 inn 100

* clock: 10 MHz until 3.6 us, then low for 450 ns
vclk clk0 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vlong clk1 0 pwl(0 {vdd} 3.6u {vdd} 3.601u 0 4.05u 0 4.051u {vdd})
vsel sel 0 pwl(0 0 3.575u 0 3.576u {vdd})
xmux clk0 clk1 sel 0 0 vdd vdd clkm sky130_fd_sc_hd__mux2_1
rclk clkm clk 50
vpd pd 0 pwl(0 {vdd} 0.95u {vdd} 0.951u 0)
vosr osr32 0 0

* comparators held at code 0, done follows the latch clock
vqhi qhi 0 0
vqlo qlo 0 {vdd}
xdone lat 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

xbias ibias awake sleep boost nbias pbias ncas pcas vdd 0 sdm_bias
xphases clk pd osr32 qhi qlo done done p1 p1b p1d p1db p2 p2b p2d p2db lat
+ dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb sleep awake boost reset resetb vdd 0 sdm_phases
xinteg1 inp inn x2p x2n x1p x1n vcm vrefp vrefn p1 p1b p1d p1db p2 p2b
+ dhi dhib dlo dlob dmid dmidb p1g p1gb p2g p2gb reset resetb awake nbias pbias ncas pcas vdd 0 sdm_integ1
xdut x1p x1n x2p x2n vcm p1 p1b p1d p1db p2 p2b p2d p2db reset resetb awake
+ nbias pbias ncas pcas vdd 0 sdm_integ2
xsummer inp inn x1p x1n x2p x2n vcm vrefp vrefn p1 p1b p2d p2db hp hn lp ln vdd 0 sdm_summer
chp hp 0 20f
chn hn 0 20f
clp lp 0 20f
cln ln 0 20f

* KLU runs this transient about a third faster; .noise decks do without it, because it breaks them.
.options klu
.tran 0.2n 4.08u 3.5u 0.2n
.control
set num_threads=1
run
let x2 = v(x2p) - v(x2n)
wrdata settle.txt x2 v(p2d) v(p2)
.endc
.end
