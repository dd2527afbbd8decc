{#- Input-referred noise sources: unit sequences played by PWL sources, one value a clock, and the
    weights that scale them with the run's temperature and MIM corner. -#}

{#- a value of the table at the run's temperature, held beyond its ends -#}
{% macro by_temperature(entries, key, field='value') -%}
{% if entries | length == 1 -%}
{{ '%.6e' % entries[0][key][field] }}
{%- else -%}
pwl(temper{% for entry in entries %}, {{ entry.temp_c }}, {{ '%.6e' % entry[key][field] }}{% endfor %})
{%- endif %}
{%- endmacro %}

{#- One sequence, periodic in its own length. Sample k is held from the middle of clock k's phase 2
    through its phase 1, and the step to it is a ramp in the middle of phase 2, while the input
    switches are open. The ramp's ends lie 61 ns from every breakpoint of the clock source. ngspice
    moves a breakpoint onto a new one that lies just before it, and a clock corner moved a few ulps
    early is no longer seen as reached, so the clock's following breakpoints are lost. With the ends
    on the clock's own corners, the kit's runs stopped at clock 2006.5 at tt and ss. -#}
{% macro sequence_source(name, sequence, period, clocks) -%}
{% set count = sequence | length -%}
Vnoise_{{ name }} noise_{{ name }} 0 pwl(0 {{ '%.6e' % sequence[0] }}
{%- for k in range(1, clocks) %}
+ {{ '%.12e' % (k * period + period * 5 / 16) }} {{ '%.6e' % sequence[(k - 1) % count] }} {{ '%.12e' % (k * period + period * 7 / 16) }} {{ '%.6e' % sequence[k % count] }}
{%- endfor %})
{%- endmacro %}
