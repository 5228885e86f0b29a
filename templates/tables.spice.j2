* {{ device }} at mos_{{ corner }}, one instance per finger width and channel length, written by aalsize.tables
.lib cornerMOSlv.lib mos_{{ corner }}

vg g 0 0
vd d 0 0
vb b 0 0
* Every node is held by a source, so Newton's second pass already evaluates each device at its exact bias.
* The default reltol of 1e-3 asks for a third pass at that same bias, and at tt no written value moves by
* more than one count in the sixth digit.
.option reltol=0.2
{% for instance in instances %}
x{{ loop.index0 }} d g 0 b {{ device }} w={{ instance.width }} l={{ instance.length }}u ng={{ instance.fingers }}
{% endfor %}

.control
set num_threads=1
save v(g) v(d)
{% for instance in instances %}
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
