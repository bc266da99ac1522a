v {xschem version=3.4.7 file_version=1.2
* {{ cell }}: written by `cavaz build` from {{ source }}
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
{% for pin in pins -%}
L 4 {{ pin.x }} {{ pin.y }} {{ pin.end[0] }} {{ pin.end[1] }} {}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
T {{ '{' }}{{ pin.name }}{{ '}' }} {{ pin.text[0] }} {{ pin.text[1] }} 0 {{ pin.text[2] }} 0.2 0.2 {}
{% endfor -%}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 0 0 0 0.25 0.25 {hcenter=true}
