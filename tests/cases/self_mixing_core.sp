* self_mixing_core: DC offset of the gilbert_core schematic with the LO coupled into RF in phase, tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include NETLIST
.param a_lo = 0.316
.param a_c = {a_lo * 10**(LEVEL_DBC/20)}

VDD vdd 0 3.3
VLOP lop 0 dc VB_LO sin(VB_LO {a_lo/2} 2.4G)
VLON lon 0 dc VB_LO sin(VB_LO {-a_lo/2} 2.4G)
ITAIL tail 0 2m

* coupled LO, in phase with LOP - LON
VRFP rfp 0 dc VB_RF sin(VB_RF {a_c/2} 2.4G)
VRFN rfn 0 dc VB_RF sin(VB_RF {-a_c/2} 2.4G)
Xdut vdd 0 outp outn lop lon rfp rfn tail gilbert_core

* reference without coupling
VRF0 rf0 0 VB_RF
ITAIL0 tail0 0 2m
Xref vdd 0 outp0 outn0 lop lon rf0 rf0 tail0 gilbert_core

* 97 LO periods after 20 ns; averages over the last 50 (about 43 RL C)
.save v(outp) v(outn) v(outp0) v(outn0)
.save @n.xdut.xrl1.nr1[ibody] @n.xdut.xrl2.nr1[ibody] @n.xref.xrl1.nr1[ibody] @n.xref.xrl2.nr1[ibody]
.tran 20p 61.25n 0 20p
.control
run
let vd = v(outp) - v(outn)
let vd0 = v(outp0) - v(outn0)
let vcm0 = (v(outp0) + v(outn0)) / 2
* ibody flows from OUTP or OUTN up to VDD, so RL1 less RL2 keeps the sign of vd
let id = @n.xdut.xrl1.nr1[ibody] - @n.xdut.xrl2.nr1[ibody]
let id0 = @n.xref.xrl1.nr1[ibody] - @n.xref.xrl2.nr1[ibody]
meas tran vd_avg avg vd from=40.4167n to=61.25n
meas tran vd0_avg avg vd0 from=40.4167n to=61.25n
meas tran vcm_avg avg vcm0 from=40.4167n to=61.25n
meas tran id_avg avg id from=40.4167n to=61.25n
meas tran id0_avg avg id0 from=40.4167n to=61.25n
let dvd = vd_avg - vd0_avg
echo "dvd_v = $&dvd"
echo "vcm_v = $&vcm_avg"
echo "di_a = $&id_avg"
echo "di0_a = $&id0_avg"
quit
.endc
.end
