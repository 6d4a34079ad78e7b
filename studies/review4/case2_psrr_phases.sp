* case2_psrr_phases: tail-ripple PSRR of gilbert_core with quad offsets, static LO phases against a running LO, tt
* Case 2 of review 4: "PSRR at two static LO phases cannot see quad mismatch."
* Run (one temporary folder; ROOT is the project root, after make build):
*   mkdir -p /tmp/review4/case2 && cd /tmp/review4/case2
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
*   PDK=ihp-sg13g2 ngspice -b ROOT/studies/review4/case2_psrr_phases.sp
*
* Ripple path: the tail current moves 2.2 mA per V of supply ripple (ideal source, AC 2.2e-3 A);
* the supply itself carries no AC. Output: V(OUTP) - V(OUTN) at 1 MHz.
* Offsets. Pair A (emitters QEP): Q3 (OUTP, base LOP) and Q4 (OUTN, base LON). Pair B (emitters
* QEN): Q5 (OUTP, base LON) and Q6 (OUTN, base LOP). The differential collector current is
*   I_A tanh((v_LO + dA) / 2VT) + I_B tanh((-v_LO + dB) / 2VT),
* dA = V_B(Q3) - V_B(Q4), dB = V_B(Q5) - V_B(Q6). A common tail step dI_A = dI_B = di/2 gives
*   d(I_P - I_N) = (di/2) sech^2(v_LO / 2VT) (dA + dB) / 2VT,
* so the offsets add when both raise the OUTP-side device: +3 mV in series with the bases of Q3
* (Q3A, Q3B) and of Q5 (Q5A, Q5B). (+3 mV on Q3 and Q6 would cancel.)
* Static phases: theta_k = pi/2 + 2 pi k / N, LOP/LON = 2.4 V +/- 0.158 sin theta_k. For N = 32
* and 64 (multiples of 4) this is the same set as 2 pi k / N; for N = 2 it puts the phases at the
* LO peaks (theta = pi/2, 3 pi/2). Row n2x is N = 2 at theta = 0, pi (the crossings).
* Each .ac (lin, one point, 1 MHz) solves its own .op first. Complex outputs are averaged.

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* Sources
.param vb_lo = 2.4
.param vb_rf = 1.7
.param a_lo = 0.316
.param f_lo = 2.400G
.param f_rip = 1.0Meg
.param i_tail = 2.0m
.param k_rip = 2.2m
.param v_rip = 10m
.param vos = 3m

VDD vdd 0 dc 3.3
VLOP lop 0 dc {vb_lo} sin({vb_lo} {a_lo/2} {f_lo})
VLON lon 0 dc {vb_lo} sin({vb_lo} {-a_lo/2} {f_lo})
VOS3 lop3 lop dc {vos}
VOS5 lon5 lon dc {vos}
VRF rfs 0 dc {vb_rf}
RSP rfs rfp 25
RSN rfs rfn 25
ITAIL tail 0 dc {i_tail} ac {k_rip} sin({i_tail} {k_rip*v_rip} {f_rip})

