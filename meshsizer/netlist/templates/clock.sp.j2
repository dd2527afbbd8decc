{#- A periodic source written as PWL with a repeat, taking PULSE's arguments. ngspice-45's PULSE
    source drops the breakpoint of some edges through a rounding error in its place in the period,
    and the step across such an edge is rejected and retried from the rejected point. A PWL point
    is always a breakpoint. The repeat starts halfway through the first low level, so that it wraps
    where the source is flat at V1. -#}
{% macro pulse_pwl(v1, v2, delay, rise, fall, width, period) -%}
{% set falls = delay + rise + width -%}
{% set ends = falls + fall -%}
{% set wrap = (delay + [0, ends - period] | max) / 2 -%}
{% if wrap <= 0 or wrap >= delay -%}
{{ raise_error("clock: delay " ~ delay ~ " and period " ~ period ~ " leave no low level to repeat from") }}
{%- endif -%}
pwl(0 {{ v1 }} {{ '%.12e' % wrap }} {{ v1 }} {{ '%.12e' % delay }} {{ v1 }} {{ '%.12e' % (delay + rise) }} {{ v2 }} {{ '%.12e' % falls }} {{ v2 }} {{ '%.12e' % ends }} {{ v1 }} {{ '%.12e' % (wrap + period) }} {{ v1 }}) r={{ '%.12e' % wrap }}
{%- endmacro %}
