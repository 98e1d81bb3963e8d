OTA1 noise in the phase-2 network
* The first OTA, its common-mode feedback and the transfer-phase switch network, with the DAC at
* code 0, from benches/networks.spice. The noise is taken across the top plates of Cs1, whose
* charge the transfer leaves in Ci1. tools/noise.py keeps the part that comes from the OTA, its
* feedback and the bias generator (the switches belong to kT/C), refers it to the modulator input
* and compares it in band with 4kT/(Cs1 OSR). Switched circuits have no periodic noise analysis
* here, so the result is an estimate from .noise and kT/C.
.include benches/networks.spice
.param vinjd=0 vinjc=0 iinjd=0 iinjc=0

vdd vdd 0 {vdd}
vcm vcm0 0 dc 0.9 ac 0
rcm vcm0 vcm 50 noisy=0
vrp vrefp0 0 1.3
rrp vrefp0 vrefp 50 noisy=0
vrn vrefn0 0 0.5
rrn vrefn0 vrefn 50 noisy=0

xtransfer vcm vrefp vrefn vdd topp topn network1 ph=2

.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
noise v(topp,topn) vcm dec 20 100 10g 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