* DUT: build/netlist/gilbert_core.spice as netlisted, with two pins added (LOP3, LON5): the
* bases of Q3A, Q3B and of Q5A, Q5B, so that VOS3 and VOS5 sit in series with them.
.subckt gilbert_core_os VDD VSS OUTP OUTN LOP LON RFP RFN TAIL LOP3 LON5
XQD1 VSS VSS VSS VSS npn13G2 Nx=1
XQ3A OUTP LOP3 QEP VSS npn13G2 Nx=1
XQ5A OUTP LON5 QEN VSS npn13G2 Nx=1
XQ6A OUTN LOP QEN VSS npn13G2 Nx=1
XQ4A OUTN LON QEP VSS npn13G2 Nx=1
XQD2 VSS VSS VSS VSS npn13G2 Nx=1
XQD3 VSS VSS VSS VSS npn13G2 Nx=1
XQ4B OUTN LON QEP VSS npn13G2 Nx=1
XQ6B OUTN LOP QEN VSS npn13G2 Nx=1
XQ5B OUTP LON5 QEN VSS npn13G2 Nx=1
XQ3B OUTP LOP3 QEP VSS npn13G2 Nx=1
XQD4 VSS VSS VSS VSS npn13G2 Nx=1
XQD5 VSS VSS VSS VSS npn13G2 Nx=1
XQ1A QEP RFP IEP VSS npn13G2 Nx=2
XQ2A QEN RFN IEN VSS npn13G2 Nx=2
XQ2B QEN RFN IEN VSS npn13G2 Nx=2
XQ1B QEP RFP IEP VSS npn13G2 Nx=2
XQD6 VSS VSS VSS VSS npn13G2 Nx=1
XRL1 VDD OUTP VSS rppd w=2e-06 l=6.675e-06 m=1 b=0
XRL2 VDD OUTN VSS rppd w=2e-06 l=6.675e-06 m=1 b=0
XRE1 IEP TAIL VSS rppd w=4e-06 l=2.935e-06 m=1 b=0
XRE2 IEN TAIL VSS rppd w=4e-06 l=2.935e-06 m=1 b=0
XRDL1 VSS VSS VSS rppd w=2e-06 l=6.675e-06 m=1 b=0
XRDL2 VSS VSS VSS rppd w=2e-06 l=6.675e-06 m=1 b=0
XRDE1 VSS VSS VSS rppd w=4e-06 l=2.935e-06 m=1 b=0
XRDE2 VSS VSS VSS rppd w=4e-06 l=2.935e-06 m=1 b=0
XC1 OUTP VSS cap_cmim w=2.577e-05 l=2.577e-05 m=1
XC2 OUTN VSS cap_cmim w=2.577e-05 l=2.577e-05 m=1
.ends

Xdut vdd 0 outp outn lop lon rfp rfn tail lop3 lon5 gilbert_core_os

* The 1 MHz quadrature products of the differential output (transient only).
BCOS pc 0 v = (v(outp) - v(outn)) * cos(2 * pi * f_rip * time)
BSIN ps 0 v = (v(outp) - v(outn)) * sin(2 * pi * f_rip * time)

.save v(outp) v(outn) v(pc) v(ps)

.control
set noaskquit
let a_lo = 0.316
let vb_lo = 2.4

* Static LO phases: .ac at 1 MHz at each phase, offsets in (3 mV) and out (0 V).
foreach vo 0.003 0
  if $vo > 0
    set otag = _os
  else
    set otag = _nos
  end
  alter vos3 dc = $vo
  alter vos5 dc = $vo
  let cnt = 0
  foreach nn 2 32 64 2
    setplot const
    let n = $nn
    let sh = pi / 2
    set tag = "n$nn"
    if cnt = 3
      let sh = 0
      set tag = n2x
    end
    let sr = 0
    let si = 0
    let k = 0
    while k < n
      let th = sh + 2 * pi * k / n
      alter vlop dc = vb_lo + a_lo / 2 * sin(th)
      alter vlon dc = vb_lo - a_lo / 2 * sin(th)
      ac lin 1 1Meg 1Meg
      let const.sr = const.sr + real(v(outp) - v(outn))
      let const.si = const.si + imag(v(outp) - v(outn))
      destroy
      setplot const
      let k = k + 1
    end
    let hmag = sqrt(sr^2 + si^2) / n
    let h_db = 20 * log10(hmag + 1e-30)
    let psrr = -h_db
    echo "h_vv_$tag$otag = $&hmag"
    echo "h_db_$tag$otag = $&h_db"
    echo "psrr_db_$tag$otag = $&psrr"
    let cnt = cnt + 1
  end
end
alter vlop dc = 2.4
alter vlon dc = 2.4

* Running LO, offsets in: 2.4 GHz LO, tail 2 mA + 22 uA at 1 MHz (10 mV ripple x 2.2 mA/V),
* from the op, 20 ps maximum step, 20 ns + one ripple period (51 k points).
alter vos3 dc = 0.003
alter vos5 dc = 0.003
tran 20p 1.02u 0 20p
meas tran i_cos integ v(pc) from=20n to=1.02u
meas tran i_sin integ v(ps) from=20n to=1.02u
let amp = 2 / 1e-6 * sqrt(i_cos^2 + i_sin^2)
let h_tran_vv = amp / 10m
let h_tran_db = 20 * log10(h_tran_vv)
let psrr_tran = -h_tran_db
let npts = length(time)
echo "tran_points = $&npts"
echo "tran_amp_v = $&amp"
echo "h_vv_os_tran = $&h_tran_vv"
echo "h_db_os_tran = $&h_tran_db"
echo "psrr_db_os_tran = $&psrr_tran"
.endc
.end
