* {{ cell }}: stage {{ number }} of the azcomp preamplifier, written by `cavaz build` from {{ source }}
{% from "junctions.j2" import junctions -%}
.subckt {{ cell }} inp inn outp outn azb eqb wob wvb vbn vbp vdd vss

* INPUT PAIR, one line per finger
{% for index in range(fingers) -%}
XMA{{ index }} outn gp tail vss sky130_fd_pr__nfet_g5v0d10v5 W={{ s.input.finger_w_um }} L={{ s.input.l_um }} {{ junctions(s.input.finger_w_um) }}
{% endfor -%}
{% for index in range(fingers) -%}
XMB{{ index }} outp gn tail vss sky130_fd_pr__nfet_g5v0d10v5 W={{ s.input.finger_w_um }} L={{ s.input.l_um }} {{ junctions(s.input.finger_w_um) }}
{% endfor %}
* TAIL
{% for index in range(s.tail.fingers) -%}
XMT{{ index }} tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 W={{ s.tail.finger_w_um }} L={{ s.tail.l_um }} {{ junctions(s.tail.finger_w_um) }}
{% endfor %}
* LOADS
XMDN outn outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={{ s.diode.w_um }} L={{ s.diode.l_um }} {{ junctions(s.diode.w_um) }}
XMDP outp outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={{ s.diode.w_um }} L={{ s.diode.l_um }} {{ junctions(s.diode.w_um) }}
{% for index in range(s.bleeder.fingers) -%}
XMBN{{ index }} outn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={{ s.bleeder.w_um }} L={{ s.bleeder.l_um }} {{ junctions(s.bleeder.w_um) }}
{% endfor -%}
{% for index in range(s.bleeder.fingers) -%}
XMBP{{ index }} outp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={{ s.bleeder.w_um }} L={{ s.bleeder.l_um }} {{ junctions(s.bleeder.w_um) }}
{% endfor -%}

* AUTO-ZERO SWITCHES, each in a switched n-well (wa, wb)
XSA gp azb outn wa sky130_fd_pr__pfet_g5v0d10v5 W={{ s.switch.w_um }} L={{ s.switch.l_um }} {{ junctions(s.switch.w_um) }}
XSB gn azb outp wb sky130_fd_pr__pfet_g5v0d10v5 W={{ s.switch.w_um }} L={{ s.switch.l_um }} {{ junctions(s.switch.w_um) }}

* WELL SWITCHES
* The switch to the output has the switched well as its body, because in a well on vdd it has
* no overdrive near 1.5 V. The switch to vdd sits in a well on vdd. wvb rises before wob falls.
XWOA wa wob outn wa sky130_fd_pr__pfet_g5v0d10v5 W={{ s.well_switch.w_um }} L={{ s.well_switch.l_um }} {{ junctions(s.well_switch.w_um) }}
XWOB wb wob outp wb sky130_fd_pr__pfet_g5v0d10v5 W={{ s.well_switch.w_um }} L={{ s.well_switch.l_um }} {{ junctions(s.well_switch.w_um) }}
XWVA wa wvb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={{ s.well_switch.w_um }} L={{ s.well_switch.l_um }} {{ junctions(s.well_switch.w_um) }}
XWVB wb wvb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={{ s.well_switch.w_um }} L={{ s.well_switch.l_um }} {{ junctions(s.well_switch.w_um) }}

* OUTPUT EQUALISER
* Its body is the switched well wa, on outn while it is closed and on vdd in compare, so that
* it keeps its overdrive and no junction of it conducts in either phase.
XEQ outp eqb outn wa sky130_fd_pr__pfet_g5v0d10v5 W={{ s.equaliser.w_um }} L={{ s.equaliser.l_um }} {{ junctions(s.equaliser.w_um) }}

* COUPLING CAPACITORS, top plate on the gate
{% for index in range(cap_units) -%}
XC1P{{ index }} gp inp sky130_fd_pr__cap_mim_m3_1 W={{ s.coupling.unit_w_um }} L={{ s.coupling.unit_l_um }}
{% endfor -%}
{% for index in range(cap_units) -%}
XC1N{{ index }} gn inn sky130_fd_pr__cap_mim_m3_1 W={{ s.coupling.unit_w_um }} L={{ s.coupling.unit_l_um }}
{% endfor -%}
.ends {{ cell }}
