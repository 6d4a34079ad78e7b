* stack_point: gilbert_core schematic at ss_hot, code +15, LO peak, static, with the stack's tail
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 85
.include NETLIST
.option gmin=1e-15 itl1=500

VDD vdd 0 3.3
VLOP lop 0 {VB_LO + 0.158}
VLON lon 0 {VB_LO - 0.158}
VRFP rfp 0 VB_RF
VRFN rfn 0 VB_RF
ITAIL tail 0 I_TAIL
Xdut vdd 0 outp outn lop lon rfp rfn tail gilbert_core

* DAC code +15 into OUTP and the CMFB sense pair
IDAC vdd outp I_DAC
RSP outp cm 25k
RSN cm outn 25k

.control
op
let outp = v(outp)
let outn = v(outn)
let qep = v(xdut.qep)
let iep = v(xdut.iep)
let tail = v(tail)
print outp outn qep iep tail
quit
.endc
.end
