stage 1 of azcomp: noise on the coupled gates in the auto-zero state
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/azcomp_stage1.spice
.include ../spice/azcomp_bias.spice
.temp 27
Vsup vdd 0 3.3
Vgnd vss 0 0

* AUTO-ZERO STATE, WELLS ON THE OUTPUTS
Vaz azb 0 0
Veq eqb vdd 0
Vwo wob 0 0
Vwv wvb vdd 0

Ibias vdd vbn 5u
Xbias vbn vbp vdd vss azcomp_bias

* BOTH INPUT PLATES ON ONE SOURCE
* The ties are noiseless 1 mOhm resistors, so that the second pass can alter them into the
* 3 kOhm of an input transmission gate without a second netlist.
Vin src 0 dc 1.65 ac 1
Rinp src inp 1m noisy=0
Rinn src inn 1m noisy=0

* NEXT STAGE THROUGH ITS COUPLING CAPACITOR
Cldp outp vss 83f
Cldn outn vss 83f

Xdut inp inn outp outn azb eqb wob wvb vbn vbp vdd vss azcomp_stage1

* The closed switches are PMOS and every NMOS here is saturated (tail, pair, mirror), so the
* noise ngspice gives in this state needs no triode correction.
*
* The loop settles at about gm_in / (2 pi (C1 + Cg)), some 11 MHz, but the switch noise on the
* gate rolls off only with the switch and the output node, and in the second pass the resistor
* noise only with 3 kOhm and C1 in series with Cg (several hundred MHz). The noise is therefore
* integrated to 100 GHz. A run to 1 THz added 0.1% to the differential figure with the plates
* tied and 3% with the resistors, the latter from the models' body and drain resistors.
*
* With the plates tied, the difference of the sized stage 1 reads 82.8 uV against the model's
* 62.9 uV (-24%). The single gate reads 345 uV, eight times the model's side figure, because the
* tail and its mirror put common-mode noise on both gates, mostly flicker, and the model leaves
* it out.
*
* The 3 kOhm resistors raise the gate noise a lot (single gate 345 to 513 uV, difference 83 to
* 429 uV). Most of that is the resistor's noise reaching the gate through the divider of C1 and
* the gate capacitance above the loop's bandwidth, which leaves the gate's charge unchanged and
* is not held when az1 opens. On stage 1 as first drawn, integrating the switch current of a copy
* of the netlist with a sense source in each switch gave the same held charge with and without
* the resistors (69.34 and 69.38 uV differential, over C1 + Cg of 2.081 pF).

.control
op
let gate_v = v(xdut.gp)
let out_v = v(outn)
print gate_v out_v

* PLATES TIED
noise v(xdut.gp) vin dec 20 1 100g
setplot noise2
let gate_vrms = onoise_total
print gate_vrms
noise v(xdut.gp, xdut.gn) vin dec 20 1 100g
setplot noise4
let diff_vrms = onoise_total
print diff_vrms

* PLATES THROUGH 3 KOHM
alter rinp resistance=3k
alter rinn resistance=3k
alter rinp noisy=1
alter rinn noisy=1
noise v(xdut.gp) vin dec 20 1 100g
setplot noise6
let gate_resistor_vrms = onoise_total
print gate_resistor_vrms
noise v(xdut.gp, xdut.gn) vin dec 20 1 100g
setplot noise8
let diff_resistor_vrms = onoise_total
print diff_resistor_vrms
.endc
.end
