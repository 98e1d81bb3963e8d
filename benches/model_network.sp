OTA noise, output limits and sampling capacitor for the model
* tools/model_blocks.py puts the corner's models and cells, the first OTA's core and the frozen
* networks of benches/networks.spice in front of this deck, and the sampling capacitor of one side
* of the first integrator, taken from the cell netlist, as subcircuit sampling.
.param vinjd=0 vinjc=0 iinjd=0 iinjc=0

vdd vdd 0 {vdd}
vcm vcm0 0 dc 0.9 ac 0
rcm vcm0 vcm 50 noisy=0
vrp vrefp0 0 1.3
rrp vrefp0 vrefp 50 noisy=0
vrn vrefn0 0 0.5
rrn vrefn0 vrefn 50 noisy=0
xtransfer vcm vrefp vrefn vdd topp topn network1 ph=2

* outputs driven towards their limits, each network on its own references
vcmx vcmx 0 0.9
vrpx vrefpx 0 1.3
vrnx vrefnx 0 0.5
xlimit1 vcmx vrefpx vrefnx vdd limit1p limit1n network1 ph=2
xlimit2 vcmx vrefpx vrefnx vdd limit2p limit2n network2 ph=2

* sampling capacitor at 1 MHz
vcap ctop 0 dc 0 ac 1
xsampling ctop 0 sampling

.control
noise v(topp,topn) vcm dec 20 100 10g 1
setplot noise1
set filetype=ascii
write noise.raw

* step the differential offset at both OTAs' gates
foreach offset 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
  alter @v.xlimit1.vcutp[dc] = $offset
  alter @v.xlimit1.vcutn[dc] = -$offset
  alter @v.xlimit2.vcutp[dc] = $offset
  alter @v.xlimit2.vcutn[dc] = -$offset
  op
  echo "limit1 $offset $&v(xlimit1.outp) $&v(xlimit1.outn) $&v(xlimit1.gatep) $&v(xlimit1.gaten)"
  echo "limit2 $offset $&v(xlimit2.outp) $&v(xlimit2.outn) $&v(xlimit2.gatep) $&v(xlimit2.gaten)"
end

ac lin 1 1meg 1meg
let capacitance = abs(i(vcap)) / (2 * pi * 1e6)
echo "sampling_farad = $&capacitance"
quit
.endc
.end
