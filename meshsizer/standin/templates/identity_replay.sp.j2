* identity replay: {{ device.path }} ({{ device.model }} {{ device.params }}) driven at its four
* terminals by the waveforms recorded in the stand-in run, {{ corner }}, {{ temp }} C, {{ vdd }} V;
* written by meshsizer.standin.identity_runs; the record starts at {{ '%.4g' % hold }} s
{{ models }}
.temp {{ temp }}
* trtol so large that the truncation error never sets the step: both binaries take the same steps,
* of tmax or to a breakpoint, and itl4 high enough that no step is cut for want of iterations
.options reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }} method={{ method }} trtol=1e9 itl4=100

{% for terminal in "dgsb" -%}
V{{ terminal }} {{ terminal }} 0 pwl(
{% for time, value in waves[terminal] -%}
+ {{ '%.12e' % time }} {{ '%.9e' % value }}
{% endfor -%}
+ )
{% endfor %}
X1 d g s b {{ device.model }} {{ device.params }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{ '%.4g' % step }} {{ '%.12e' % stop }} 0 {{ '%.4g' % tmax }}
wrdata replay.txt v(d) v(g) v(s) v(b) i(Vd) i(Vg) i(Vs) i(Vb)
.endc
.end
