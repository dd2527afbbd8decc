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

{#- One sequence, periodic in its own length. Sample k holds from the middle of clock k's phase 2
    through its phase 1, and the step to it is a ramp between two breakpoints that the clock source
    has already (its repeat point and the start of its rising edge), so the sources add no time
    step. The input switches are open on those ramps. -#}
{% macro sequence_source(name, sequence, period, edge, clocks) -%}
{% set count = sequence | length -%}
{% set ramp = (period / 2 + edge) / 2 -%}
Vnoise_{{ name }} noise_{{ name }} 0 pwl(0 {{ '%.6e' % sequence[0] }}
{%- for k in range(1, clocks) %}
+ {{ '%.12e' % (k * period + ramp) }} {{ '%.6e' % sequence[(k - 1) % count] }} {{ '%.12e' % (k * period + period / 2) }} {{ '%.6e' % sequence[k % count] }}
{%- endfor %})
{%- endmacro %}
