gm/ID sweep of the 5 V devices at corner {{ corner }}, written by cavaz tables
{% from "junctions.j2" import junctions -%}
.lib {{ kit_file }} {{ corner }}

* GATE, PMOS GATE MIRRORED BELOW GROUND
Vgate gn 0 0 ac 1
Egate gp 0 gn 0 -1

* DRAINS AND BODIES, PMOS BELOW GROUND
Vdn dn 0 {{ grid.vds[0] }}
Vnoisen dn dncommon 0
Hnoisen noisen 0 Vnoisen 1
Vbn bn 0 0
Vdp dp 0 -{{ grid.vds[0] }}
Vnoisep dpcommon dp 0
Hnoisep noisep 0 Vnoisep 1
Vbp bp 0 0

* ONE DEVICE A WIDTH AND LENGTH
* Each size is a literal on its own instance, as in our netlists, because ngspice bins a
* parameter-valued L at a bin edge into the lower bin and a literal L into the upper one.
{% for width, length in grid.devices -%}
Vsensen{{ loop.index0 }} dncommon dn{{ loop.index0 }} 0
XN{{ loop.index0 }} dn{{ loop.index0 }} gn 0 bn {{ models.nfet }} W={{ width }} L={{ length }} nf=1 {{ junctions(width) }}
Vsensep{{ loop.index0 }} dp{{ loop.index0 }} dpcommon 0
XP{{ loop.index0 }} dp{{ loop.index0 }} gp 0 bp {{ models.pfet }} W={{ width }} L={{ length }} nf=1 {{ junctions(width) }}
{% endfor %}
.control
set num_threads=1
set appendwrite

foreach celsius {{ grid.temps | join(' ') }}
  option temp=$celsius

  * DC SWEEPS
  save v(dn) v(bn)
{%- for index in range(grid.devices | length) %}
  save i(vsensen{{ index }}) i(vsensep{{ index }}){% for name in parameters %} @m.xn{{ index }}.m{{ models.nfet }}[{{ name }}] @m.xp{{ index }}.m{{ models.pfet }}[{{ name }}]{% endfor %}
{%- endfor %}
  foreach vsb {{ grid.vsb | join(' ') }}
    alter vbn dc=-$vsb
    alter vbp dc=$vsb
    foreach vds {{ grid.vds | join(' ') }}
      alter vdn dc=$vds
      alter vdp dc=-$vds
      dc vgate {{ grid.vgs_start }} {{ grid.vgs_stop }} {{ grid.vgs_step }}
      let temp_point = $celsius
      write {{ dc_raw }}
      destroy all
    end
  end

  * NOISE IN SATURATION, ALL DEVICES IN ONE RUN
  delete all
  foreach vsb {{ grid.noise_vsb | join(' ') }}
    alter vbn dc=-$vsb
    alter vbp dc=$vsb
    foreach vds {{ grid.noise_vds | join(' ') }}
      alter vdn dc=$vds
      alter vdp dc=-$vds
      foreach vgs {{ grid.noise_vgs | join(' ') }}
        alter vgate dc=$vgs
        noise v(noisen,noisep) vgate lin 2 1 1e6 1
        setplot noise1
        let temp_point = $celsius
        let vsb_point = $vsb
        let vds_point = $vds
        let vgs_point = $vgs
        * The whole plot is written: naming the 140 vectors kept costs a minute a corner.
        write {{ noise_raw }}
        destroy all
      end
    end
  end
end
echo cavaz-sweep-complete
.endc
.end
