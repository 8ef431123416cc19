vupe channel bench: the 15 mm package trace alone between 50 ohm ports
* Usage: signoff sim CONFIG channel --corner tt   (or ngspice -b bench/channel.sp from the project root)
* Purpose: the channel's two rows at the Nyquist frequency of 2 Gb/s (1 GHz):
*   loss_db = -20 log10 |S21| of the victim, S21 = 2 V(vout)/Vs with a source Vs behind 50 ohm at vin
*     and 50 ohm at every other port;
*   fext_db = 20 log10 |S| from a neighbour's near end (n1in or n2in) to the victim's far end (vout),
*     S = 2 V(vout)/Vs with the source at that neighbour's near end, the stronger of the two.
* Three copies of channel_15mm, one for each driven port (a: vin, b: n1in, c: n2in), each with all six
* ports terminated in 50 ohm (the driven one through its source's 50 ohm). The trace is the bench's
* passive model (ideal R, L, C, K), which no die corner moves; the deck has no cell of the IP.

.param rport=50 fnyq=1e9

.include bench/channel.spice

* ---- Sources ----
* 1 V ac behind rport at the driven port of each copy
vsa asrc 0 dc 0 ac 1
rsa asrc avin {rport}
vsb bsrc 0 dc 0 ac 1
rsb bsrc bn1in {rport}
vsc csrc 0 dc 0 ac 1
rsc csrc cn2in {rport}

* ---- Circuit ----
* a: victim driven at vin
xa avin avout an1in an1out an2in an2out 0 channel_15mm
rta_vout avout 0 {rport}
rta_n1in an1in 0 {rport}
rta_n1out an1out 0 {rport}
rta_n2in an2in 0 {rport}
rta_n2out an2out 0 {rport}
* b: neighbour n1 driven at its near end
xb bvin bvout bn1in bn1out bn2in bn2out 0 channel_15mm
rtb_vin bvin 0 {rport}
rtb_vout bvout 0 {rport}
rtb_n1out bn1out 0 {rport}
rtb_n2in bn2in 0 {rport}
rtb_n2out bn2out 0 {rport}
* c: neighbour n2 driven at its near end
xc cvin cvout cn1in cn1out cn2in cn2out 0 channel_15mm
rtc_vin cvin 0 {rport}
rtc_vout cvout 0 {rport}
rtc_n1in cn1in 0 {rport}
rtc_n1out cn1out 0 {rport}
rtc_n2out cn2out 0 {rport}

* ---- Analysis ----
.ac lin 1 {fnyq} {fnyq}

* ---- Measures ----
.control
run
* S21 = 2 V(vout)/Vs; db() is 20 log10 of the magnitude
let loss_db = -db(2*v(avout)/v(asrc))
let fext1_db = db(2*v(bvout)/v(bsrc))
let fext2_db = db(2*v(cvout)/v(csrc))
let fext_db = fext1_db
if fext2_db > fext1_db
  let fext_db = fext2_db
end
echo "fext_n1_db = $&fext1_db"
echo "fext_n2_db = $&fext2_db"
echo "loss_db = $&loss_db"
echo "fext_db = $&fext_db"
.endc
.end
