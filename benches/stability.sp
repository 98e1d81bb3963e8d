Stability of both OTAs in their phase networks
* Each loop is cut in the frozen networks of benches/networks.spice and measured by double
* injection: a voltage run and a current run at the same cut.
.include benches/networks.spice

.param vinjd=0 vinjc=0 iinjd=0 iinjc=0

vdd vdd 0 {vdd}
vcm vcm0 0 0.9
rcm vcm0 vcm 50
vrp vrefp0 0 1.3
rrp vrefp0 vrefp 50
vrn vrefn0 0 0.5
rrn vrefn0 vrefn 50

xota1hold vcm vrefp vrefn vdd top1hp top1hn network1 ph=1
xota1transfer vcm vrefp vrefn vdd top1tp top1tn network1 ph=2
xota2hold vcm vrefp vrefn vdd top2hp top2hn network2 ph=1
xota2transfer vcm vrefp vrefn vdd top2tp top2tn network2 ph=2

.control
* one thread: ngspice's default two made a long run unrepeatable and cost 70% more CPU for 10% less wall time
set num_threads=1

* differential voltage run
alterparam vinjd=1
reset
ac dec 50 1k 3g
wrdata dv1.txt v(xota1hold.gatep)-v(xota1hold.gaten) v(xota1hold.sump)-v(xota1hold.sumn) v(xota1transfer.gatep)-v(xota1transfer.gaten) v(xota1transfer.sump)-v(xota1transfer.sumn)
wrdata dv2.txt v(xota2hold.gatep)-v(xota2hold.gaten) v(xota2hold.sump)-v(xota2hold.sumn) v(xota2transfer.gatep)-v(xota2transfer.gaten) v(xota2transfer.sump)-v(xota2transfer.sumn)

* differential current run
alterparam vinjd=0
alterparam iinjd=1
reset
ac dec 50 1k 3g
wrdata di.txt (i(v.xota1hold.vcutp)-i(v.xota1hold.vcutn))/2 (i(v.xota1transfer.vcutp)-i(v.xota1transfer.vcutn))/2 (i(v.xota2hold.vcutp)-i(v.xota2hold.vcutn))/2 (i(v.xota2transfer.vcutp)-i(v.xota2transfer.vcutn))/2

* common-mode voltage run
alterparam iinjd=0
alterparam vinjc=1
reset
ac dec 50 1k 3g
wrdata cv1.txt v(xota1hold.senp)+v(xota1hold.senn) v(xota1hold.outp)+v(xota1hold.outn) v(xota1transfer.senp)+v(xota1transfer.senn) v(xota1transfer.outp)+v(xota1transfer.outn)
wrdata cv2.txt v(xota2hold.senp)+v(xota2hold.senn) v(xota2hold.outp)+v(xota2hold.outn) v(xota2transfer.senp)+v(xota2transfer.senn) v(xota2transfer.outp)+v(xota2transfer.outn)

* common-mode current run
alterparam vinjc=0
alterparam iinjc=1
reset
ac dec 50 1k 3g
wrdata ci.txt (i(v.xota1hold.vcmp)+i(v.xota1hold.vcmn))/2 (i(v.xota1transfer.vcmp)+i(v.xota1transfer.vcmn))/2 (i(v.xota2hold.vcmp)+i(v.xota2hold.vcmn))/2 (i(v.xota2transfer.vcmp)+i(v.xota2transfer.vcmn))/2
.endc
.end
