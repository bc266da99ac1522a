* {{ cell }}: {{ about }}, written by `{{ generator }}`
{% from "junctions.j2" import junctions -%}
.subckt {{ cell }} da db ga gb s {{ body }}
{% for index in range(fingers) -%}
XMA{{ index }} da ga s {{ body }} {{ device }} W={{ pair.finger_w_um }} L={{ pair.l_um }} {{ junctions(pair.finger_w_um) }}
{% endfor -%}
{% for index in range(fingers) -%}
XMB{{ index }} db gb s {{ body }} {{ device }} W={{ pair.finger_w_um }} L={{ pair.l_um }} {{ junctions(pair.finger_w_um) }}
{% endfor -%}
.ends {{ cell }}
