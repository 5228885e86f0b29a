* {{ device }} at mos_{{ corner }}, one instance per channel length, written by aalsize.tables
.lib cornerMOSlv.lib mos_{{ corner }}

vg g 0 0
vd d 0 0
vb b 0 0
{% for length in lengths %}
x{{ loop.index0 }} d g 0 b {{ device }} w={{ width }}u l={{ length }}u ng={{ fingers }}
{% endfor %}

.control
set num_threads=1
save v(g) v(d)
{% for length in lengths %}
{% set index = loop.index0 %}
save{% for name in quantities %} @n.x{{ index }}.n{{ device }}[{{ name }}]{% endfor %}

{% endfor %}
{% for run in runs %}
option temp={{ run.temp }}
alter vb dc={{ run.vb }}
dc vg {{ vg.start }} {{ vg.stop }} {{ vg.step }} vd {{ vd.start }} {{ vd.stop }} {{ vd.step }}
write {{ run.raw }}
destroy all
{% endfor %}
quit
.endc
.end
