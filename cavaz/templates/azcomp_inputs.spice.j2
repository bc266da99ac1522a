* azcomp_inputs: input transmission gates of the azcomp preamplifier, written by `cavaz build` from {{ source }}
{% from "junctions.j2" import junctions -%}
{% macro gate(name, plate, source, on, onb, well, inside, outside) -%}
{% for index in range(g.n_fingers) -%}
XN{{ name }}{{ index }} {{ plate }} {{ on }} {{ source }} vss sky130_fd_pr__nfet_g5v0d10v5 W={{ g.finger_w_um }} L={{ g.l_um }} {{ junctions(g.finger_w_um) }}
{% endfor -%}
{% for index in range(g.p_fingers) -%}
XP{{ name }}{{ index }} {{ plate }} {{ onb }} {{ source }} {{ well }} sky130_fd_pr__pfet_g5v0d10v5 W={{ g.finger_w_um }} L={{ g.l_um }} {{ junctions(g.finger_w_um) }}
{% endfor -%}
XWI{{ name }} {{ well }} {{ inside }} {{ source }} {{ well }} sky130_fd_pr__pfet_g5v0d10v5 W={{ w.w_um }} L={{ w.l_um }} {{ junctions(w.w_um) }}
XWV{{ name }} {{ well }} {{ outside }} vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={{ w.w_um }} L={{ w.l_um }} {{ junctions(w.w_um) }}
{%- endmacro -%}
.subckt azcomp_inputs inp inn platep platen pa pab pc pcb wab wcb vdd vss

* Each PMOS sits in its own n-well, on its input side while its gate is on (wab in auto-zero, wcb
* in compare) and on vdd while it is off. The well switch to the input has the well as its body.
* wab and wcb are never low together, so no well joins an input to vdd.

* AUTO-ZERO GATES, both plates to inn
{{ gate("AP", "platep", "inn", "pa", "pab", "wap", "wab", "wcb") }}
{{ gate("AN", "platen", "inn", "pa", "pab", "wan", "wab", "wcb") }}

* COMPARE GATES, platep to inp and platen to inn, so that both plates see the same switching
{{ gate("CP", "platep", "inp", "pc", "pcb", "wcp", "wcb", "wab") }}
{{ gate("CN", "platen", "inn", "pc", "pcb", "wcn", "wcb", "wab") }}
.ends azcomp_inputs
