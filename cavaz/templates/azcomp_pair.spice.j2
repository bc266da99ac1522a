* {{ cell }}: common-centroid input pair as the stage generator draws it, written by `cavaz build`
{% from "junctions.j2" import junctions -%}
.subckt {{ cell }} da db ga gb s vss
{% for index in range(fingers) -%}
XMA{{ index }} da ga s vss sky130_fd_pr__nfet_g5v0d10v5 W={{ pair.finger_w_um }} L={{ pair.l_um }} {{ junctions(pair.finger_w_um) }}
{% endfor -%}
{% for index in range(fingers) -%}
XMB{{ index }} db gb s vss sky130_fd_pr__nfet_g5v0d10v5 W={{ pair.finger_w_um }} L={{ pair.l_um }} {{ junctions(pair.finger_w_um) }}
{% endfor -%}
.ends {{ cell }}
