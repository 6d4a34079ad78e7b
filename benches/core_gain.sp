* core_gain: conversion gain of gilbert_core, RF 2.401 GHz to IF 1 MHz, LO 2.400 GHz
*
* Sources. Bias levels are the sizing record's (sizing/gilbert_core.yaml, bias); a test
* compares them. The tail is a bench-side ideal current source: gilbert_core has no tail device.
* LO: a_lo peak differential (the spec's signals.lo_peak_v) on vb_lo. RF: 1 mV peak EMF
* differential through Rs = 50 ohm in total, on vb_rf.
* bias written by `lean-bias size mixer --spec specs/rx_mixer_2g4.yaml`; change the spec, not these lines
.param vb_lo = 2.35
.param vb_rf = 1.69
.param i_tail = 2.0m
.param a_lo = 0.316
* end of the written bias
.param a_rf = 1m
.param f_lo = 2.400G
.param f_rf = 2.401G
.param f_if = 1.0Meg
.param t_start = 20n

VDD vdd 0 {vdd}
VLOP lop 0 dc {vb_lo} sin({vb_lo} {a_lo/2} {f_lo})
VLON lon 0 dc {vb_lo} sin({vb_lo} {-a_lo/2} {f_lo})
VRFP rfsp 0 dc {vb_rf} sin({vb_rf} {a_rf/2} {f_rf})
VRFN rfsn 0 dc {vb_rf} sin({vb_rf} {-a_rf/2} {f_rf})
RSP rfsp rfp 25
RSN rfsn rfn 25
ITAIL tail 0 {i_tail}

* DUT
Xdut vdd 0 outp outn lop lon rfp rfn tail gilbert_core

* The IF output's quadrature products, integrated over one whole IF period after t_start.
BCOS pc 0 v = (v(outp) - v(outn)) * cos(2 * pi * f_if * time)
BSIN ps 0 v = (v(outp) - v(outn)) * sin(2 * pi * f_if * time)

* Analysis: from the op, 20 ps maximum step, 20 ns + one IF period (51 k points).
.save v(pc) v(ps)
.tran 20p 1.02u 0 20p

.control
run
meas tran i_cos integ v(pc) from=20n to=1.02u
meas tran i_sin integ v(ps) from=20n to=1.02u
* amplitude of the IF tone over the window (1 us), against the 1 mV RF EMF
let amp_mv = 2 / 1e-6 * sqrt(i_cos^2 + i_sin^2) * 1000
let gain = 20 * log10(amp_mv / 1.0)
echo "if_amp_mv = $&amp_mv"
echo "gain_db = $&gain"
.endc
.end
