inverter chain of azcomp's phase generator: delay per stage at {{ corner }}, {{ temp }} C, {{ vdd }} V, written by cavaz delays
{% from "junctions.j2" import junctions -%}
{% set stages = 12 -%}
{% set first = 2 -%}
{% set measured = 8 -%}
.lib {{ kit_file }} {{ corner }}
.temp {{ temp }}

* UNIT INVERTER OF THE PHASE GENERATOR
.subckt inverter in out vdd vss
XN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 {{ junctions(1.0) }}
XP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 {{ junctions(2.0) }}
.ends inverter

* SUPPLY AND INPUT
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vin in 0 pulse(0 {{ vdd }} 0.5n 100p 100p 3.5n 8n)

* TWO SHAPING STAGES, THEN THE CHAIN
* Every stage drives the next one and one extra inverter input, a fanout of 2.
{% for input, output in [("in", "s1"), ("s1", "s2"), ("s2", "n1")] -%}
X{{ output }} {{ input }} {{ output }} vdd vss inverter
Xload_{{ output }} {{ output }} load_{{ output }} vdd vss inverter
{% endfor -%}
{% for stage in range(2, stages + 1) -%}
Xn{{ stage }} n{{ stage - 1 }} n{{ stage }} vdd vss inverter
Xload_n{{ stage }} n{{ stage }} load_n{{ stage }} vdd vss inverter
{% endfor %}
.control
set num_threads=1
tran 2p 8n 0 2p

* DELAY OVER THE MIDDLE STAGES
* An even count of stages makes each edge the sum of as many rising as falling stage delays.
meas tran rise_delay trig v(n{{ first }}) val={{ vdd / 2 }} rise=1 targ v(n{{ first + measured }}) val={{ vdd / 2 }} rise=1
meas tran fall_delay trig v(n{{ first }}) val={{ vdd / 2 }} fall=1 targ v(n{{ first + measured }}) val={{ vdd / 2 }} fall=1
let stage_delay = (rise_delay + fall_delay) / {{ 2 * measured }}
print stage_delay
echo cavaz-delays-complete
.endc
.end
