First OTA input offset
* The OTA core and its common-mode feedback in unity-gain differential feedback, outputs tied to
* the opposite inputs, so the differential output is the input-referred offset. The switched
* feedback's DC action is stood in by a controlled source behind 1 Gohm.
.include cells/sdm_integ1.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.9
ib vdd ibias 10u
vawake awake 0 {vdd}
vsleep sleep 0 0
vboost boost 0 0
vlow low 0 0
vp1 p1 0 {vdd}
vp1b p1b 0 0
xbias ibias awake sleep boost nbias pbias ncas pcas vdd 0 sdm_bias
xota outn outp outp outn cmc cmref nbias pbias ncas pcas awake vdd 0 sdm_ota1
xcmfb outp outn cmc vcm cmref p1 p1b low vdd low vdd vdd 0 sdm_cmfb1

* common-mode feedback at DC
rsensep outp average 1g
rsensen outn average 1g
eshift cmcdc 0 value={v(average)-v(vcm)+v(cmref)}
rcmc cmcdc cmc 1g

.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1
op
let offset = 1000*(v(outp) - v(outn))
let common = v(outp) + v(outn) - 2*v(vcm)
if abs(common) > 0.05
  echo "error: output common mode is off by $&common V"
  quit 1
end
echo "ota1_offset_mv = $&offset"
.endc
.end
