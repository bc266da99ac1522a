v {xschem version=3.4.7 file_version=1.2
* {{ cell }}: written by `cavaz build` from {{ source }}
}
G {}
K {}
V {}
S {}
E {}
{% from "junctions.j2" import junctions -%}
{% macro labels(name, pins) -%}
{% for pin, x, y, flip, net in pins -%}
C {devices/lab_pin.sym} {{ x }} {{ y }} 0 {{ flip }} {name=l{{ name }}{{ pin }} lab={{ net }}}
{% endfor -%}
{% endmacro -%}
{% macro mos(kind, name, d, g, s, b, w, l, x, y) -%}
{% set drain = -30 if kind == "nfet" else 30 -%}
C {sky130_fd_pr/{{ kind }}_g5v0d10v5.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
W={{ w }}
L={{ l }}
nf=1
mult=1
{{ junctions(w) | lower }}
nrd=0 nrs=0
sa=0 sb=0 sd=0
model={{ kind }}_g5v0d10v5
spiceprefix=X
}
{{ labels(name, [("d", x + 20, y + drain, 1, d), ("g", x - 20, y, 0, g),
                  ("s", x + 20, y - drain, 1, s), ("b", x + 20, y, 1, b)]) -}}
{% endmacro -%}
{% macro cap(name, top, bottom, w, l, x, y) -%}
C {sky130_fd_pr/cap_mim_m3_1.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
W={{ w }}
L={{ l }}
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
{{ labels(name, [("t", x, y - 30, 1, top), ("b", x, y + 30, 1, bottom)]) -}}
{% endmacro -%}
T {{ '{' }}{{ cell }}, written by cavaz build from {{ source }}{{ '}' }} -400 -300 0 0 0.4 0.4 {}
T {INPUT PAIR} 0 -160 0 0 0.3 0.3 {}
T {TAIL} 0 320 0 0 0.3 0.3 {}
T {LOADS} 0 560 0 0 0.3 0.3 {}
T {AUTO-ZERO SWITCHES} 0 800 0 0 0.3 0.3 {}
T {WELL SWITCHES} 0 1040 0 0 0.3 0.3 {}
T {OUTPUT EQUALISER} 0 1280 0 0 0.3 0.3 {}
T {COUPLING CAPACITORS} 0 1520 0 0 0.3 0.3 {}

{% for port, direction in ports -%}
C {devices/{{ direction }}.sym} -400 {{ loop.index0 * 40 }} 0 0 {name=p{{ loop.index }} lab={{ port }}}
{% endfor %}
{% for index in range(fingers) -%}
{{ mos("nfet", "MA" ~ index, "outn", "gp", "tail", "vss", s.input.finger_w_um, s.input.l_um, index * 160, 0) -}}
{% endfor -%}
{% for index in range(fingers) -%}
{{ mos("nfet", "MB" ~ index, "outp", "gn", "tail", "vss", s.input.finger_w_um, s.input.l_um, index * 160, 160) -}}
{% endfor %}
{% for index in range(s.tail.fingers) -%}
{{ mos("nfet", "MT" ~ index, "tail", "vbn", "vss", "vss", s.tail.finger_w_um, s.tail.l_um, index * 160, 400) -}}
{% endfor %}
{{ mos("pfet", "MDN", "outn", "outn", "vdd", "vdd", s.diode.w_um, s.diode.l_um, 0, 640) -}}
{{ mos("pfet", "MDP", "outp", "outp", "vdd", "vdd", s.diode.w_um, s.diode.l_um, 160, 640) -}}
{% for index in range(s.bleeder.fingers) -%}
{{ mos("pfet", "MBN" ~ index, "outn", "vbp", "vdd", "vdd", s.bleeder.w_um, s.bleeder.l_um, 320 + index * 160, 640) -}}
{% endfor -%}
{% for index in range(s.bleeder.fingers) -%}
{{ mos("pfet", "MBP" ~ index, "outp", "vbp", "vdd", "vdd", s.bleeder.w_um, s.bleeder.l_um, 320 + (s.bleeder.fingers + index) * 160, 640) -}}
{% endfor %}
{{ mos("pfet", "SA", "gp", "azb", "outn", "wa", s.switch.w_um, s.switch.l_um, 0, 880) -}}
{{ mos("pfet", "SB", "gn", "azb", "outp", "wb", s.switch.w_um, s.switch.l_um, 160, 880) }}
{{ mos("pfet", "WOA", "wa", "wob", "outn", "wa", s.well_switch.w_um, s.well_switch.l_um, 0, 1120) -}}
{{ mos("pfet", "WOB", "wb", "wob", "outp", "wb", s.well_switch.w_um, s.well_switch.l_um, 160, 1120) -}}
{{ mos("pfet", "WVA", "wa", "wvb", "vdd", "vdd", s.well_switch.w_um, s.well_switch.l_um, 320, 1120) -}}
{{ mos("pfet", "WVB", "wb", "wvb", "vdd", "vdd", s.well_switch.w_um, s.well_switch.l_um, 480, 1120) }}
{{ mos("pfet", "EQ", "outp", "eqb", "outn", "wa", s.equaliser.w_um, s.equaliser.l_um, 0, 1360) }}
{% for index in range(cap_units) -%}
{{ cap("C1P" ~ index, "gp", "inp", s.coupling.unit_w_um, s.coupling.unit_l_um, index * 160, 1600) -}}
{% endfor -%}
{% for index in range(cap_units) -%}
{{ cap("C1N" ~ index, "gn", "inn", s.coupling.unit_w_um, s.coupling.unit_l_um, index * 160, 1760) -}}
{% endfor -%}
