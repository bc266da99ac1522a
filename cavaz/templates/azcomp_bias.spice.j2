* azcomp_bias: bias mirrors of the azcomp preamplifier, written by `cavaz build` from {{ source }}
{% from "junctions.j2" import junctions -%}
.subckt azcomp_bias ibias vbp vdd vss

* IBIAS DIODE, the NMOS unit of every tail
{% for index in range(b.nmos.diode_fingers) -%}
XDN{{ index }} ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 W={{ b.nmos.finger_w_um }} L={{ b.nmos.l_um }} {{ junctions(b.nmos.finger_w_um) }}
{% endfor %}
* TURN INTO THE BLEEDER DIODE
{% for index in range(b.nmos.turn_fingers) -%}
XTN{{ index }} vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 W={{ b.nmos.finger_w_um }} L={{ b.nmos.l_um }} {{ junctions(b.nmos.finger_w_um) }}
{% endfor %}
* BLEEDER DIODE, the PMOS unit of every bleeder
{% for index in range(b.pmos.diode_fingers) -%}
XDP{{ index }} vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={{ b.pmos.finger_w_um }} L={{ b.pmos.l_um }} {{ junctions(b.pmos.finger_w_um) }}
{% endfor -%}
.ends azcomp_bias
