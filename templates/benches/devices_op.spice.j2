* one unit of each device at its bias at {{ corner.name }}, written by aalsize.mixer.benches
.lib cornerMOSlv.lib mos_{{ corner.process }}
.temp {{ corner.temp }}
{% for name, (model, w, l, ng, vgs, vds, vsb) in points.items() %}
{% set sign = -1 if model.endswith("pmos") else 1 %}
vg_{{ name }} g_{{ name }} 0 {{ sign * vgs }}
vd_{{ name }} d_{{ name }} 0 {{ sign * vds }}
vb_{{ name }} b_{{ name }} 0 {{ -sign * vsb }}
x{{ name }} d_{{ name }} g_{{ name }} 0 b_{{ name }} {{ model }} w={{ w }}u l={{ l }}u ng={{ ng }}
{% endfor %}

.control
set num_threads=1
op
{% for name, (model, w, l, ng, vgs, vds, vsb) in points.items() %}
{% for quantity in ("ids", "gm", "gmb", "gds", "cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd", "cgg") %}
print @n.x{{ name }}.n{{ model }}[{{ quantity }}]
{% endfor %}
{% endfor %}
quit
.endc
.end
