vupe pad bench: capacitance of vupe_pad at mid-supply, 1 GHz
* Usage: signoff sim <configuration> pad --corner tt   (also slow, fast)
* Purpose: figure pad.cap_ff = Im(Y)/omega of vupe_pad at the pad, in fF, at f0 with the pad biased at
*   vdd/2. This is a small-signal admittance measurement, so the stimulus is an ideal DC+AC voltage source
*   straight on the pad (dc vdd/2, ac 1 V): the source's current is the pad's admittance Y = -i(vp)/1 V.
*   No edge or source impedance is involved; the pad is a passive load, and its rails are held at vdd and 0.
* Stimulus in words: one ac point at f0 with vdd on the pad's vdd port and vdd/2 + ac on its pad port.

.param f0 = 1e9
.param vbias = {vdd/2}

* ---- Sources ----
vdd vdd 0 {vdd}
vp pad 0 dc {vbias} ac 1

* ---- Circuit ----
xdut pad vdd 0 vupe_pad

* ---- Analysis ----
.ac lin 1 {f0} {f0}
.control
run

* ---- Measures ----
* Y = -i(vp) (current into the pad per volt); cap_ff = Im(Y) / (2 pi f) * 1e15
let yin = -i(vp)
let cap = imag(yin) / (2 * pi * real(frequency)) * 1e15
echo "cap_ff = $&cap"
.endc
.end
